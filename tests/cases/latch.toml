# A configuration for the range check's deck test (tests/test_range_check.py): the channel's
# schematic at tt, with one bench that starts from a plain operating point.
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test of the range check on one deck"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vref = 2.35, vccd = 1.8 }

[library]
cells = ["dr_term", "dr_intcore", "dr_intamp", "dr_outamp", "dr_bias", "dr_cal", "dr_caldac", "dr_lshift"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "latch"
deck = "tests/cases/latch_plain_op.sp"
post = "python3 bench/range_check.py"

[[spec]]
name = "x1_rest"
figure = "latch.x1a"
min = 0
max = 3.3
unit = "V"
