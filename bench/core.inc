* The buffer core for the block benches: its leaf netlists (make netlist), the bias mirror, and the SPICE
* level iselda_core. signoff replaces each leaf with its own netlist of the same cell.
.include ../build/iselda_buf.spice
.include ../build/iselda_trimdac.spice
.include ../build/iselda_bias.spice
.include ../spice/iselda_core.spice
