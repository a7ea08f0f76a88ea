* The buffer core for the block benches: the drawn core's schematic (make netlist: iselda_core with its
* leaves iselda_buf and iselda_trimdac) and the bias mirror. signoff replaces each listed cell with its own
* netlist of the same cell (iselda_core: the extracted layout).
.include ../build/iselda_core.spice
.include ../build/iselda_bias.spice
