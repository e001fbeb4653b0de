"""Input-referred noise of a 256-cycle conversion, from static .noise runs of int1 in each phase."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilocap.bench import (Setup, bias_lines, gate_devices, model_instances,  # noqa: E402
                          run_ngspice)
from ilocap.loops import DC_RESISTOR, codes, neighbours, safe_name  # noqa: E402
from ilocap.measure import MeasureError, parse_figures  # noqa: E402
from ilocap.noise import (charge_density, charge_to_farad, check_total, coi_factor,  # noqa: E402
                          read_spectra, source_totals, sources_variance, worst)

CYCLES = 256
POINTS_PER_DECADE = 20
LOWEST, HIGHEST = 1.0, 1e9
INPUT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"


def input_gate(setup: Setup) -> str:
    """The sum of cgg over OTA1's input devices on SNS, found in the netlist under test, so
    that an extracted int1 with its fingers under other names is read as well."""
    devices = gate_devices(setup.netlist.read_text(), "int1", "SNS", INPUT_MODEL)
    return " + ".join(f"@m.xint1.{device}.m{INPUT_MODEL}[cgg]" for device in devices)


def noise_deck(setup: Setup, cx: float, code: int, phase: int, table: str) -> str:
    """int1 with its neighbours, held in one phase, and a noiseless charge monitor on SNS.

    Zero-volt sources in the SNS and REF lines carry the current into the sensor, CapDAC and
    pad and into Cref. The monitor adds the input gate's share (its cgg from the operating
    point, with the gate's other terminals taken as quiet) and sums the three into 1 ohm, so
    v(qsum) reads the current in amperes.
    """
    if phase == 2:
        dc_path = f"* DC path for the operating point\nrdc y1 sns {DC_RESISTOR:g} noisy=0\n"
    else:
        dc_path = ""
    return (setup.preamble(f"int1 noise in phase {phase}, CX {cx:g} F, code {code}")
            + bias_lines() + neighbours(cx, code, phase) + f"""
xint1 vdd 0 vcm sns_int ref_int y1 p1 p1b p2 p2b rsti rstib vbp vbpc vbn vbnc int1
{dc_path}
* charge monitor
vsense_sns sns_int sns 0
vsense_ref ref ref_int 0
fsns 0 qsum vsense_sns 1
fref qsum 0 vsense_ref 1
egate gate_copy 0 sns 0 1
cgate gate_copy qsum 1p
rsum qsum 0 1 noisy=0
vstimulus stimulus 0 dc 0 ac 1
rstimulus stimulus 0 1 noisy=0

.options sparse
.control
set num_threads=1
op
let input_gate_f = {input_gate(setup)}
print input_gate_f
alter cgate = $&input_gate_f
noise v(qsum) vstimulus dec {POINTS_PER_DECADE} {LOWEST:g} {HIGHEST:g} 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata {table} all
.endc
.end
""")


def charge_spectra(setup: Setup, cx: float, code: int, phase: int):
    """The frequencies and each source's charge density (C^2/Hz) in one phase."""
    name = f"noise{phase}_{safe_name(cx)}"
    table = setup.workdir / f"{name}.txt"
    log = run_ngspice(setup, name, noise_deck(setup, cx, code, phase, table.name))
    gate = parse_figures(log, ["input_gate_f"])["input_gate_f"]
    if not 0.05e-12 < gate < 5e-12:
        raise MeasureError(f"input gate capacitance of {gate:g} F in phase {phase}")
    frequency, columns = read_spectra(str(table))
    if "onoise_spectrum" not in columns:
        raise MeasureError(f"{table} has no onoise_spectrum")
    sources = source_totals(columns)
    check_total(columns["onoise_spectrum"], sources)
    return frequency, {source: charge_density(frequency, values)
                       for source, values in sources.items()}


def main() -> None:
    setup = Setup.from_environment()
    delay = 0.5 / setup.fclk
    factor = coi_factor(CYCLES)
    print("note: static-phase estimate from .noise; ngspice has no periodic noise analysis")

    resistors = model_instances(setup.netlist.read_text(), "int1", "res_high_po")
    conversions = {}
    for cx, code in codes(setup).items():
        frequency, phase1 = charge_spectra(setup, cx, code, 1)
        _, phase2 = charge_spectra(setup, cx, code, 2)
        variances = sources_variance(frequency, phase1, phase2, delay)

        poly_noise = sum(value for name, value in variances.items()
                         if any(f"r.xint1.{resistor}." in name for resistor in resistors))
        if poly_noise <= 0:
            raise MeasureError("int1's poly resistors make no noise")

        cycle = charge_to_farad(sum(variances.values()) ** 0.5, setup.vdd)
        conversion = cycle * factor
        tag = f"{cx * 1e12:g}pf"
        print(f"code_{tag} = {code}")
        print(f"cycle_af_{tag} = {cycle * 1e18:.2f}")
        print(f"conversion_af_{tag} = {conversion * 1e18:.2f}")
        ranked = sorted(variances.items(), key=lambda item: item[1], reverse=True)
        total = sum(variances.values())
        for name, value in ranked[:8]:
            print(f"  {100 * value / total:5.1f}%  {name}")
        conversions[tag] = conversion

    print(f"noise_af = {worst(conversions)[1] * 1e18:.2f}")


if __name__ == "__main__":
    main()
