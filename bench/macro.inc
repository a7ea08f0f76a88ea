* The whole macro for the benches: the leaf netlists (make netlist), the drawn core's schematic (iselda_core
* with its leaves) and the SPICE level above them. signoff replaces each listed cell with its own netlist of
* the same cell (iselda_core: the extracted layout).
.include ../build/iselda_lsup.spice
.include ../build/iselda_lsdn.spice
.include ../build/iselda_ladder.spice
.include ../build/iselda_bias.spice
.include ../build/iselda_core.spice
.include ../spice/iselda_ana.spice
