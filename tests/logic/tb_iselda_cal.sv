// Self-checking Icarus bench of iselda_cal, with its reset test.
//
// The comparator is behavioural: an offset in the bench, the trim DAC's effect by the polarity convention
// stated in rtl/iselda_cal.sv, and a delay from trim change to comparator output:
//   r   = offset - T * step + (cal ? (trim[4] ? -step/2 : +step/2) : 0),  T = trim[4] ? -m : +m
//   cmp = (r > 0)  (cmp = 1: OUT above INP)
// Checked for each offset: the latched trim is the rounded code (m = min(15, round(|offset|/step)), sign 1
// for a negative offset; below half a step any sign with m = 0), the residual is within half a step (or the
// range is exhausted),
// done rises within 64 clocks of reset release, cal and dac hold 1 and 128 until done; after done,
// dac follows code with no clock edge (code changed between edges and with the clock stopped).
// Reset test: from the first reset onward, every output is sampled on every clock edge and 1 ns after
// every input change; any x or z counts in reset_unknowns. The inputs code and cmp are driven unknown
// while reset is held, to show that reset alone makes the outputs known.
// Prints: rtl_failures = N, reset_unknowns = N; exits non-zero when either is not 0. (The locked row
// logic.failures is for the bench around the real-number model, which this one is not: it uses a
// behavioural comparator.)

`timescale 1ns / 1ps

module tb_iselda_cal;

    localparam real TCLK     = 500.0;                 // 2 MHz bench clock
    localparam real STEP_MV  = 0.9;                   // trim step at typical (architecture: 0.9 mV)
    localparam int  MAX_CLKS = 64;                    // calibration limit, clocks from reset release

    logic       clk = 1'b0;
    logic       clk_en = 1'b1;
    logic       rst_n;                            // unknown until the first reset at time 0
    logic [7:0] code;
    logic       cmp_force_x = 1'b0;
    logic       cmp;
    wire  [7:0] dac;
    wire        cal;
    wire  [4:0] trim;
    wire        done;

    int failures = 0;
    int reset_unknowns = 0;
    bit checking_unknowns = 1'b0;

    real offset_mv = 0.0;
    real cmp_delay_ns = 600.0;                        // comparator response after a trim change

    iselda_cal dut (.clk(clk), .rst_n(rst_n), .code(code), .cmp(cmp), .dac(dac), .cal(cal), .trim(trim),
                    .done(done));

    always #(TCLK / 2.0) if (clk_en) clk = ~clk;

    // Behavioural comparator with a transport delay from the trim code.
    function automatic real residual_mv(input logic [4:0] t, input logic c);
        real m, r;
        m = real'(t[3:0]);
        r = offset_mv - (t[4] ? -m : m) * STEP_MV;
        if (c) r = r + (t[4] ? -0.5 : 0.5) * STEP_MV;
        return r;
    endfunction

    logic cmp_ideal;
    always @* cmp_ideal = (residual_mv(trim, cal) > 0.0);
    always @(cmp_ideal or cmp_force_x) begin
        if (cmp_force_x) cmp <= 1'bx;
        else             cmp <= #(cmp_delay_ns) cmp_ideal;
    end

    // ---- reset test: unknowns on any output from the first reset onward ----
    task automatic check_known(input string where);
        // Each output on its own: $isunknown over this concatenation gave 1 on known values in Icarus 13.
        if ($isunknown(dac) || $isunknown(cal) || $isunknown(trim) || $isunknown(done)) begin
            reset_unknowns++;
            if (reset_unknowns <= 5)
                $display("unknown output at %t (%s): dac=%b cal=%b trim=%b done=%b", $realtime, where, dac, cal,
                         trim, done);
        end
    endtask
    always @(posedge clk) if (checking_unknowns) begin #1 check_known("clock edge"); end
    always @(code or rst_n or cmp) if (checking_unknowns) begin #1 check_known("input change"); end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    // Expected rounded code for an offset; below half a step either sign is right with m = 0.
    function automatic int expected_m(input real off);
        real a;
        int m;
        a = (off < 0.0 ? -off : off) / STEP_MV;
        m = int'($floor(a + 0.5));
        return (m > 15) ? 15 : m;
    endfunction

    // One calibration from reset: returns the clocks from reset release to done.
    task automatic calibrate(input real off, input real delay_ns, output int clks);
        offset_mv    = off;
        cmp_delay_ns = delay_ns;
        rst_n = 1'b0;
        code  = 8'd37;                                // the code input must not reach dac during calibration
        repeat (3) @(posedge clk);
        #(TCLK / 4.0) rst_n = 1'b1;                   // release between edges
        clks = 0;
        while (!done && clks < 2 * MAX_CLKS) begin
            @(posedge clk);
            clks++;
            #1;
            if (!done && (cal !== 1'b1 || dac !== 8'd128))
                fail($sformatf("cal=%b dac=%0d during calibration (want 1, 128)", cal, dac));
        end
    endtask

    task automatic run_case(input real off_steps, input real delay_ns);
        int clks, m_exp, t_signed;
        real off, res;
        off = off_steps * STEP_MV;
        calibrate(off, delay_ns, clks);
        m_exp    = expected_m(off);
        t_signed = trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
        res      = residual_mv(trim, 1'b0);
        if (!done)
            fail($sformatf("offset %.3f step: no done after %0d clocks", off_steps, clks));
        else if (clks > MAX_CLKS)
            fail($sformatf("offset %.3f step: done after %0d clocks (limit %0d)", off_steps, clks, MAX_CLKS));
        if (cal !== 1'b0) fail("cal not 0 after done");
        if (int'(trim[3:0]) != m_exp)
            fail($sformatf("offset %.3f step: magnitude %0d, want %0d", off_steps, trim[3:0], m_exp));
        if (m_exp != 0 && trim[4] !== (off < 0.0))
            fail($sformatf("offset %.3f step: sign %b, want %b", off_steps, trim[4], off < 0.0));
        if (m_exp < 15 && (res > 0.5 * STEP_MV || res < -0.5 * STEP_MV))
            fail($sformatf("offset %.3f step: residual %.3f mV beyond half a step", off_steps, res));
        $display("case offset %7.3f step (%7.3f mV), comparator delay %5.0f ns: trim %b (signed %0d), residual %6.3f mV, done after %0d clocks",
                 off_steps, off, delay_ns, trim, t_signed, res, clks);
    endtask

    // After done: dac follows code with no clock edge.
    task automatic check_code_path();
        logic [7:0] c;
        @(posedge clk);
        for (int i = 0; i < 6; i++) begin
            c = 8'(i * 51 + 3);
            #(TCLK / 3.0) code = c;                   // between edges
            #0.001 if (dac !== c) fail($sformatf("dac=%0d 1 ps after code=%0d between edges", dac, c));
        end
        clk_en = 1'b0;                                // the clock stops after done
        #(3 * TCLK);
        for (int i = 0; i < 4; i++) begin
            c = 8'(255 - 64 * i);
            #(TCLK) code = c;
            #0.001 if (dac !== c) fail($sformatf("dac=%0d 1 ps after code=%0d with the clock stopped", dac, c));
        end
        if (cal !== 1'b0 || done !== 1'b1) fail("cal/done moved with the clock stopped");
        clk_en = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        // Power-up: inputs unknown, reset held.
        code = 8'bx;
        cmp_force_x = 1'b1;
        rst_n = 1'b0;                                 // x -> 0: the first reset, asynchronous
        #1 checking_unknowns = 1'b1;                  // from the first reset onward
        check_known("reset asserted");
        repeat (3) @(posedge clk);
        code = 8'd0;
        cmp_force_x = 1'b0;

        // Offsets in steps: both signs, just under and just over half a step, mid-range, carries, range ends.
        run_case( 0.30, 600.0);
        run_case(-0.30, 600.0);
        run_case( 0.49, 600.0);
        run_case( 0.51, 600.0);
        run_case(-0.49, 600.0);
        run_case(-0.51, 600.0);
        run_case( 1.49, 600.0);
        run_case(-1.51, 600.0);
        run_case( 7.49, 600.0);
        run_case( 7.51, 600.0);
        run_case(-7.49, 600.0);
        run_case(-7.51, 600.0);
        run_case( 3.20, 600.0);
        run_case(-9.80, 600.0);
        run_case( 14.6, 600.0);
        run_case(-15.4, 600.0);
        run_case( 20.0, 600.0);                       // beyond the range: saturates at 15
        run_case(-20.0, 600.0);
        // A slow comparator: the window's last edge reads, through the synchroniser, the comparator as it
        // stood two edges (1 us) earlier, 3 us after the trial code; a response of 2.9 us still decides right.
        run_case( 0.51, 2900.0);
        run_case(-6.49, 2900.0);
        check_code_path();

        $display("rtl_failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures != 0 || reset_unknowns != 0) $fatal(1, "iselda_cal bench failed");
        $finish;
    end

    initial begin
        #(2.0e6);                                     // bound: 2 ms of bench time
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $fatal(1, "bench timed out");
    end

endmodule
