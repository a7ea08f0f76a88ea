// iselda_rnm: real-number model of the ISELDA analog macro (ladder, buffer, trim DAC, comparator path).
//
// Every parameter comes from block runs of the transistors at one corner (bench `model`, iselda/model.py,
// which writes them into params.svh: `iselda_rnm `ISELDA_RNM_PARAMS u (...)`); a parameter left at its
// unset default (-1) stops the simulation at time 0.
//
// Equations
//   vlad = VREFL + dac * (VREFH - VREFL) / 256                         the R-2R ladder's level
//   T    = trim[4] ? -m : +m,  m = trim[3:0]                            trim code in steps (rtl/iselda_cal.sv)
//   Normal mode (cal = 0), the Miller buffer as a unity-gain follower:
//     goal      = vlad + offset_v - T * STEP                            the output it settles to
//     dvout/dt  = (goal - vout) * 2 pi GBW, limited to +SLEW_UP / -SLEW_DN   one pole at GBW, slew each way
//     (GBW is the loop's gain-bandwidth product gm1 / (2 pi Cc), measured a decade below its crossover:
//     doc/attempts/model_settle.md)
//   Calibration (cal = 1), the open-loop buffer as the comparator (feedback and Cc open, both inputs on the
//   code-128 ladder level, the trim DAC's half unit against the correction):
//     r         = offset_v - T * STEP + (trim[4] ? -STEP/2 : +STEP/2)   input-referred OUT - INP
//     vout      moves towards VDD (r > 0) or 0 (r <= 0) at SLEW_UP / SLEW_DN
//     cmp       = (vout > VDD / 2)                                      1 = OUT above INP (iselda_lsdn)
//   cmp is 0 while cal = 0: iselda_lsdn's inverter is gated off by CAL.
//
// Time: vout is updated in fixed steps only while it moves (DT_PS in the closed loop; DT_CAL_PS in
// calibration, where it is a ramp at the slew rate, exact at any step); once it is within QUIET of its
// goal (closed loop) or on its rail (calibration) it rests until dac, cal, trim or offset_v changes. A
// closed-loop step uses the exact solution of the one-pole equation over the step, then the slew limit,
// so the step size sets no accuracy of the pole. offset_v, the die's input-referred offset, starts at
// OFFSET and a bench may set it by hierarchical reference between calibrations. With iselda_cal, 1,000
// calibrations and a code step after each take about 30 s of Icarus 13 on one core.

`timescale 1ps / 1ps

module iselda_rnm #(
    parameter real VREFL = -1.0, VREFH = -1.0,      // ladder references (V)
    parameter real VDD = -1.0,                      // analog supply (V): the rails of the open loop
    parameter real SLEW_UP = -1.0, SLEW_DN = -1.0,  // V/s, from block runs
    parameter real GBW = -1.0,                      // Hz, from a block run (the loop's gain-bandwidth product)
    parameter real OFFSET = 0.0,                    // V, input-referred pre-trim offset, from a block run
    parameter real STEP = -1.0                      // V, trim step, from a block run
) (
    input  logic [7:0] dac,     // ladder code (from iselda_cal's dac)
    input  logic       cal,     // calibration mode: feedback open, both inputs on the code-128 level
    input  logic [4:0] trim,    // sign-magnitude trim code, trim[4] the sign (rtl/iselda_cal.sv)
    output real        vlad,    // ladder level VREFL + dac * (VREFH - VREFL) / 256
    output real        vout,    // buffer output
    output logic       cmp      // comparator decision back to the logic: 1 = OUT above INP
);

    localparam real PI    = 3.141592653589793;
    localparam int  DT_PS = 20;                     // update step while vout moves in the closed loop (ps)
    localparam int  DT_CAL_PS = 1000;               // update step in calibration, a pure ramp: exact at any step (ps)
    localparam real QUIET = 2e-6;                   // V: closer than this to its goal, vout rests

    real offset_v = OFFSET;                         // the die's input-referred offset (V); a bench may set it
    real v = 0.0;                                   // buffer output state (V)

    // A parameter at its unset default stops the run: the model never runs on typed-in figures.
    initial begin
        if (VREFL == -1.0)   $fatal(1, "iselda_rnm: parameter VREFL unset");
        if (VREFH == -1.0)   $fatal(1, "iselda_rnm: parameter VREFH unset");
        if (VDD == -1.0)     $fatal(1, "iselda_rnm: parameter VDD unset");
        if (SLEW_UP == -1.0) $fatal(1, "iselda_rnm: parameter SLEW_UP unset");
        if (SLEW_DN == -1.0) $fatal(1, "iselda_rnm: parameter SLEW_DN unset");
        if (GBW == -1.0)     $fatal(1, "iselda_rnm: parameter GBW unset");
        if (STEP == -1.0)    $fatal(1, "iselda_rnm: parameter STEP unset");
    end

    // Ladder level: VREFL plus dac LSBs of (VREFH - VREFL) / 256.
    function automatic real ladder(input logic [7:0] code);
        return VREFL + $itor(code) * (VREFH - VREFL) / 256.0;
    endfunction

    // Trim code in steps of OUT - INP that the trim DAC cancels: +m with the sign bit 0, -m with it 1.
    function automatic real trim_steps(input logic [4:0] t);
        return t[4] ? -$itor(t[3:0]) : $itor(t[3:0]);
    endfunction

    // Where vout is going: the follower's goal, or in calibration the rail that the residual's sign picks.
    function automatic real goal();
        real r;
        if (!cal) return ladder(dac) + offset_v - trim_steps(trim) * STEP;
        r = offset_v - trim_steps(trim) * STEP + (trim[4] ? -STEP / 2.0 : STEP / 2.0);
        return (r > 0.0) ? VDD : 0.0;
    endfunction

    // One step of dt seconds: the one-pole move (closed loop only), then the slew limit each way.
    function automatic real next(input real now, input real target, input real dt);
        real move;
        move = cal ? target - now : (target - now) * (1.0 - $exp(-dt * 2.0 * PI * GBW));
        if (move > SLEW_UP * dt)  move = SLEW_UP * dt;
        if (move < -SLEW_DN * dt) move = -SLEW_DN * dt;
        return now + move;
    endfunction

    // The update loop: fixed steps while vout moves, else wait for an input or the offset to change.
    always begin : move
        real target;
        if ($isunknown(dac) || $isunknown(cal) || $isunknown(trim)) begin   // each on its own (doc/failures.md 15)
            @(dac, cal, trim, offset_v);
        end else begin
            target = goal();
            if ((target - v < (cal ? 1e-12 : QUIET)) && (v - target < (cal ? 1e-12 : QUIET))) begin
                v = target;                         // rests on its goal (closed loop) or its rail
                @(dac, cal, trim, offset_v);
            end else if (cal) begin
                #(DT_CAL_PS);
                v = next(v, goal(), DT_CAL_PS * 1e-12);
            end else begin
                #(DT_PS);
                v = next(v, goal(), DT_PS * 1e-12);
            end
        end
    end

    assign vlad = ladder(dac);
    assign vout = v;
    assign cmp = cal & (v > VDD / 2.0);

endmodule
