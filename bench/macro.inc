* The whole macro for the benches: the leaf netlists (make netlist) and the SPICE levels above them.
* signoff replaces each leaf with its own netlist of the same cell.
.include ../build/iselda_lsup.spice
.include ../build/iselda_lsdn.spice
.include ../build/iselda_ladder.spice
.include ../build/iselda_bias.spice
.include ../build/iselda_buf.spice
.include ../build/iselda_trimdac.spice
.include ../spice/iselda_core.spice
.include ../spice/iselda_ana.spice
