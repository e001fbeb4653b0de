"""ilocap_cal through the stock OpenROAD flow, then timed at each Liberty corner on its own."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.MULTILINE)


def fail(message: str) -> None:
    raise SystemExit(f"flow: {message}")


def run(command: list[str], log: Path, env: dict[str, str]) -> str:
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=BUILD, env=env, stdout=stream,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def figures(text: str, names: list[str], source: str) -> dict[str, float]:
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{source} has no {', '.join(missing)}")
    return {name: found[name] for name in names}


def metrics(path: Path, names: list[str]) -> dict[str, float]:
    if not path.is_file():
        fail(f"no report {path}")
    data = json.loads(path.read_text())
    missing = [name for name in names if not isinstance(data.get(name), (int, float))]
    if missing:
        fail(f"{path.name} has no {', '.join(missing)}")
    return {name: data[name] for name in names}


def main() -> None:
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES="2", TMPDIR="/tmp", WORK_HOME=str(BUILD))
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}"], BUILD / "flow.log", env)

    logs = BUILD / "logs/sky130hd/ilocap_cal/base"
    reports = BUILD / "reports/sky130hd/ilocap_cal/base"
    results = BUILD / "results/sky130hd/ilocap_cal/base"

    # what the flow itself reports
    route = metrics(logs / "5_2_route.json", [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"])
    finish = metrics(logs / "6_report.json", [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
        "finish__flow__errors__count"])
    for report in ("5_route_drc.rpt", "drt_antennas.log"):
        if not (reports / report).is_file():
            fail(f"no report {report}")
    drc_markers = (reports / "5_route_drc.rpt").read_text().count("violation type")
    violations = sum(route.values()) + sum(finish.values()) + drc_markers

    # each corner in a session of its own
    setup, hold = [], []
    for corner, library in CORNERS.items():
        corner_env = dict(env, ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"),
                          SDC=str(ROOT / "flow" / "ilocap_cal.sdc"), LIB=str(LIBRARY / library))
        for name in ("ODB", "SPEF", "LIB"):
            if not Path(corner_env[name]).is_file():
                fail(f"no {corner_env[name]}")
        text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow" / "timing.tcl")],
                   BUILD / f"timing_{corner}.log", corner_env)
        values = figures(text, ["constraint_problems", "setup_slack_ns", "hold_slack_ns",
                                "max_slew_violations", "max_cap_violations"], f"timing_{corner}.log")
        if values["constraint_problems"]:
            fail(f"check_setup found unconstrained or unclocked paths at the {corner} corner")
        violations += values["max_slew_violations"] + values["max_cap_violations"]
        setup.append(values["setup_slack_ns"])
        hold.append(values["hold_slack_ns"])
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.4f}")

    print(f"violations = {int(violations)}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    sys.exit(main())
