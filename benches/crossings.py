"""Runs each block's shortest bench at the crossings in benches/crossings.toml and writes
doc/crossings.rst from the figures that signoff judged. With --table it only writes the table
again from the last runs."""

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilocap.bench import drawn_text  # noqa: E402

CONFIG = "benches/crossings.toml"
CORNERS = ["ss_hot_low", "ff_hot_low", "ff_cold_high", "ss_cold_rc_low", "ff_hot_rc_high"]
BENCHES = ["loop1", "loop1_phase1", "loop2", "capdac", "quant", "noise", "step"]
CORNER_TEXT = {
    "ss_hot_low": "ss, 70 C, 1.62 V, res and cap high",
    "ff_hot_low": "ff, 70 C, 1.62 V, res and cap low",
    "ff_cold_high": "ff, 0 C, 1.98 V, res and cap low",
    "ss_cold_rc_low": "ss, 0 C, 1.62 V, res and cap low",
    "ff_hot_rc_high": "ff, 70 C, 1.98 V, res and cap high",
}


def folder(bench: str, corners: list[str]) -> Path:
    return ROOT / "build" / "crossings" / f"{bench}_{'_'.join(corners)}"


def run(bench: str, corners: list[str]) -> None:
    """One bench at the given crossings, into its own folder."""
    out = folder(bench, corners)
    # nominal devices only: the mismatch rows run their samples at typical in CI
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)


def collect(bench: str) -> list[dict[str, str]]:
    """The figures of a bench's last runs. A row that gave no figure at a crossing, because a
    run of the bench failed there, gets an entry that says so."""
    values = folder(bench, CORNERS) / "spec" / "values.csv"
    rows = list(csv.DictReader(values.open())) if values.is_file() else []
    for row in rows:
        row["bench"] = bench
    seen = {(row["row"], row["where"].split()[0]) for row in rows}
    for name in rows_of(bench):
        for corner in CORNERS:
            if (name, corner) not in seen:
                rows.append({"row": name, "where": corner, "value": "no figure", "unit": "",
                             "bench": bench,
                             "log": f"build/crossings/{bench}_{'_'.join(CORNERS)}/sim.log"})
    return rows


def rows_of(bench: str) -> list[str]:
    """The rows whose figure the bench prints, as the sign-off configuration names them."""
    import tomllib
    found = []
    for path in ("signoff/ilocap.limits.toml", "signoff/ilocap.toml"):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if spec.get("figure", "").split(".")[0] == bench and not spec.get("samples"):
                found.append(spec["name"])
    return found


def status(row: dict[str, str], limits: dict[str, tuple[float | None, float | None, bool]]) -> str:
    try:
        value = float(row["value"])
    except ValueError:
        return "failed to run"
    low, high, stretch = limits.get(row["row"], (None, None, False))
    if low is not None and value < low or high is not None and value > high:
        return "missed (stretch row)" if stretch else "missed"
    return "met"


def limits_of() -> dict[str, tuple[float | None, float | None, bool]]:
    import tomllib
    found = {}
    for path in ("signoff/ilocap.limits.toml", "signoff/ilocap.toml"):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("stretch", False))
    return found


def main() -> None:
    arguments = sys.argv[1:]
    table_only = "--table" in arguments
    benches = [name for name in arguments if name != "--table"] or BENCHES
    if not table_only:
        for bench in benches:
            run(bench, CORNERS)
    limits = limits_of()
    rows = [row for bench in BENCHES for row in collect(bench)]
    lines = [
        "Crossings",
        "=========",
        "",
        "Written by ``benches/crossings.py`` (``make crossings``) from the figures of",
        "``signoff sim benches/crossings.toml BENCH --corner ...``, one run of each block's",
        "shortest bench at the crossings of the supply, temperature and passive ranges that the",
        "three sign-off corners do not reach. The step bench stands for clkgen and the driver.",
        drawn_text(),
        "A figure marked missed is listed in ``signoff/pending``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Row",
        "     - Crossing",
        "     - Figure",
        "     - Status",
    ]
    for row in rows:
        where = row["where"].split()
        condition = CORNER_TEXT.get(where[0], where[0])
        if len(where) > 1:
            condition += ", " + " ".join(where[1:])
        lines += [
            f"   * - {row['bench']}",
            f"     - {row['row']}",
            f"     - {condition}",
            f"     - {row['value']} {row['unit']}".rstrip(),
            f"     - {status(row, limits)}" + (f" ({row['log']})" if "log" in row else ""),
        ]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    missed = [row for row in rows if status(row, limits) != "met"]
    print(f"{len(rows)} figures, {len(missed)} missed or not run; table in doc/crossings.rst")


if __name__ == "__main__":
    main()
