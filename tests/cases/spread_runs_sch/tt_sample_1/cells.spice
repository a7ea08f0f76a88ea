* The cells of bench trim
.subckt iselda_core A B
.ends
