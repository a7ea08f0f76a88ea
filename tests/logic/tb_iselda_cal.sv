// Self-checking Icarus bench of iselda_cal around the real-number model of the analog macro, with its reset test.
//
// The analog side is model/iselda_rnm.sv, instantiated with the parameters that block runs of the transistors
// gave (ISELDA_RNM_PARAMS from the params.svh on the include path: `make logic` writes it from the typical
// corner's block runs). The logic drives the model's dac, cal and trim; the model's cmp comes back to the
// logic's comparator input. The die's offset is set here before each calibration: each case names the
// comparator's offset c (the offset the search nulls: the model's comparator trips at the follower offset
// offset_v plus TRIP - OFFSET, the distance the block runs measured) in units of the model's trim step STEP,
// and offset_v = c - (TRIP - OFFSET).
//
// Checked for each offset (over the whole trim range, and beyond it both ways):
//   - done rises within 64 clocks of reset release; cal and dac hold 1 and 128 until done;
//   - the latched magnitude is the rounded code, m = min(15, round(|c| / STEP)), with c's sign
//     (trim[4] = 1 for a negative c; below half a step m = 0 and either sign);
//   - in the closed loop after done, the model's output less the ladder level is the follower's residual
//     offset_v - T * STEP (within 0.1 mV for its settling tail), and c - T * STEP lies within half a step,
//     or, beyond the range, on c's side with the full correction applied.
// Reset during calibration: reset asserted between clock edges in the middle of the magnitude search puts every
// output back to its reset value at once (cal 1, dac 128, trim 0, done 0); a calibration after its release ends
// on the rounded code again. Reset after done brings calibration mode back the same way.
// Code path after done: dac follows code with no clock edge, between edges and with the clock stopped, and the
// model's output reaches the new level within half an LSB.
// Reset test: from the first reset onward, every output is sampled on every clock edge and 1 ns after every
// input change; any x or z counts in reset_unknowns. The inputs code and cmp are driven unknown while reset is
// held, to show that reset alone makes the outputs known.
// Prints: failures = N, reset_unknowns = N, and one line a case, and ends with $finish whatever the counts, so
// that a reader of the counts (bench logic) gets them; `make logic` fails when either is not 0. A time-out
// ($fatal) prints no counts.

`timescale 1ns / 1ps
`include "params.svh"

module tb_iselda_cal;

    localparam real TCLK     = 500.0;                 // 2 MHz bench clock
    localparam int  MAX_CLKS = 64;                    // calibration limit, clocks from reset release
    localparam real SETTLE   = 2000.0;                // ns allowed for the closed loop to settle after done
    localparam real TAIL_V   = 0.1e-3;                // the model's remaining pole tail after SETTLE, bound

    logic       clk = 1'b0;
    logic       clk_en = 1'b1;
    logic       rst_n;                                // unknown until the first reset at time 0
    logic [7:0] code;
    logic       cmp_force_x = 1'b0;
    logic       cmp;
    logic       cmp_model;
    wire  [7:0] dac;
    wire        cal;
    wire  [4:0] trim;
    wire        done;
    real        vlad, vout;

    int failures = 0;
    int reset_unknowns = 0;
    bit checking_unknowns = 1'b0;

    iselda_cal dut (.clk(clk), .rst_n(rst_n), .code(code), .cmp(cmp), .dac(dac), .cal(cal), .trim(trim),
                    .done(done));
    iselda_rnm `ISELDA_RNM_PARAMS ana (.dac(dac), .cal(cal), .trim(trim), .vlad(vlad), .vout(vout),
                                          .cmp(cmp_model));

    // The model's trim step and LSB, as the block runs gave them.
    real step, lsb;
    initial begin
        step = ana.STEP;
        lsb  = (ana.VREFH - ana.VREFL) / 256.0;
    end

    always #(TCLK / 2.0) if (clk_en) clk = ~clk;
    always @* cmp = cmp_force_x ? 1'bx : cmp_model;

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

    // The comparator's offset for a follower offset: the model's comparator trips TRIP - OFFSET away from it.
    function automatic real comparator(input real off);
        return off + (ana.TRIP - ana.OFFSET);
    endfunction

    // Expected rounded magnitude for a comparator offset; below half a step either sign is right with m = 0.
    function automatic int expected_m(input real c);
        real a;
        int m;
        a = (c < 0.0 ? -c : c) / step;
        m = int'($floor(a + 0.5));
        return (m > 15) ? 15 : m;
    endfunction

    function automatic int signed_trim();
        return trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
    endfunction

    // Reset asserted between edges; every output must take its reset value at once.
    task automatic assert_reset(input string when);
        #(TCLK / 4.0) rst_n = 1'b0;
        #1;
        if (cal !== 1'b1 || dac !== 8'd128 || trim !== 5'b00000 || done !== 1'b0)
            fail($sformatf("reset %s: cal=%b dac=%0d trim=%b done=%b (want 1, 128, 00000, 0)", when, cal, dac,
                           trim, done));
    endtask

    // One calibration from reset: returns the clocks from reset release to done.
    task automatic calibrate(input real off, output int clks);
        ana.offset_v = off;
        assert_reset("before calibration");
        code = 8'd37;                                 // the code input must not reach dac during calibration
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

    // Checks the calibration that just ended for the follower offset off (volts).
    task automatic check_result(input real off, input int clks, input string name);
        int m_exp;
        real c, err, res, full;
        c = comparator(off);
        m_exp = expected_m(c);
        if (!done)
            fail($sformatf("%s: no done after %0d clocks", name, clks));
        else if (clks > MAX_CLKS)
            fail($sformatf("%s: done after %0d clocks (limit %0d)", name, clks, MAX_CLKS));
        if (cal !== 1'b0) fail($sformatf("%s: cal not 0 after done", name));
        if (int'(trim[3:0]) != m_exp)
            fail($sformatf("%s: magnitude %0d, want %0d", name, trim[3:0], m_exp));
        if (m_exp != 0 && trim[4] !== (c < 0.0))
            fail($sformatf("%s: sign %b, want %b", name, trim[4], c < 0.0));
        // the closed loop at the code that the logic now passes through
        #(SETTLE);
        err = vout - vlad;                            // offset left after calibration, from the model's output
        res = off - signed_trim() * step;             // the same from the model's equation
        if (err - res > TAIL_V || res - err > TAIL_V)
            fail($sformatf("%s: output %.3f mV from the ladder level, the equation %.3f mV", name, err * 1e3,
                           res * 1e3));
        if (m_exp < 15) begin
            if (c - signed_trim() * step > 0.5 * step || c - signed_trim() * step < -0.5 * step)
                fail($sformatf("%s: the comparator's offset %.3f mV is left beyond half a step", name,
                               (c - signed_trim() * step) * 1e3));
        end else begin                                // beyond the range: the full correction, on c's side
            full = off - (c > 0.0 ? 15.0 : -15.0) * step;
            if (err - full > TAIL_V || full - err > TAIL_V)
                fail($sformatf("%s: beyond the range, output %.3f mV from the ladder level, want %.3f mV", name,
                               err * 1e3, full * 1e3));
        end
        $display("%s: offset %8.3f mV (comparator %7.3f steps): trim %b (signed %0d), output - ladder %7.3f mV (equation %7.3f mV), done after %0d clocks",
                 name, off * 1e3, c / step, trim, signed_trim(), err * 1e3, res * 1e3, clks);
    endtask

    // One case: the comparator's offset in steps; the follower's offset_v is TRIP - OFFSET below it.
    task automatic run_case(input real c_steps);
        int clks;
        real off;
        off = c_steps * step - (ana.TRIP - ana.OFFSET);
        calibrate(off, clks);
        check_result(off, clks, $sformatf("case %7.3f", c_steps));
    endtask

    // Reset asserted in the middle of the magnitude search, then released: the calibration starts again.
    task automatic reset_during_calibration(input real c_steps);
        int clks;
        real off;
        off = c_steps * step - (ana.TRIP - ana.OFFSET);
        ana.offset_v = off;
        assert_reset("before calibration");
        repeat (3) @(posedge clk);
        #(TCLK / 4.0) rst_n = 1'b1;
        // into the window of magnitude bit 2 (its trial set), however long the logic's windows are
        for (int k = 0; k < MAX_CLKS && trim[2] !== 1'b1 && done !== 1'b1; k++) @(posedge clk);
        @(posedge clk);
        if (done !== 1'b0 || cal !== 1'b1 || trim[2] !== 1'b1)
            fail("reset during calibration: calibration not under way in magnitude bit 2's window");
        assert_reset("during calibration");
        repeat (2) @(posedge clk);
        #1 if (cal !== 1'b1 || dac !== 8'd128 || trim !== 5'b00000 || done !== 1'b0)
            fail("reset held: outputs left their reset values");
        #(TCLK / 4.0) rst_n = 1'b1;
        clks = 0;
        while (!done && clks < 2 * MAX_CLKS) begin
            @(posedge clk);
            clks++;
            #1;
        end
        check_result(off, clks, $sformatf("reset during calibration, then %7.3f", c_steps));
        assert_reset("after done");                   // back to calibration mode at once
        #(TCLK / 4.0) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 if (done !== 1'b0 || cal !== 1'b1) fail("reset after done: calibration did not start again");
    endtask

    // After done: dac follows code with no clock edge, and the output reaches the new level.
    task automatic check_code_path();
        logic [7:0] c;
        real err;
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
            #(SETTLE);
            err = vout - (ana.VREFL + c * lsb);
            if (err > 0.5 * lsb || err < -0.5 * lsb)
                fail($sformatf("code %0d with the clock stopped: output %.3f mV from the ideal level", c, err * 1e3));
            $display("code path, clock stopped: code %3d, output - ideal level %7.3f mV", c, err * 1e3);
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
        $display("model: STEP %.4f mV, LSB %.4f mV, OFFSET %.4f mV, TRIP %.4f mV, DECIDE %.1f ns", step * 1e3,
                 lsb * 1e3, ana.OFFSET * 1e3, ana.TRIP * 1e3, ana.DECIDE * 1e9);

        // Comparator offsets in steps: both signs, just under and just over half a step, carries, the range's
        // ends and beyond them both ways.
        run_case( 0.00);
        run_case( 0.30);
        run_case(-0.30);
        run_case( 0.49);
        run_case( 0.51);
        run_case(-0.49);
        run_case(-0.51);
        run_case( 1.49);
        run_case(-1.51);
        run_case( 3.20);
        run_case( 7.49);
        run_case( 7.51);
        run_case(-7.49);
        run_case(-7.51);
        run_case(-9.80);
        run_case( 14.6);
        run_case(-14.6);
        run_case( 15.4);
        run_case(-15.4);
        run_case( 20.0);                              // beyond the range: saturates at 15
        run_case(-20.0);
        run_case( 40.0);
        run_case(-40.0);
        // the die's own offset from the block runs
        run_case(ana.TRIP / step);
        reset_during_calibration(-5.3);
        run_case(6.2);                                // a calibration after the reset test's last one
        check_code_path();

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #(4.0e6);                                     // bound: 4 ms of bench time
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $fatal(1, "bench timed out");
    end

endmodule
