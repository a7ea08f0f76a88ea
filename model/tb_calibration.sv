// Record bench (not a test): the calibration of iselda_cal on the real-number model, once for each die offset
// read from offsets.txt (one offset in volts a line, input-referred), written by iselda/records.py.
// For each offset: reset, calibration to done, 2 us of closed loop at code 128, then one line
//   cal <offset_mv> <trim_signed> <residual_mv> <clocks>
// where residual_mv is the model's output less the ladder level (the offset left after calibration).
// Ends with "calibrations = N". The model's parameters come from params.svh on the include path.

`timescale 1ns / 1ps
`include "params.svh"

module tb_calibration;

    localparam real TCLK = 500.0;                     // 2 MHz bench clock

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] code = 8'd128;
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

    integer fd, got, n, clks;
    real off;

    initial begin
        fd = $fopen("offsets.txt", "r");
        if (fd == 0) $fatal(1, "offsets.txt missing");
        n = 0;
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%f\n", off);
            if (got != 1) $fatal(1, "offsets.txt: unreadable line after %0d offsets", n);
            ana.offset_v = off;
            #(TCLK / 4.0) rst_n = 1'b0;
            repeat (3) @(posedge clk);
            #(TCLK / 4.0) rst_n = 1'b1;
            clks = 0;
            while (!done && clks < 128) begin
                @(posedge clk);
                clks++;
                #1;
            end
            if (!done) $fatal(1, "no done for offset %g V", off);
            #2000;
            $display("cal %.6f %0d %.6f %0d", off * 1e3, trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]),
                     (vout - vlad) * 1e3, clks);
            n++;
        end
        $display("calibrations = %0d", n);
        $finish;
    end

endmodule
