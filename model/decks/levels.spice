* the levels above the listed cells, for the model's block runs (the listed cells come with the
* sign-off netlist, the drawn core as extracted)
.include $ROOT/cells/dr_x1.spice
.include $ROOT/cells/dr_x16.spice
.include $ROOT/cells/dr_channel.spice
.include $ROOT/cells/dr_top.spice
