// Test bench of iselda_rnm (tests/test_model.py): a one-code step (128 -> 129) of the closed loop after it has
// come to rest; prints step (the settled change, V) and peak (the largest change, V) over the 2 us after it.
`timescale 1ps / 1ps
`include "params.svh"
module model_tb_small;
    logic [7:0] dac = 8'd128;
    logic       cal = 1'b0;
    logic [4:0] trim = 5'd0;
    real        vlad, vout, start_v, peak;
    logic       cmp;
    iselda_rnm `ISELDA_RNM_PARAMS dut (.dac(dac), .cal(cal), .trim(trim), .vlad(vlad), .vout(vout), .cmp(cmp));
    always @(vout) if ($realtime > 2_000_000 && vout - start_v > peak) peak = vout - start_v;
    initial begin
        peak = 0.0;
        #2_000_000 start_v = vout;
        dac = 8'd129;
        #2_000_000 $display("step = %.9e", vout - start_v);
        $display("peak = %.9e", peak);
        $finish;
    end
endmodule
