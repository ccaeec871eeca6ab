# ----------------------------------------------------------------------
# balance.py    Loads of complementary outputs in the routed block
# ----------------------------------------------------------------------

import fnmatch
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from axstil import liberty, library, spice, tech
from axstil.characterise import imbalance

ODB = Path("build/block/6_final.odb")
SDC = Path("flow/block/constraint.sdc")
RULES = "platforms/ihp-sg13g2/IHP_rcx_patterns.rules"
PENDING = Path("signoff/pending")
KEY = "axstil-spec:balance"

SCRIPT = """read_db {odb}
read_liberty {kit}
read_liberty {liberty}
read_sdc {sdc}
extract_parasitics -ext_model_file {rules}
write_spef block.spef
read_spef block.spef
foreach cell {{{cells}}} {{
  foreach inst [get_cells -quiet -filter "ref_name == $cell"] {{
    foreach pin {{{pins}}} {{
      set found [get_pins -quiet [get_full_name $inst]/$pin]
      if {{[llength $found] == 0}} {{ continue }}
      puts "pin [get_full_name $inst] $cell $pin"
      report_net -digits 6 [get_full_name [get_nets -of_objects $found]]
    }}
  }}
}}
"""


class BalanceError(Exception):
    pass


@dataclass
class Pair:
    instance: str
    cell: str
    output: str
    complement: str
    load: float
    complement_load: float

    @property
    def ratio(self):
        return self.complement_load / self.load


def loads(text):
    """(instance, cell, pin) to total capacitance in pF, from the script's printout."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if line.startswith("pin "):
            if len(fields) != 4:
                raise BalanceError(f"line {number}: cannot read '{line.strip()}'")
            current = tuple(fields[1:])
        elif line.strip().startswith("Total capacitance:"):
            # a rise and fall pin capacitance that differ print as a range, low-high
            match = re.fullmatch(r"\s*Total capacitance:\s*(\d+\.\d+)(?:-(\d+\.\d+))?\s*", line)
            if current is None or not match:
                raise BalanceError(f"line {number}: cannot read '{line.strip()}'")
            found[current] = float(match.group(2) or match.group(1))
            current = None
    return found


def pairs(found):
    """Every complementary pair of outputs of every instance."""
    result = []
    instances = sorted({(instance, cell) for instance, cell, _ in found})
    for instance, cell in instances:
        for output, complement in imbalance.pairs(library.get(cell)):
            try:
                own, other = found[(instance, cell, output)], found[(instance, cell, complement)]
            except KeyError:
                raise BalanceError(f"{instance}: no load for {output} or {complement}") from None
            if own <= 0 or other <= 0:
                raise BalanceError(f"{instance}: a load of {output} or {complement} is not positive")
            result.append(Pair(instance, cell, output, complement, own, other))
    return result


def judge(found_pairs, ranges, listed=()):
    """Pairs outside their cell's range, less the ones that a pending row holds.

    A row may use * in its key. A balance row that holds no failing pair is
    an error, so that the list never keeps a row that is no longer open.
    """
    if not found_pairs:
        raise BalanceError("the block has no complementary outputs to check")
    rows = [row for row in listed if row.startswith(f"{KEY}:")]
    bad, open_pairs, used = [], [], set()
    for pair in found_pairs:
        low, high = ranges[pair.cell]
        if low <= pair.ratio <= high:
            continue
        key = f"{KEY}:{pair.instance}/{pair.output}"
        matching = [row for row in rows if fnmatch.fnmatchcase(key, row)]
        used.update(matching)
        (open_pairs if matching else bad).append(pair)
    unused = sorted(set(rows) - used)
    if unused:
        raise BalanceError(f"nothing fails under the pending rows {' '.join(unused)}: remove them")
    return bad, open_pairs


def listed_rows(path=PENDING):
    if not Path(path).is_file():
        raise BalanceError(f"{path}: not found")
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def extract(folder):
    """Runs OpenROAD on the routed block and returns the loads of every paired output."""
    if shutil.which("openroad") is None:
        raise BalanceError("openroad is not installed")
    for needed in (ODB, SDC):
        if not needed.is_file():
            raise BalanceError(f"{needed}: not found (run make block)")
    cells = [info.name for info in library.CELLS if imbalance.pairs(info)]
    pins = sorted({pin for name in cells for pair in imbalance.pairs(library.get(name)) for pin in pair})
    typical = spice.corner_names()[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = SCRIPT.format(odb=ODB.resolve(), kit=tech.kit_root() / liberty.kit_path(typical),
                           liberty=liberty.path(typical).resolve(), sdc=SDC.resolve(),
                           rules=Path(os.environ["FLOW_HOME"]) / RULES, cells=" ".join(cells), pins=" ".join(pins))
    (folder / "balance.tcl").write_text(script)
    result = subprocess.run(["openroad", "-no_splash", "-exit", "balance.tcl"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "balance.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BalanceError(f"{folder}/balance.tcl: openroad exited with {result.returncode}")
    return loads(result.stdout)
