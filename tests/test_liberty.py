# ----------------------------------------------------------------------
# test_liberty.py    Liberty reader on small texts and the kit
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from axstil import liberty, spice, tech
from axstil.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "fixtures" / "axstil_typ_nand2.lib"
CORNERS = spice.corner_names(ROOT / spice.LIMITS)


def write(tmp_path, text):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    return path


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


# ----------------------------------------------------------------------
# Hand-written NAND2
# ----------------------------------------------------------------------

def test_case_library():
    found = liberty.read(CASE)
    found.check_units()
    assert found.name == "axstil_typ_1p20V_25C"
    assert found.attributes["nom_voltage"] == "1.2"
    assert found.number("nom_temperature") == 25.0
    cell = found.cell("axs_nand2_scmos_1")
    assert (cell.area, cell.cell_leakage_power) == (7.2576, 81.2456)
    assert cell.leakage[3] == ("A*B", 164.789)
    assert cell.pins["A"].direction == "input"
    assert (cell.pins["B"].capacitance, cell.pins["B"].fall_capacitance) == (0.00297812, 0.0028602)
    output = cell.pins["Y"]
    assert (output.direction, output.function) == ("output", "!(A*B)")
    assert [(timing.related_pin, timing.sense) for timing in output.timings] == \
        [("A", "negative_unate"), ("B", "negative_unate")]
    assert set(output.timings[0].tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert [power.related_pin for power in output.powers] == ["A", "B"]
    assert output.powers[1].tables["fall_power"].values[2][0] == 0.00459


def test_grid_points():
    table = liberty.read(CASE).cell("axs_nand2_scmos_1").pins["Y"].timings[0].tables["cell_rise"]
    assert table.index_1 == [0.0186, 0.174, 0.6408]
    assert table.at(0.174, 0.039) == 0.2134
    assert table.at(0.6408, 0.001) == 0.0823


@pytest.mark.parametrize("slew, load", [
    (0.174 * (1 + 1e-8), 0.039),
    (0.174 * (1 - 1e-8), 0.039),
    (0.174, 0.0391),
    (0.174, 0.0389),
    (2.5074, 0.039),
])
def test_off_grid_fails(slew, load):
    table = liberty.read(CASE).cell("axs_nand2_scmos_1").pins["Y"].timings[0].tables["cell_rise"]
    with pytest.raises(LibertyError, match="not a grid point"):
        table.at(slew, load)


def test_missing_cell():
    with pytest.raises(LibertyError, match="no cell axs_fa_scmos_1"):
        liberty.read(CASE).cell("axs_fa_scmos_1")


def test_units_must_match(tmp_path):
    path = write(tmp_path, CASE.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(LibertyError, match="time_unit is 1ps"):
        liberty.read(path).check_units()


# ----------------------------------------------------------------------
# Syntax
# ----------------------------------------------------------------------

SMALL = """library (small) {
  /* a comment holding a brace } and a quote " */
  nom_voltage : 1.2 ;
  lu_table_template (GRID) {
    index_1 ("0.1, 0.2");
    index_2 ("0.01, \\
              0.02");
  }
  cell (c) {
    statetable ("A", "Q") {
      table : "L : - : L ,\\
               H : - : H ";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (GRID) {
          values ("1, 2", \\
                  "3, 4");
        }
        cell_fall (scalar) {
          values ("0.5");
        }
      }
    }
  }
}
"""


def test_comments_continuations_and_templates():
    found = liberty.parse(SMALL, "small.lib")
    assert found.number("nom_voltage") == 1.2
    timing = found.cell("c").pins["Y"].timings[0]
    table = timing.tables["cell_rise"]
    assert (table.index_1, table.index_2) == ([0.1, 0.2], [0.01, 0.02])
    assert table.at(0.2, 0.01) == 3.0
    assert timing.tables["cell_fall"].values == [[0.5]]
    with pytest.raises(LibertyError, match="not a two-dimensional table"):
        timing.tables["cell_fall"].at(0.1, 0.01)


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

GOOD = CASE.read_text()


@pytest.mark.parametrize("old, new, fragment, message", [
    ('"0.0542, 0.2134, 0.4079"', '"0.0542, 0.2l34, 0.4079"', "0.2l34", "'0.2l34' is not a number"),
    ('"0.0542, 0.2134, 0.4079"', '"0.0542, 0.2134"', '"0.0542, 0.2134"', r"row 2 has 2 values for 3 index_2 points"),
    ('"0.0542, 0.2134, 0.4079", \\\n', "", '"0.0227, 0.1301', "2 rows of values for 3 index_1 points"),
    ("area : 7.2576;", "area : seven;", "area : seven", "'seven' is not a number"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.2", "nom_voltage", "expected ';' after the value of nom_voltage"),
    ("delay_model : table_lookup;", "delay_model : table_lookup; /* open", "/* open", "comment is not closed"),
    ('function : "!(A*B)";', 'function : "!(A*B);', 'function : "', "string is not closed"),
    ('index_1 ("0.0186, 0.174, 0.6408");\n          index_2', 'index_1 ("0.174, 0.0186, 0.6408");\n          index_2',
     "0.174, 0.0186", "does not rise strictly"),
])
def test_garbled_input_names_file_and_line(tmp_path, old, new, fragment, message):
    assert old in GOOD
    text = GOOD.replace(old, new, 1)
    path = write(tmp_path, text)
    line = line_of(text, fragment)
    with pytest.raises(LibertyError, match=rf"bad\.lib:{line}: .*{message}"):
        liberty.read(path)


def test_unclosed_group(tmp_path):
    path = write(tmp_path, GOOD.rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match=r"bad\.lib:\d+: group library .* has no closing brace"):
        liberty.read(path)


def test_extra_closing_brace(tmp_path):
    path = write(tmp_path, GOOD + "}\n")
    with pytest.raises(LibertyError, match=r"bad\.lib:\d+: '\}' closes no group"):
        liberty.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.read(tmp_path / "none.lib")


def test_table_without_values_fails():
    text = SMALL.replace('values ("0.5");', "")
    with pytest.raises(LibertyError, match=r"small\.lib:\d+: cell_fall needs one values list"):
        liberty.parse(text, "small.lib")


# ----------------------------------------------------------------------
# Kit library
# ----------------------------------------------------------------------

def test_kit_has_a_library_at_every_corner():
    for corner in CORNERS:
        assert (tech.kit_root() / liberty.kit_path(corner)).is_file()


def test_kit_library():
    found = liberty.read(tech.kit_root() / liberty.kit_path(CORNERS[0]))
    found.check_units()
    cell = found.cell("sg13g2_nand2_1")
    assert cell.area == 7.2576
    assert cell.pins["Y"].arcs("A")[0].tables["cell_rise"].at(0.0186, 0.001) == 0.022718
    assert found.number("nom_voltage") == 1.2
