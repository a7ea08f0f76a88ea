// Record bench (not a test): the full 256-code transfer of the real-number model after its calibration.
// Reset, calibration to done (the die's offset from the block runs), then codes 0, 1, ..., 255, each held
// HOLD ns, then a full-scale step down and up. For each code one line
//   code <code> <vout_v> <vlad_v> <settle_ns>
// (vout and the ladder level at the end of the hold; settle_ns the time from the code change to the last exit
// from +-2.5 mV of the value at the end of the hold), then "step <fall|rise> <settle_ns>" and "trim <signed>".
// The model's parameters come from params.svh on the include path.

`timescale 1ns / 1ps
`include "params.svh"

module tb_transfer;

    localparam real TCLK = 500.0;                     // 2 MHz bench clock
    localparam real HOLD = 1000.0;                    // ns a code
    localparam real BAND = 2.5e-3;                    // the settling band of the specification (V)
    localparam real DT   = 0.1;                       // ns between samples of the output

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] code = 8'd0;
    logic       cmp;
    wire  [7:0] dac;
    wire        cal;
    wire  [4:0] trim;
    wire        done;
    real        vlad, vout;

    iselda_cal dut (.clk(clk), .rst_n(rst_n), .code(code), .cmp(cmp), .dac(dac), .cal(cal), .trim(trim),
                    .done(done));
    iselda_rnm `ISELDA_RNM_PARAMS ana (.dac(dac), .cal(cal), .trim(trim), .vlad(vlad), .vout(vout), .cmp(cmp));

    always #(TCLK / 2.0) clk = ~clk;

    // Samples the output for HOLD ns after a code change; returns the settling time against the final value.
    real trace [0:int'(HOLD / DT)];
    task automatic hold_and_settle(output real settle_ns);
        int n, last;
        n = int'(HOLD / DT);
        for (int i = 0; i <= n; i++) begin
            trace[i] = vout;
            #(DT);
        end
        last = -1;
        for (int i = 0; i <= n; i++)
            if (trace[i] > trace[n] + BAND || trace[i] < trace[n] - BAND) last = i;
        settle_ns = (last + 1) * DT;
    endtask

    real s;
    int clks;
    initial begin
        #(TCLK / 4.0);
        repeat (3) @(posedge clk);
        #(TCLK / 4.0) rst_n = 1'b1;
        clks = 0;
        while (!done && clks < 128) begin
            @(posedge clk);
            clks++;
            #1;
        end
        if (!done) $fatal(1, "no done");
        $display("trim %0d", trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]));
        #(2 * HOLD);
        for (int c = 0; c < 256; c++) begin
            code = 8'(c);
            hold_and_settle(s);
            $display("code %0d %.7f %.7f %.2f", c, vout, vlad, s);
        end
        code = 8'd0;
        hold_and_settle(s);
        $display("step fall %.2f", s);
        code = 8'd255;
        hold_and_settle(s);
        $display("step rise %.2f", s);
        $finish;
    end

endmodule
