# ----------------------------------------------------------------------
# test_tracks.py    Block tracks touched by a cell
# ----------------------------------------------------------------------

import pytest

from axstil import tracks

MACRO = """MACRO t_cell
  SIZE 1.92 BY 7.56 ;
  PIN A
    PORT
      LAYER Metal2 ;
        RECT 0.30 1.00 0.50 2.00 ;
    END
  END A
  OBS
    LAYER Metal3 ;
      RECT 0.20 0.355 1.70 0.555 ;
      RECT 0.20 3.225 1.70 3.425 ;
  END
END t_cell
"""

# unequal pitches across the two layers, so a swap shows
GRID = """make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
"""


@pytest.fixture
def grid(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text(GRID)
    return path


def write(tmp_path, text):
    path = tmp_path / "t_cell.lef"
    path.write_text(text)
    return path


def test_pitches_across_each_layer(grid):
    assert tracks.pitches(grid) == {"Metal2": 0.48, "Metal3": 0.42}


def test_block_grid_is_whole_tracks_per_site_and_row():
    found = tracks.pitches()
    assert round(0.48 / found["Metal2"], 9) == 1
    assert round(7.56 / found["Metal3"], 9) == 18


def test_one_column_and_two_rows(tmp_path, grid):
    metal2, metal3 = tracks.cell(write(tmp_path, MACRO), grid)
    assert (metal2.runs, metal3.runs) == (1, 2)
    # a 0.20 um column closes one or two tracks at 0.48 um pitch
    assert (metal2.least, metal2.most) == (1, 2)
    assert metal3.tracks == 19


def test_track_just_clear_of_a_run_is_free():
    run = [(1.0, 1.2)]
    clear = 1.2 + tracks.SPACE + tracks.WIRE / 2
    assert tracks.closed(run, 10.0, 5.0, clear + 0.005) == 0
    assert tracks.closed(run, 10.0, 5.0, clear - 0.005) == 1


def test_missing_grid_fails(tmp_path):
    with pytest.raises(tracks.TrackError, match="not found"):
        tracks.pitches(tmp_path / "make_tracks.tcl")


def test_garbled_rect_fails(tmp_path, grid):
    path = write(tmp_path, MACRO.replace("RECT 0.30 1.00", "RECT 0.30 x1.00"))
    with pytest.raises(tracks.TrackError, match="cannot read"):
        tracks.cell(path, grid)


def test_polygon_is_refused(tmp_path, grid):
    path = write(tmp_path, MACRO.replace("RECT 0.30 1.00 0.50 2.00", "POLYGON 0 0 1 0 1 1"))
    with pytest.raises(tracks.TrackError, match="POLYGON"):
        tracks.cell(path, grid)
