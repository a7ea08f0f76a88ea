# Project row ci_time: three attempts at CI's time

The specification aims CI at 30 minutes; design review H5 asks `.ci/run` to fit a CI machine of 2 cores: at
most half the CPU seconds of the run before this round (5,600 of 11,267) and within 60 minutes under
`taskset -c 0,1` on this machine, with every locked row run as before (same corners, seeds and questions) and
every figure the same within a stated tolerance. The row is the project's own (signoff/pending, ci_time).

## Attempt 1: the largest time step of the longest transients (doc/failures.md 39)

bench/full.sp and rtlmatch's transient from a 10 to a 40 ns largest step, bench/settle.sp from 0.25 to 0.5 ns.
CI of a commit that did not land: 32.7 minutes on 8 cores before it; 27.5 minutes after (CI of 4fe6b01, an
earlier machine).

## Attempt 2: ngspice's KLU solver in dnl and full (doc/failures.md 40)

Figures the same, each deck 15-17 % faster; CI of 5c6a620 33.7 minutes on 8 cores (this machine kind is
about 1.36 times slower per run than the one of attempt 1). The round after it added work (failure 45): 43.2
minutes on 8 cores, and 96 minutes and 11,267 CPU seconds on 2 cores (design review H5).

## Attempt 3: profile, then cut each bench (doc/failures.md 46, doc/runs/ci_cost.md)

Every bench's cost was profiled (time points, rejected steps, Newton iterations) and cut where its run spent
time without a question: holds at rest in settle, full and the model's runs; the decision window (8 -> 6
clocks, a design change with the review's margin kept); the default largest step (the print step) of
decide, shifter and idd; cold operating points in trimstep and the trim search; the DNL sweep's order and bit
drive, and gmin stepping taken at once. Each change side by side, every figure within its tolerance.

Result: CI on a clean clone of 32e2a12 under `taskset -c 0,1`, 2026-12-26: 97 minutes (5,823 s) and 11,364 CPU
seconds, core and iselda SIGNOFF PASS, every figure as before within its tolerance (the n-wells' junctions of
design review H3 aside, which move settling by design). Before: 96 minutes and 11,267 CPU seconds. The speed mark
`make typ` took 2 min 17 s for a run 29 % shorter than the one that took 1 min 37 s in the review's run, so this
machine ran each job about 1.4 to 1.8 times slower; the cut per run is in doc/runs/ci_cost.md. Best figures:
these. The DNL sweep took 4,868 core-seconds of them, the whole-circuit transient 2,632, the trim search 1,455.

## Analysis: what is left

The DNL sweep is the floor. A code step of the whole macro costs about 20 Newton iterations whatever the
number of bits that change: the kit's PSP model (OSDI) has no voltage limiting, so each gate that switches costs
Newton about 10 iterations, a level shifter's latch about 15, with the switch and the ladder 21
(doc/runs/ci_cost.md); tolerances, gmin, rshunt and iteration limits do not move it, and 3,131 equations of
about 500 PSP devices take about 4 ms an iteration, nearly all of it device evaluation. 155 sweeps (five
corners, nominal and seeds 1-30, the locked row's runs) of 255 steps make about 800,000 iterations before any
fallback to gmin stepping. What would cut it further changes the question or the kit: fewer codes or seeds
(locked), a transient in place of the DC sweep (design review F7 keeps it a DC sweep), or a device model with
limiting. The whole-circuit transient is the second: 96 time points in every period of the 2 MHz clock, set by
the clock's kit buffer and by the steps that grow back after each edge's breakpoints; a slower source edge
(2 ns) gave more points, not fewer (tt: 8,044 against 7,726), and the bench's clock through its kit buffer is
a rule of the specification's benches. The row stays in signoff/pending with these figures.

## After every leaf was drawn

The drawn leaves and the glitch's hold-node drivers (issue: every leaf drawn; doc/failures.md 58-60) raised the
cost again: CI of b29ac24 on 8 cores 36.7 minutes and 14,815 CPU seconds; side by side on two cores the dnl,
trim and settle runs take 1.49, 1.7 and 1.4 times as long as on 741e6cf, so a two-core CI would take about
130-145 minutes (doc/runs/ci_cost.md). A latch a bit (tripled the DC sweep's time) and C-elements (4.4 times)
were measured and not kept; the hold nodes on the shifter's own latch nodes were the cheapest form found that
meets the glitch rows. The row stays open with these figures.
