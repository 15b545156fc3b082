# TopMetal1 sliver at the lead capacitor

The first drawing of CLEAD failed DRC in `signoff run signoff/dccii.toml`
with TM1.a (minimum TopMetal1 width 1.64 um) at the top plate's strap.

## Cause

The strap to the top plate is 1.64 um wide and was placed 1.0 um below the
top edge of the MIM. The generator draws the plate's TopMetal1 0.2 um inside
the MIM, so the strap stood 0.02 um above the plate and left a sliver.

## Fix

The strap's centre now stays at least 1.2 um inside the MIM edge, at the top
and at the bottom, so it lies wholly on the plate's TopMetal1. DRC passes.
