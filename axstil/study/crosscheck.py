# ----------------------------------------------------------------------
# crosscheck.py    Ripple delay against OpenSTA, edge by edge
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from axstil.study import chain

LIMIT = 0.15

NETLIST = """module axstil_chain (a, b, ci, s0, s1, s2, s3, co);
  input a, b, ci;
  output s0, s1, s2, s3, co;
  wire c1, c2, c3;
  axs_fa_scmos_1 x0 (.A(a), .B(b), .CI(ci), .S(s0), .CO(c1));
  axs_fa_scmos_1 x1 (.A(a), .B(b), .CI(c1), .S(s1), .CO(c2));
  axs_fa_scmos_1 x2 (.A(a), .B(b), .CI(c2), .S(s2), .CO(c3));
  axs_fa_scmos_1 x3 (.A(a), .B(b), .CI(c3), .S(s3), .CO(co));
endmodule
"""

# the ngspice chain drives CI with a 50 ps edge and loads every adder output with 20 fF
SCRIPT = """read_liberty {liberty}
read_verilog chain.v
link_design axstil_chain
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports ci]
set_output_delay 0 -clock virtual [get_ports co]
set_input_transition {slew} [get_ports ci]
set_case_analysis 1 [get_ports a]
set_case_analysis 0 [get_ports b]
set_load {load} [get_nets {{c1 c2 c3}}]
set_load {load} [get_ports {{co s0 s1 s2 s3}}]
report_checks -rise_from [get_ports ci] -to [get_ports co] -digits 5
report_checks -fall_from [get_ports ci] -to [get_ports co] -digits 5
"""


class CrossCheckError(Exception):
    pass


def arrivals(text):
    """The two data arrival times of the report, rising carry first, in seconds."""
    found = re.findall(r"^\s*([-+]?\d+\.\d+)\s+data arrival time\s*$", text, re.M)
    if len(found) != 4:
        raise CrossCheckError(f"expected two paths with arrival times in the OpenSTA report, found {len(found) // 2}")
    return float(found[0]) * 1e-9, float(found[2]) * 1e-9


def opensta(liberty, folder):
    if shutil.which("sta") is None:
        raise CrossCheckError("OpenSTA (sta) is not installed")
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise CrossCheckError(f"{liberty}: Liberty not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(NETLIST)
    (folder / "chain.tcl").write_text(SCRIPT.format(liberty=liberty, slew=chain.RAMP_PS * 1e-3,
                                                    load=chain.LOAD_FF * 1e-3))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "chain.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossCheckError(f"{folder}/chain.tcl: sta exited with {result.returncode}")
    return arrivals(result.stdout)


def compare(spice, sta, limit=LIMIT):
    """Rising against rising and falling against falling, each within limit."""
    errors = []
    for edge, measured, timed in (("rising", spice.rising, sta[0]), ("falling", spice.falling, sta[1])):
        if timed <= 0:
            raise CrossCheckError(f"OpenSTA gives a {edge} carry of {timed * 1e12:.1f} ps")
        error = measured / timed - 1
        if abs(error) > limit:
            errors.append(f"{edge} carry {measured * 1e12:.1f} ps in ngspice against "
                          f"{timed * 1e12:.1f} ps in OpenSTA ({error:+.1%})")
    if errors:
        raise CrossCheckError("ripple delay disagrees with OpenSTA: " + "; ".join(errors))
