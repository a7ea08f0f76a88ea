// tb_rnm_settle: the real-number model through bench/settle.sp's full-scale step, codes 0 -> 255 -> 0.
//
// The code is 0 until 0.1 us, 255 until 0.7 us, then 0 until 1.3 us (bench/settle.sp's edges), in normal mode
// with trim code 0. Every value that vout takes is printed as "t_s vout_v" (one line a change), for
// iselda/model.py to measure the settling time as bench/settle.sp does. The parameters come from
// params.svh (bench model, at the corner of its run).
`timescale 1ps / 1ps
`include "params.svh"

module tb_rnm_settle;
    logic [7:0] dac = 8'd0;
    logic       cal = 1'b0;
    logic [4:0] trim = 5'd0;
    real        vlad, vout;
    logic       cmp;

    iselda_rnm `ISELDA_RNM_PARAMS dut (.dac(dac), .cal(cal), .trim(trim), .vlad(vlad), .vout(vout), .cmp(cmp));

    always @(vout) $display("%0.6e %0.9f", $realtime * 1e-12, vout);

    initial begin
        #100_000 dac = 8'd255;
        #600_000 dac = 8'd0;
        #600_000 $finish;
    end
endmodule
