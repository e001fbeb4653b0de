"""Decks and ngspice runs shared by Ilocap's command benches."""

from __future__ import annotations

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ilocap.measure import MeasureError, capdac_capacitance, parse_figures

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "ilocap.spice"
CODE_BITS = 8
AC_FREQUENCY = 100e3


@dataclass
class Setup:
    """One corner's run, as signoff hands it to a command bench."""

    corner: str
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    fclk: float

    @classmethod
    def from_environment(cls) -> "Setup":
        try:
            corner = os.environ["SIGNOFF_CORNER"]
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            workdir = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise SystemExit(f"{error.args[0]} is not set; run this bench through signoff")
        fclk = float(os.environ.get("SIGNOFF_FCLK") or 1e6)
        for path in (header, netlist):
            if not path.is_file():
                raise SystemExit(f"missing {path}")
        return cls(corner, header, netlist, workdir, vdd, fclk)

    def preamble(self, title: str) -> str:
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {TOP}\n")


def drawn_cells() -> list[str]:
    """The cells that the whole circuit's benches simulate from their layouts."""
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "ilocap.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def drawn_text() -> str:
    """The sentence that the benches' documents give about the netlists they simulate."""
    names = drawn_cells()
    if not names:
        return "Every cell is simulated from its schematic."
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return (f"The drawn cells ({listed}) are simulated from their extracted layouts, and every "
            "other cell from its schematic.")


def run_ngspice(setup: Setup, name: str, deck: str) -> str:
    """Run one deck in the bench's folder and return its log; any error fails."""
    path = setup.workdir / f"{name}.sp"
    log = setup.workdir / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=setup.workdir,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {path} (exit {result.returncode}); see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
            raise SystemExit(f"ngspice reported '{line.strip()}' on {path}")
    return text


def bias_lines(vcm_ac: bool = False, ramp: float = 0.0) -> str:
    """Supply, VCM through 10 kohm and the bias current sink of the bench. VCM can carry the
    AC stimulus of a loop bench, and all three can rise from zero over a power-up ramp."""
    def level(value: str) -> str:
        return f"pwl(0 0 {ramp:.6e} {value})" if ramp > 0 else f"dc {value}"

    return (f"vdd vdd 0 {level('{vdd}')}\n"
            f"vvcm vcm_source 0 {level('{vcm}')}{' ac 1' if vcm_ac else ''}\n"
            "rvcm vcm_source vcm 10k\n"
            "* IBIAS sink with a finite output resistance\n"
            f"iibias ibias 0 {level('{ibias}')}\n"
            "ribias ibias 0 10meg\n")


def capacitance_run(name: str, source: str) -> str:
    """One AC point; the capacitance is the imaginary current into a source over omega."""
    return f""".ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
.control
set num_threads=1
run
let {name} = imag(i({source})) / (2 * pi * {AC_FREQUENCY:g})
print {name}
.endc
.end
"""


def cref(setup: Setup) -> float:
    """Capacitance from int1's REF port to SNS as the loop integrates it: in phase 2, with SNS
    at its virtual ground and Y1 held, as OTA1 holds it. Charge that REF couples into Y1's side
    of Cint is then taken by Y1, as it is in a conversion, and is not counted."""
    deck = setup.preamble("Cref of int1, AC") + bias_lines() + f"""
xbias vdd 0 ibias vbp vbpc vbn vbnc bias
xint1 vdd 0 vcm sns ref y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1
vsns sns 0 dc {{vcm}} ac 0
vy1 y1 0 dc {{vcm}} ac 0
vref ref 0 dc 0 ac 1
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
vrsti rsti 0 0
vrstib rstib 0 {{vdd}}
""" + capacitance_run("cref_f", "vsns")
    value = parse_figures(run_ngspice(setup, "cref", deck), ["cref_f"])["cref_f"]
    if not 100e-15 < value < 250e-15:
        raise MeasureError(f"Cref of {value:g} F is far from 160 fF")
    return value


def capdac_deck(setup: Setup, code: int) -> str:
    """With ZD high a set bit's bottom plates sit on VDD through their drive gates, so the AC
    current from SNS into the CapDAC's own supply is the switched capacitance."""
    levels = "".join(f"vcode{bit} code{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}\n"
                     for bit in range(CODE_BITS))
    nodes = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    return setup.preamble(f"CapDAC at code {code}, AC") + f"""vcapdac vdd_capdac 0 {{vdd}}
xcapdac vdd_capdac 0 sns zd {nodes} capdac
vsns sns 0 dc {{vcm}} ac 1
vzd zd 0 {{vdd}}
{levels}""" + capacitance_run("cz_f", "vcapdac")


def capdac_at(setup: Setup, code: int) -> float:
    """CapDAC capacitance switched by ZD at one code, from an AC run."""
    text = run_ngspice(setup, f"capdac_{code}", capdac_deck(setup, code))
    value = parse_figures(text, ["cz_f"])["cz_f"]
    if not 0.5e-12 < value < 15e-12:
        raise MeasureError(f"CapDAC at code {code} reads {value:g} F")
    return value


def capdac_bits(setup: Setup) -> tuple[float, list[float]]:
    """The fixed part and each bit's capacitance, from nine AC runs."""
    fixed = capdac_at(setup, 0)
    bits = [capdac_at(setup, 1 << bit) - fixed for bit in range(CODE_BITS)]
    for bit, value in enumerate(bits):
        if not 0.5 * (1 << bit) * 30e-15 < value < 1.5 * (1 << bit) * 45e-15:
            raise MeasureError(f"bit {bit} reads {value:g} F")
    return fixed, bits


def check_full_scale(setup: Setup, fixed: float, bits: list[float]) -> None:
    """The superposition of bits must match a run at full code."""
    full = capdac_at(setup, 2 ** CODE_BITS - 1)
    summed = capdac_capacitance(fixed, bits, 2 ** CODE_BITS - 1)
    if abs(full - summed) > 1e-15:
        raise MeasureError(f"code 255 reads {full:g} F, bits sum to {summed:g} F")


def subcircuit_lines(netlist: str, cell: str) -> list[list[str]]:
    """The fields of each instance line inside one subcircuit of a netlist."""
    lines = []
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            lines.append([field.lower() for field in fields])
    return lines


def gate_devices(netlist: str, cell: str, gate: str, model: str) -> list[str]:
    """Instances of a kit MOSFET inside one subcircuit whose gate is on a given net.

    Works on the schematic's netlist and on an extracted one, where a device is split into
    fingers under names of the extractor's choosing.
    """
    found = [fields[0] for fields in subcircuit_lines(netlist, cell)
             if len(fields) >= 6 and fields[2] == gate.lower()
             and fields[5].endswith(model.lower())]
    if not found:
        raise MeasureError(f"no {model} with its gate on {gate} in {cell}")
    return found


def model_instances(netlist: str, cell: str, model: str) -> list[str]:
    """Instances inside one subcircuit whose kit model name contains the given text."""
    found = [fields[0] for fields in subcircuit_lines(netlist, cell)
             if any(field.startswith("sky130_fd_pr__") and model.lower() in field
                    for field in fields[1:])]
    if not found:
        raise MeasureError(f"no {model} in {cell}")
    return found
