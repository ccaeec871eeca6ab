# ----------------------------------------------------------------------
# chain.py    Four-adder carry-chain testbench of the paper
# ----------------------------------------------------------------------

import multiprocessing
import os
from dataclasses import dataclass
from pathlib import Path

from axstil import spice
from axstil.characterise import measure

STAGES = 4
LOAD_FF = 20.0
RAMP_PS = 50.0                  # CI edge, 20% to 80%
SETTLE_NS = 20.0
RETRIES = 4
STEPS_PER_RUN = 2000
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7"

KIT_CELLS = ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_inv_1"]


@dataclass(frozen=True)
class Style:
    name: str
    cell: str
    inputs: tuple
    outputs: tuple
    netlists: tuple


# the kit reference adder, gate for gate the SCMOS adder of the library
REFERENCE = """.subckt axs_reference_fa A B CI S CO VDD VSS
XPN P_N A B VDD VSS sg13g2_nand2_1
XQN Q_N A B VDD VSS sg13g2_nor2_1
XQ Q Q_N VDD VSS sg13g2_inv_1
XP P P_N VDD VSS sg13g2_inv_1
XRN R_N CI Q VDD VSS sg13g2_nand2_1
XCO CO R_N P_N VDD VSS sg13g2_nand2_1
XTN T_N CI P VDD VSS sg13g2_nand2_1
XUN U_N CI Q VDD VSS sg13g2_nor2_1
XV V CO U_N VDD VSS sg13g2_nor2_1
XVN V_N V VDD VSS sg13g2_inv_1
XS S T_N V_N VDD VSS sg13g2_nand2_1
.ends
"""

STYLES = {
    "SCMOS": Style("SCMOS", "axs_fa_scmos_1", ("A", "B", "CI"), ("S", "CO"), ("axs_fa_scmos_1",)),
    "DCVSL": Style("DCVSL", "axs_fa_dcvsl_1", ("A", "A_N", "B", "B_N", "CI", "CI_N"),
                   ("S", "S_N", "CO", "CO_N"), ("axs_fa_dcvsl_1",)),
    "DCVSPG": Style("DCVSPG", "axs_fa_dcvspg_1", ("A", "A_N", "B", "B_N", "CI", "CI_N"),
                    ("S", "S_N", "CO", "CO_N"), ("axs_fa_dcvspg_1",)),
    "pseudo-NMOS": Style("pseudo-NMOS", "axs_fa_pseudo_1", ("A", "B", "CI"), ("S", "CO"), ("axs_fa_pseudo_1",)),
    "reference": Style("reference", "axs_reference_fa", ("A", "B", "CI"), ("S", "CO"), tuple(KIT_CELLS)),
}


# A carry counts as settled within the valid-level band of the study, because
# a pseudo-NMOS low level sits about 4% of VDD above VSS and never nears it.
VALID = 0.10


class ChainError(Exception):
    pass


@dataclass
class Ripple:
    style: str
    rising: float
    falling: float

    @property
    def delay(self):
        """The reported ripple delay: the larger of the two carry edges."""
        return max(self.rising, self.falling)


def deck(style, corner, half):
    """The chain: A high and B low in every adder, CI of the first one toggled."""
    vdd = corner.vdd
    ramp = RAMP_PS * 1e-3 / 0.6
    start, second = 0.1, 0.1 + half
    stop = second + half
    lines = [f"VVDD vdd 0 {vdd}",
             f"VCI ci_0 0 pwl(0 0 {start}n 0 {start + ramp:.6g}n {vdd} {second}n {vdd} {second + ramp:.6g}n 0)"]
    differential = "CI_N" in style.inputs
    if differential:
        lines.append(f"VCIN ci_n_0 0 pwl(0 {vdd} {start}n {vdd} {start + ramp:.6g}n 0 "
                     f"{second}n 0 {second + ramp:.6g}n {vdd})")
    lines += [f"VA a 0 {vdd}", "VB b 0 0"]
    if differential:
        lines += ["VAN a_n 0 0", f"VBN b_n 0 {vdd}"]
    for stage in range(STAGES):
        nets = {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n",
                "CI": f"ci_{stage}", "CI_N": f"ci_n_{stage}",
                "CO": f"ci_{stage + 1}", "CO_N": f"ci_n_{stage + 1}",
                "S": f"s_{stage}", "S_N": f"s_n_{stage}", "VDD": "vdd", "VSS": "0"}
        ports = style.inputs + style.outputs + ("VDD", "VSS")
        lines.append(f"X{stage} {' '.join(nets[port] for port in ports)} {style.cell}")
        for output in style.outputs:
            lines.append(f"C_{output}_{stage} {nets[output]} 0 {LOAD_FF}f")
    step = stop / STEPS_PER_RUN
    lines += [f".options {OPTIONS}",
              f".tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
              ".control", "run", f"wrdata wave.txt v(ci_0) v(ci_{STAGES})", ".endc", ".end"]
    return "\n".join(lines), start * 1e-9, second * 1e-9, stop * 1e-9


def netlists(style, extracted, folder):
    """Extracted cell netlists, and the reference adder written into the run folder."""
    paths = [Path(extracted) / f"{name}.spice" for name in style.netlists]
    if style.name == "reference":
        Path(folder).mkdir(parents=True, exist_ok=True)
        reference = Path(folder) / "axs_reference_fa.spice"
        reference.write_text(REFERENCE)
        paths.append(reference)
    return paths


def ripple(times, carry_in, carry_out, vdd, first, second, stop):
    """Rising and falling ripple delay, 50% of CI to 50% of the last CO, in seconds."""
    rise_in = measure.crossing(times, carry_in, 0.5 * vdd, "rise", 0.0, second)
    fall_in = measure.crossing(times, carry_in, 0.5 * vdd, "fall", second, stop)
    rise_out = measure.crossing(times, carry_out, 0.5 * vdd, "rise", first, second)
    fall_out = measure.crossing(times, carry_out, 0.5 * vdd, "fall", second, stop)
    return rise_out - rise_in, fall_out - fall_in


def simulate(name, corner, folder, extracted="build/extracted"):
    """Ripple delays of one style, lengthening the run until the last carry settles."""
    style = STYLES[name]
    paths = netlists(style, extracted, folder)
    half = SETTLE_NS
    for _ in range(RETRIES + 1):
        body, first, second, stop = deck(style, corner, half)
        text = spice.deck(f"carry chain {name} at {corner.name}", corner, paths, body)
        spice.run(text, folder)
        wave = measure.read_wrdata((Path(folder) / "wave.txt").read_text(), ["v(ci_0)", f"v(ci_{STAGES})"])
        times, carry_out = wave["time"], wave[f"v(ci_{STAGES})"]
        if (measure.settled(times, carry_out, corner.vdd, 1, second, VALID)
                and measure.settled(times, carry_out, corner.vdd, 0, times[-1], VALID)):
            rising, falling = ripple(times, wave["v(ci_0)"], carry_out, corner.vdd, first, second, times[-1])
            return Ripple(name, rising, falling)
        half *= 2
    raise ChainError(f"{name} chain at {corner.name}: the last carry has not settled after {RETRIES} longer runs")


def _one(job):
    name, corner, folder, extracted = job
    return name, simulate(name, corner, folder, extracted)


def simulate_all(corner, folder, extracted="build/extracted"):
    """Every style's chain, one process each, in a fixed order."""
    jobs = [(name, corner, Path(folder) / name, extracted) for name in STYLES]
    with multiprocessing.Pool(min(len(jobs), os.cpu_count() or 1)) as pool:
        return dict(pool.map(_one, jobs))
