# ----------------------------------------------------------------------
# template.py    Row template geometry of the Axstil cells
# ----------------------------------------------------------------------

# All values in um. The row follows the kit's CoreSite so that cells abut
# the kit's own cells: the same rails, tap rows, well and implant bands.

SITE_WIDTH   = 0.48
ROW_HEIGHT   = 3.78
RAIL_WIDTH   = 0.44

TAP_HEIGHT   = 0.30          # contacted tap Activ, centred on the rail
TAP_PITCH    = 0.48          # contact pitch along the tap
TAP_OFFSET   = 0.24          # first tap contact centre from the cell edge

NWELL_BOTTOM = 1.75          # NWell edge above the VSS rail
NWELL_BEYOND = 0.24          # NWell past the cell edge and the VDD tap (NW.e)
PSD_BAND     = (1.76, 3.60)  # pSD over the PMOS half of a row
PSD_BEYOND   = 0.07          # pSD past the cell edge
TAP_PSD      = 0.18          # pSD half height over the substrate tap

ACTIV_EDGE   = 0.30          # Activ from the cell edge, as the kit's cells keep it

# device bands inside one row, as distances from the VSS rail centre
NMOS_BOTTOM  = 0.50          # pSD.j from the tap implant
PMOS_TOP     = 3.30          # pSD.i below the band edge
