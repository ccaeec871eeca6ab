# ----------------------------------------------------------------------
# settings.py    Characterisation grids, thresholds and run limits
# ----------------------------------------------------------------------

# kit index values: input slew 20-80% in ns, load in pF
SLEWS_7 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_7 = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
SLEWS_5 = [0.0186, 0.174, 0.6408, 1.263, 2.5074]
LOADS_5 = [0.001, 0.039, 0.108, 0.18, 0.3]

# datasheet points as (input slew, load), on both the 7 x 7 and the 5 x 5 grid
POINTS = [(0.174, 0.039), (0.6408, 0.108)]

# Verilog specify entry
SPECIFY_SLEW, SPECIFY_LOAD = POINTS[0]

DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80

# a straight ramp spends 60% of its time between 20% and 80%
RAMP_PER_SLEW = 1.0 / 0.6

# half-period of a run: the ramp plus a settling time that grows with the
# load, doubled up to RETRIES times when an output has not settled
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 60.0
RETRIES = 4
SETTLED = 0.01

# the next load of a sweep starts from the last settling time, scaled by
# the load plus a guess of the cell's own output capacitance
INTERNAL_PF = 0.01
SETTLE_MARGIN = 1.3

# calibration runs only size the sweeps and pick the slowest side state, so
# they may run long; the sweeps simulate every grid point again
CALIBRATION_GROWTH = 4
START_NS = 0.05

# Gear, with the step held to a thousandth of the run
STEPS_PER_RUN = 1000
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7"


def grid(height):
    return (SLEWS_7, LOADS_7) if height == 1 else (SLEWS_5, LOADS_5)
