* ------------------------------------------------------------------------------
* blocks.spice    block netlists of the regulator for the benches
* ------------------------------------------------------------------------------

* signoff drops the copies of the cells that a configuration lists and keeps
* the rest, so a configuration of ldo_ea alone still finds these schematics.
* The two stages are left out: they are cells of their own, or they come with
* the netlist of ldo_ea.
.include build/ldo_bias.spice
.include build/ldo_pass.spice
.include build/ldo_divider.spice
.include netlist/ldo_ea.spice
.include netlist/mystic_rail.spice
