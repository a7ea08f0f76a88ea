// iselda_cal: power-up offset calibration of the ISELDA buffer, and the code path to the ladder.
//
// Sequence
//   rst_n low: cal = 1, dac = 128, trim = 0 (sign 0, magnitude 0), done = 0.
//   rst_n released: two clocks of reset synchroniser, then five decisions of DECIDE_CLKS (6) clocks each:
//   the sign, then the magnitude bits 3, 2, 1, 0 (MSB first). Each decision applies its trial code at the
//   start of its window and samples the synchronised comparator at the window's last clock edge.
//   After the last decision the code is latched, cal falls and done rises: 2 + 5 x 6 = 32 clocks from the
//   first clock edge after reset release to done (limit 64).
//   With cal = 0, dac follows code through a mux selected by the cal register: no register in the code
//   path, so a code change reaches the ladder without a clock, and the code path works with the clock
//   stopped after done.
//
// Polarity convention (the circuit is tied to it)
//   cmp = 1 means the comparator says OUT > INP: the buffer's output, in open loop with both inputs on
//   the code-128 ladder output, sits above its input (iselda_lsdn: CMP is high when OUT is high).
//   The trim code is the offset it cancels, in sign-magnitude: trim[4] the sign, trim[3:0] the magnitude
//   m, T = (trim[4] ? -m : +m) steps of OUT - INP (input-referred). The trim DAC subtracts T steps:
//   trim[4] = 0 lowers OUT by m steps, trim[4] = 1 raises it (iselda_trimdac's TS = trim[4]: TS = 1 steers
//   the sum to TRP, which raises OUT). While cal = 1 the trim DAC also adds half a step against the
//   correction: +0.5 step with trim[4] = 0, -0.5 step with trim[4] = 1 (design review R3), so that the
//   search below ends on the rounded code m = round(|offset| / step).
//   Sign decision (trial trim = 00000): cmp = 1 (OUT above INP, a positive offset) -> trim[4] = 0, the trim
//   lowers OUT; cmp = 0 -> trim[4] = 1.
//   Magnitude bit decision (trial bit set): the bit is kept when the trial code has not over-corrected,
//   that is when cmp still says the output lies on the offset's side: keep = (cmp != trim[4]).
//
// The comparator input passes through a two-flop synchroniser (design review R9); the sampled value is the
// comparator's state two clock edges before the window's end, so the analog decision has 4 of the 6 clocks: 2 us at
// the 2 MHz bench clock, the decide_time budget, and at least twice the slowest locked corner's decision time
// (863.7 ns at ss_hot, extracted core: iselda/model.py's decision runs).

// Timescale 1 ps: in ngspice's d_cosim the Icarus tick is this unit, so the logic's time follows the
// analog time to 1 ps and an output is scheduled from the time of the input that caused it.
`timescale 1ps / 1ps

module iselda_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       cmp,
    output logic [7:0] dac,
    output logic       cal,
    output logic [4:0] trim,
    output logic       done
);

    localparam int unsigned DECIDE_CLKS = 6;          // clocks a decision: 3 us at 2 MHz, CMP read 2 us after the trial
    localparam logic [7:0]  MID_CODE    = 8'd128;     // code the ladder holds while the buffer compares
    localparam int unsigned CNT_W       = $clog2(DECIDE_CLKS);

    // Decision phases: the sign, then magnitude bits 3..0, then done.
    localparam logic [2:0] PH_SIGN = 3'd0;
    localparam logic [2:0] PH_M0   = 3'd4;            // last magnitude phase (bit 0)
    localparam logic [2:0] PH_DONE = 3'd5;

    logic [1:0] rst_sync;                             // asynchronous assert, synchronous release
    logic       run_n;                                // internal reset, released two clocks after rst_n
    logic [1:0] cmp_sync;                             // two-flop synchroniser on the comparator
    logic [2:0] phase;
    logic [CNT_W-1:0] cnt;                            // clock within the decision window
    logic [4:0] trim_q;
    logic       done_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign run_n = rst_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_sync <= 2'b00;
        else        cmp_sync <= {cmp_sync[0], cmp};
    end

    // The decision taken at the end of a magnitude window: keep the trial bit when not over-corrected.
    logic keep;
    assign keep = (cmp_sync[1] != trim_q[4]);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            phase  <= PH_SIGN;
            cnt    <= '0;
            trim_q <= 5'b00000;                       // sign trial 0, magnitude 0
            done_q <= 1'b0;
        end else if (phase != PH_DONE) begin
            cnt <= cnt + 1'b1;
            if (cnt == CNT_W'(DECIDE_CLKS - 1)) begin
                cnt <= '0;                            // the next window starts at 0 (6 is no power of 2)
                if (phase == PH_SIGN) begin
                    trim_q[4] <= ~cmp_sync[1];        // OUT above INP: a positive offset, sign 0
                    trim_q[3] <= 1'b1;                // trial of the magnitude MSB
                end else begin
                    // phase 1..4 decides magnitude bit (4 - phase)
                    for (int b = 0; b < 4; b++) begin
                        if (b == 4 - int'(phase)) trim_q[b] <= keep;
                        if (b == 3 - int'(phase)) trim_q[b] <= 1'b1;   // trial of the next bit
                    end
                end
                if (phase == PH_M0) done_q <= 1'b1;
                phase <= phase + 3'd1;
            end
        end
    end

    assign trim = trim_q;
    assign done = done_q;
    assign cal  = ~done_q;
    assign dac  = done_q ? code : MID_CODE;           // combinational: code reaches the ladder with no clock

endmodule
