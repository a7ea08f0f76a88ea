* The cells of bench trim
* iselda_core, extracted by Magic
.subckt iselda_core A B
.ends
