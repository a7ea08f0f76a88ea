// Test bench of iselda_rnm (tests/test_model.py): in calibration mode from the low rail (trim 10000: the half
// unit lowers OUT), the trim set to 00000 at 2 us (the half unit raises OUT); prints rise_after_s, the time
// from that change to cmp's rise.
`timescale 1ps / 1ps
`include "params.svh"
module model_tb_decide;
    logic [7:0] dac = 8'd128;
    logic       cal = 1'b1;
    logic [4:0] trim = 5'b10000;
    real        vlad, vout;
    logic       cmp;
    iselda_rnm `ISELDA_RNM_PARAMS dut (.dac(dac), .cal(cal), .trim(trim), .vlad(vlad), .vout(vout), .cmp(cmp));
    initial begin
        #2_000_000 if (cmp !== 1'b0) $fatal(1, "cmp is not low before the change");
        trim = 5'b00000;
        @(posedge cmp) $display("rise_after_s = %.6e", $realtime * 1e-12 - 2e-6);
        $finish;
    end
    initial #5_000_000 $fatal(1, "no decision");
endmodule
