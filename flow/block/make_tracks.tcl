# ----------------------------------------------------------------------
# make_tracks.tcl    Routing tracks at the kit's LEF pitches
# ----------------------------------------------------------------------

# The platform file of the installed ORFS swaps the 0.42 and 0.48 um pitches
# of Metal1 to Metal5 against the kit's tech LEF. On its grid a row of 3.78 um
# and a site of 0.48 um are no whole number of tracks, so the pin access of a
# cell is analysed again for every placement phase (167 unique instances
# against 23 here).
make_tracks Metal1    -x_offset 0.0   -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal2    -x_offset 0.0   -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal3    -x_offset 0.0   -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal4    -x_offset 0.0   -x_pitch 0.48  -y_offset 0.0   -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0   -x_pitch 3.48  -y_offset 0.0   -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46  -x_pitch 2.28  -y_offset 1.46  -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0   -x_pitch 4.0   -y_offset 2.0   -y_pitch 4.0
