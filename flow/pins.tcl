# Pin sides of iselda_cal (IO_CONSTRAINTS): the analog macro lies to the east, the microcontroller's logic to
# the west. The level shifters' inputs (dac, trim, cal, done) and the comparator's output (cmp) on the east
# edge; clk, rst_n and code on the west edge.
set_io_pin_constraint -pin_names {dac[*] trim[*] cal done cmp} -region right:*
set_io_pin_constraint -pin_names {clk rst_n code[*]} -region left:*
