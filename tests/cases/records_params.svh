// parameters of the real-number model (a test case of the project's record reader)
`define ISELDA_RNM_PARAMS .VREFL(0.3), .VREFH(1.58), .VDD(3.3), .SLEW_UP(4.1e7), .SLEW_DN(3.9e7), .GBW(4.5e7), .OFFSET(-1.2e-4), .STEP(9.0e-4)
