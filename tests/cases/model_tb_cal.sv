// Test bench of iselda_rnm (tests/test_model.py): the comparator in calibration mode at trim codes 0, +2,
// +3, +4 (sign bit 0), then with the die's offset negated by hierarchical reference, then closed loop at
// T = +3; prints cmp_tK, cmp_neg, closed_err (vout - vlad, V) and cmp_closed, 2 us after each change.
`timescale 1ps / 1ps
`include "params.svh"
module model_tb_cal;
    logic [7:0] dac = 8'd128;
    logic       cal = 1'b1;
    logic [4:0] trim = 5'd0;
    real        vlad, vout;
    logic       cmp;
    iselda_rnm `ISELDA_RNM_PARAMS dut (.dac(dac), .cal(cal), .trim(trim), .vlad(vlad), .vout(vout), .cmp(cmp));
    initial begin
        #2_000_000 $display("cmp_t0 = %b", cmp);
        trim = 5'd2;  #2_000_000 $display("cmp_t2 = %b", cmp);
        trim = 5'd3;  #2_000_000 $display("cmp_t3 = %b", cmp);
        trim = 5'd4;  #2_000_000 $display("cmp_t4 = %b", cmp);
        trim = 5'd0;  dut.offset_v = -dut.offset_v;
        #2_000_000 $display("cmp_neg = %b", cmp);
        dut.offset_v = -dut.offset_v;
        trim = 5'd3;  cal = 1'b0;
        #2_000_000 $display("closed_err = %.9f", vout - vlad);
        $display("cmp_closed = %b", cmp);
        $finish;
    end
endmodule
