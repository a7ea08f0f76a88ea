// iselda_rnm: real-number model of the ISELDA analog macro (ladder, buffer, trim DAC, comparator path).
//
// Every parameter comes from block runs of the transistors at one corner (bench `model`, iselda/model.py,
// which writes them into params.svh: `iselda_rnm `ISELDA_RNM_PARAMS u (...)` and says in params.txt what
// each was measured from); a parameter left at its unset default stops the simulation at time 0.
//
// Equations
//   L    = VREFL + dac * (VREFH - VREFL) / 256                           the R-2R ladder's level
//   vl   = L, TD_UP (L rising) or TD_DN (L falling) after dac changes     the ladder level at the buffer
//   T    = trim[4] ? -m : +m,  m = trim[3:0]                              trim code in steps (rtl/iselda_cal.sv)
//   Normal mode (cal = 0), the two-stage Miller buffer as a unity-gain follower:
//     e     = vl + KICK * max(s, 0) + offset_v - T * STEP - vout          the pair's input; while OUT rises the
//                                                                          tail's charge lifts the ladder level
//     du/dt = (2 pi GBW e - u) * 2 pi P2       P2 = P2_UP (u > 0) or P2_DN   the first stage's current (in V/s
//                                                                          of the integrator) reaches it late:
//                                                                          the loop's second pole
//     s     = u limited to -SLEW_DN .. +SLEW_UP                            the first stage's current, limited
//                                                                          each way, into the Miller integrator
//     dx/dt = s                                                            the integrator (Cc), referred to OUT
//     vout  = x + LEAD * s                     LEAD = LEAD_UP (s > 0) or LEAD_DN   the output leads the
//                                                                          integrator by that current through
//                                                                          Rz less 1/gm2 (the loop's zero)
//   Calibration (cal = 1), the open-loop buffer as the comparator (feedback and Cc open, both inputs on the
//   code-128 ladder level, the trim DAC's half unit against the correction):
//     r         = offset_v + (TRIP - OFFSET) - T * STEP + (trim[4] ? -STEP/2 : +STEP/2)   input-referred
//               (TRIP: the circuit's comparator-mode offset at trim 0 less the half unit; a die's comparator
//               keeps that distance from its follower offset offset_v)
//     vout      moves towards VDD (r > 0) or 0 (r <= 0) at VDD / (2 DECIDE): from the opposite rail it
//               crosses VDD/2 DECIDE after the change, the time the transistors' comparator takes to decide
//     cmp       = (vout > VDD / 2)                                         1 = OUT above INP (iselda_lsdn)
//   cmp is 0 while cal = 0: iselda_lsdn's inverter is gated off by CAL. A change of mode starts the other
//   mode from the present vout (x = vout, u = s = 0).
//
// Time: the state is updated in fixed steps only while it moves (DT_PS in the closed loop, where u takes the
// exact solution of its equation over the step and x the step's current; DT_CAL_PS in calibration, where
// vout is a ramp, exact at any step); once vout is within QUIET of its goal with the current at rest
// (closed loop) or on its rail (calibration) it rests until the ladder level, cal, trim or offset_v changes.
// offset_v, the die's input-referred follower offset, starts at OFFSET and a bench may set it by
// hierarchical reference between calibrations.

`timescale 1ps / 1ps

module iselda_rnm #(
    parameter real VREFL = -1.0, VREFH = -1.0,      // ladder references (V)
    parameter real VDD = -1.0,                      // analog supply (V): the rails of the open loop
    parameter real TD_UP = -1.0, TD_DN = -1.0,      // s, code change to the ladder level, each way
    parameter real SLEW_UP = -1.0, SLEW_DN = -1.0,  // V/s, the integrator's current-limited slope each way
    parameter real GBW = -1.0,                      // Hz, the loop's gain-bandwidth product
    parameter real P2_UP = -1.0, P2_DN = -1.0,      // Hz, the loop's second pole (the first stage's lag)
    parameter real LEAD_UP = -1.0, LEAD_DN = -1.0,  // s, the output's lead over the integrator, each way
    parameter real KICK = -1.0,                     // s, the ladder level's lift per V/s of rising current
    parameter real OFFSET = 1.0e3,                  // V, input-referred follower offset at trim 0
    parameter real STEP = -1.0,                     // V, trim step
    parameter real TRIP = 1.0e3,                    // V, comparator-mode offset at trim 0 less the half unit
    parameter real DECIDE = -1.0                    // s, the comparator's decision time from the opposite rail
) (
    input  logic [7:0] dac,     // ladder code (from iselda_cal's dac)
    input  logic       cal,     // calibration mode: feedback open, both inputs on the code-128 level
    input  logic [4:0] trim,    // sign-magnitude trim code, trim[4] the sign (rtl/iselda_cal.sv)
    output real        vlad,    // ladder level at the buffer's input (after its delay)
    output real        vout,    // buffer output
    output logic       cmp      // comparator decision back to the logic: 1 = OUT above INP
);

    localparam real PI    = 3.141592653589793;
    localparam int  DT_PS = 10;                     // update step while the closed loop moves (ps)
    localparam int  DT_CAL_PS = 1000;               // update step in calibration, a pure ramp: exact at any step (ps)
    localparam real QUIET = 2e-6;                   // V: closer than this to its goal, with the current at rest, vout rests

    real offset_v = OFFSET;                         // the die's input-referred follower offset (V); a bench may set it
    real vl = 0.0;                                  // the ladder level at the buffer's input (V)
    real vl_due = 0.0;                              // the last level scheduled for vl (V)
    real x = 0.0;                                   // the Miller integrator, referred to OUT (V)
    real u = 0.0;                                   // the first stage's current before its limit (V/s)
    real s = 0.0;                                   // the first stage's current after its limit (V/s)
    real v = 0.0;                                   // buffer output (V)
    logic was_cal = 1'b0;

    // A parameter at its unset default stops the run: the model never runs on typed-in figures.
    initial begin
        if (VREFL == -1.0)   $fatal(1, "iselda_rnm: parameter VREFL unset");
        if (VREFH == -1.0)   $fatal(1, "iselda_rnm: parameter VREFH unset");
        if (VDD == -1.0)     $fatal(1, "iselda_rnm: parameter VDD unset");
        if (TD_UP < 0.0)     $fatal(1, "iselda_rnm: parameter TD_UP unset");
        if (TD_DN < 0.0)     $fatal(1, "iselda_rnm: parameter TD_DN unset");
        if (SLEW_UP <= 0.0)  $fatal(1, "iselda_rnm: parameter SLEW_UP unset");
        if (SLEW_DN <= 0.0)  $fatal(1, "iselda_rnm: parameter SLEW_DN unset");
        if (GBW <= 0.0)      $fatal(1, "iselda_rnm: parameter GBW unset");
        if (P2_UP <= 0.0)    $fatal(1, "iselda_rnm: parameter P2_UP unset");
        if (P2_DN <= 0.0)    $fatal(1, "iselda_rnm: parameter P2_DN unset");
        if (LEAD_UP == -1.0) $fatal(1, "iselda_rnm: parameter LEAD_UP unset");
        if (LEAD_DN == -1.0) $fatal(1, "iselda_rnm: parameter LEAD_DN unset");
        if (KICK == -1.0)    $fatal(1, "iselda_rnm: parameter KICK unset");
        if (OFFSET == 1.0e3) $fatal(1, "iselda_rnm: parameter OFFSET unset");
        if (STEP <= 0.0)     $fatal(1, "iselda_rnm: parameter STEP unset");
        if (TRIP == 1.0e3)   $fatal(1, "iselda_rnm: parameter TRIP unset");
        if (DECIDE <= 0.0)   $fatal(1, "iselda_rnm: parameter DECIDE unset");
    end

    // Ladder level: VREFL plus dac LSBs of (VREFH - VREFL) / 256.
    function automatic real ladder(input logic [7:0] code);
        return VREFL + $itor(code) * (VREFH - VREFL) / 256.0;
    endfunction

    // The ladder level reaches the buffer TD_UP or TD_DN after the code: a transport delay, every change kept.
    initial begin
        vl = VREFL;
        vl_due = VREFL;
        #0 if (!$isunknown(dac)) begin              // the code at time 0 is there from the start
            vl = ladder(dac);
            vl_due = vl;
        end
    end
    always @(dac) begin : ladder_path
        real level;
        if (!$isunknown(dac)) begin
            level = ladder(dac);
            if (level > vl_due) vl <= #(TD_UP * 1e12) level;
            else if (level < vl_due) vl <= #(TD_DN * 1e12) level;
            vl_due = level;
        end
    end

    // Trim code in steps of OUT - INP that the trim DAC cancels: +m with the sign bit 0, -m with it 1.
    function automatic real trim_steps(input logic [4:0] t);
        return t[4] ? -$itor(t[3:0]) : $itor(t[3:0]);
    endfunction

    // The follower's goal: the ladder level plus the die's offset less the trim's correction.
    function automatic real goal();
        return vl + offset_v - trim_steps(trim) * STEP;
    endfunction

    // In calibration: the rail that the comparator's input-referred residual picks.
    function automatic real rail();
        real r;
        r = offset_v + (TRIP - OFFSET) - trim_steps(trim) * STEP + (trim[4] ? -STEP / 2.0 : STEP / 2.0);
        return (r > 0.0) ? VDD : 0.0;
    endfunction

    // One closed-loop step of dt seconds: the lagged current, its limit, the integrator and the output's lead.
    task automatic loop_step(input real dt);
        real e, w2, target;
        e = goal() + KICK * (s > 0.0 ? s : 0.0) - v;
        target = 2.0 * PI * GBW * e;
        w2 = 2.0 * PI * (u > 0.0 ? P2_UP : P2_DN);
        u = target + (u - target) * $exp(-dt * w2);
        s = u;
        if (s > SLEW_UP) s = SLEW_UP;
        if (s < -SLEW_DN) s = -SLEW_DN;
        x = x + s * dt;
        v = x + (s > 0.0 ? LEAD_UP : LEAD_DN) * s;
    endtask

    // One calibration step of dt seconds: a ramp towards the rail at VDD / (2 DECIDE).
    task automatic cal_step(input real dt);
        real move, target;
        target = rail();
        move = VDD / (2.0 * DECIDE) * dt;
        if (target > v) v = (v + move > target) ? target : v + move;
        else v = (v - move < target) ? target : v - move;
    endtask

    // The update loop: fixed steps while vout moves, else wait for an input or the offset to change.
    always begin : move
        if ($isunknown(dac) || $isunknown(cal) || $isunknown(trim)) begin   // each on its own (doc/failures.md 15)
            @(vl, cal, trim, offset_v);
        end else begin
            if (cal != was_cal) begin               // a change of mode starts the other mode from vout
                x = v;
                u = 0.0;
                s = 0.0;
                was_cal = cal;
            end
            if (cal) begin
                if (v == rail()) @(vl, cal, trim, offset_v);
                else begin
                    #(DT_CAL_PS);
                    cal_step(DT_CAL_PS * 1e-12);
                end
            end else if ((goal() - v < QUIET) && (v - goal() < QUIET)
                         && (u < 2.0 * PI * GBW * QUIET) && (-u < 2.0 * PI * GBW * QUIET)) begin
                @(vl, cal, trim, offset_v);         // rests near its goal with the current at rest
            end else begin
                #(DT_PS);
                loop_step(DT_PS * 1e-12);
            end
        end
    end

    assign vlad = vl;
    assign vout = v;
    assign cmp = cal & (v > VDD / 2.0);

endmodule
