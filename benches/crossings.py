"""Runs each block's shortest bench at the crossings in benches/crossings.toml and writes
doc/crossings.rst from the figures that signoff judged."""

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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


def run(bench: str) -> list[dict[str, str]]:
    """One bench at every crossing; a bench that does not run gives a row that says so."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / "build" / "crossings" / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    values = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / "values.csv"
    rows = list(csv.DictReader(values.open())) if values.is_file() else []
    for row in rows:
        row["bench"] = bench
    seen = {row["where"] for row in rows}
    for corner in CORNERS:
        if corner not in seen:
            rows.append({"row": "-", "where": corner, "value": "no figure", "unit": "",
                         "bench": bench, "netlist": f"see build/crossings/{bench}.log"})
    return rows


def status(row: dict[str, str], limits: dict[str, tuple[float | None, float | None]]) -> str:
    try:
        value = float(row["value"])
    except ValueError:
        return "failed to run"
    low, high = limits.get(row["row"], (None, None))
    if low is not None and value < low or high is not None and value > high:
        return "missed"
    return "met"


def limits_of() -> dict[str, tuple[float | None, float | None]]:
    import tomllib
    found = {}
    for path in ("signoff/ilocap.limits.toml", "signoff/ilocap.toml"):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"))
    return found


def main() -> None:
    benches = sys.argv[1:] or BENCHES
    limits = limits_of()
    rows = [row for bench in benches for row in run(bench)]
    lines = [
        "Crossings",
        "=========",
        "",
        "Written by ``benches/crossings.py`` (``make crossings``) from the figures of",
        "``signoff sim benches/crossings.toml BENCH --corner ...``, one run of each bench at the",
        "crossings of the supply, temperature and passive ranges that the three sign-off corners",
        "do not reach. Netlist says what was simulated.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Row",
        "     - Crossing",
        "     - Figure",
        "     - Netlist",
        "     - Status",
    ]
    for row in rows:
        lines += [
            f"   * - {row['bench']}",
            f"     - {row['row']}",
            f"     - {CORNER_TEXT.get(row['where'], row['where'])}",
            f"     - {row['value']} {row['unit']}".rstrip(),
            f"     - {row['netlist']}",
            f"     - {status(row, limits)}",
        ]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    missed = [row for row in rows if status(row, limits) != "met"]
    print(f"{len(rows)} figures, {len(missed)} missed or not run; table in doc/crossings.rst")


if __name__ == "__main__":
    main()
