# The calibration logic through the stock flow

`make flow` takes `rtl/iselda_cal.sv` through the kit's stock OpenROAD-flow-scripts flow ($FLOW_HOME,
platform ihp-sg13g2) from synthesis (yosys with read_slang) to the routed, filled and extracted block
(6_final.odb, .gds, .spef), on two cores, in a clean work folder `build/flow` each time (nothing of the run is
committed). The flow bench (`signoff sim signoff/iselda.toml flow`, command `python3 -m iselda.flowcheck`)
runs `make flow` itself, then times the routed block with `flow/sta.tcl` and reads the reports.

| file | what |
|---|---|
| flow/config.mk | the design's configuration for the stock flow (DESIGN_CONFIG) |
| flow/iselda_cal.sdc | the constraints: clock, port budgets, exceptions, the 5 % derate |
| flow/tracks.tcl, fastroute.tcl, post_cts.tcl, fill.tcl, pins.tcl | the flow's hooks (MAKE_TRACKS, FASTROUTE_TCL, POST_CTS_TCL, PRE_DETAIL_ROUTE_TCL, IO_CONSTRAINTS) |
| flow/sta.tcl | the bench's timing and antenna check on the routed block (OpenSTA in openroad) |
| iselda/flowcheck.py | the bench: runs the flow and the timing script, reads the reports, prints the figures |
| flow/plot.py | `make flow-plot`: doc/plots/flow_layout.png from the last run's 6_final.gds |

## Settings and why

- **Liberty corners.** CORNERS = slow fast, with the kit's own sg13g2_stdcell Liberty
  ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib): slow 1.08 V 125 C and fast 1.32 V -40 C, the logic
  supply's ends. The stock flow repairs a single corner unless both are given. Synthesis maps on the slow
  view. The cells' LEF and GDS are the flow platform's copies. The kit's Liberty (revision 0.1.4) is
  newer than the platform's (0.1.3), and the two differ only in footprint names and sdf_cond syntax.
- **Clock tree.** CTS_CLUSTER_SIZE = 8 (the Liberty's fanout limit of 8 binds the tree's leaves too),
  CTS_BUF_DISTANCE = 100 um. The tree has 5 buffers for 16 registers.
- **Repair after the tree.** SKIP_CTS_REPAIR_TIMING = 1. The hook `flow/post_cts.tcl` sets
  `::clock_tree_built 1`, reads the SDC again (ISELDA_SDC, since the flow unsets SDC_FILE by then) so that the
  clock is propagated and the port budgets count from the tree's mean arrival, then runs repair_timing_helper
  and detailed_placement. HOLD_SLACK_MARGIN = 0.1 ns: hold is repaired 0.1 ns past zero, so that it stays
  positive with the extracted wires. In the run below this inserted 2 hold buffers (cmp_sync[1] and an
  output).
- **Tracks.** Metal1..Metal5 at 0.48 um in x (the site's width) and 0.42 um in y (a row is 9 tracks), where
  the platform's own pitches miss the cells' grid. Global routing holds back 30 % of each layer
  (FASTROUTE_TCL's layer adjustment of 0.3) and routes signals on Metal2..Metal5.
- **Fill.** FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2, with no decap cells. They are placed before detailed
  routing (PRE_DETAIL_ROUTE_TCL), so the router routes around them and its DRC report covers the final block.
  The stock fill step after routing then finds no gap.
- **Floorplan.** CORE_UTILIZATION 30 %, PLACE_DENSITY 0.60, with the platform's power ring and its 17.5 um
  core margin. Pins go east towards the analog macro (dac, trim, cal, done, cmp) and west towards the
  microcontroller (clk, rst_n, code).

## Constraints (flow/iselda_cal.sdc)

- The clock `clk` has a 500 ns period (the bench's 2 MHz), 0.2 ns of setup uncertainty and 0.05 ns of hold
  uncertainty. It is propagated once the tree is built.
- The derate is 1.05 on late paths and 0.95 on early paths, on cells and wires. The flow repairs with it,
  and the bench sets it again.
- Inputs are driven by sg13g2_buf_4. Each output carries 10 fF: one level shifter's input and its wire.
- **Outputs** (dac, cal, trim, done): -max 8 ns, from the tree's mean arrival (the signoff tool's
  `at_mean_arrival`). This is the level shifter and MSB switch driver delay budget (design review R6). A
  trial code is thus at the analog macro before the next clock edge. -min 0: the analog side has no clock
  and no hold requirement, but the ports keep a hold check.
- **cmp**: asynchronous, a false path. It reaches only the two-flop synchroniser's first register, whose
  metastability the second absorbs, and its arrival time bears on no clocked path.
- **rst_n**: asserted asynchronously and released through the two-flop reset synchroniser, so it is a false
  path. It reaches only the clear pins of rst_sync and cmp_sync. The internal reset run_n is timed (recovery
  and removal).
- **code -> dac**: a combinational path by design, since the code path works with the clock stopped.
  `set_max_delay 20` covers code to the shifter's output, out of the 100 ns settling budget. The 8 ns
  output delay counts in it, which leaves 12 ns for the mux and its wires. There is no hold requirement into
  the unclocked analog input.
- No input has an input delay: each one is asynchronous or combinational. check_setup on the routed block
  (run by hand) reports exactly what these choices give: 10 inputs without an input delay (cmp, code[7:0],
  rst_n) and one unconstrained endpoint, cmp_sync[0]'s D (the false path from cmp).

## The bench's figures

`flow/sta.tcl` reads 6_final.odb with its OpenRCX parasitics (6_final.spef, one extraction corner, read at
both Liberty corners; a driver without parasitics is an error), the committed SDC with the tree built, and the
5 % derate. It takes every timed endpoint at each corner: setup, recovery and path delays for the late
figure; hold and removal for the early one. It also counts check_antennas' violating nets and the pins
that break a slew, capacitance or fanout limit.
`iselda/flowcheck.py` prints:

- violations: the detailed router's final DRC count plus the antenna nets.
  - The router's report (5_route_drc.rpt) is empty when clean, so its count must equal the one in the route
    step's metrics (5_2_route.json).
  - A missing, garbled or disagreeing report is an error, never 0.
- setup_slack_ns and hold_slack_ns: the worst over both corners.
- each corner's slacks, the electrical violations, the cell count, the area and the utilisation.

Any failure exits 1 with no figure. pytest: tests/test_flow.py, with its inputs in tests/cases/flow_*. The
tests cover known reports and garbled, cut or missing ones. They also run flow/sta.tcl on a three-cell block
that the test routes and extracts (flow_tiny*): its slacks must equal those of the same paths timed without
derate, with the late path scaled by 1.05 and the early one by 0.95, and the script must fail without
parasitics.

## Figures

Run: `signoff sim signoff/iselda.toml flow --out build/signoff/flow` in the worktree of commit 8654fc2 (no
source changed from the commit), on 2026-12-25; the bench ran `make flow` itself, on two cores. The bench in the CI run of 5c6a620 (clean clone, empty HOME) gave the same
figures to the last digit.

| figure | value |
|---|---|
| violations (routing DRC + antenna nets) | 0 (0 + 0) |
| setup_slack_ns (worst of slow, fast) | 11.322 ns (slow; code -> dac[4], the 20 ns combinational budget) |
| hold_slack_ns (worst of slow, fast) | 0.118 ns (fast; output trim[1] against -min 0) |
| setup slack, slow / fast | 11.322 / 11.605 ns |
| hold slack, slow / fast | 0.354 / 0.118 ns |
| electrical violations (slew, capacitance, fanout) | 0 |
| timed endpoints a corner and check | 41 |
| standard cells (without fill) | 99: 16 flip-flops, 44 multi-input gates, 3 inverters, 5 clock buffers, 31 buffers (25 port buffers, 2 hold, the rest from repair) |
| cell area | 1,557 um2 (synthesis: 66 cells, 1,332 um2, 59 % of it flip-flops) |
| core / die | 4,257 um2 / 101.6 x 101.6 um (10,328 um2, the ring's margin included) |
| utilisation | 36.6 % |
| fill cells | 763 (sg13g2_fill_1/2, 2,700 um2) |

All three locked rows are met: flow_violations 0 (at most 0), flow_setup 11.32 ns (at least 0) and
flow_hold 0.118 ns (at least 0). The setup figure is set by the combinational code path's budget. Every
clocked path has more than 490 ns of slack at 500 ns.

![routed iselda_cal](plots/flow_layout.png)

doc/plots/flow_layout.png comes from `make flow-plot` (KLayout, the platform's layer colours), on the
worktree's `make flow` run of commit 8654fc2, which gave the figures above.

Not done: the kit's full DRC and LVS of the routed block. The violations figure counts the router's DRC
engine and the antenna checker. The stock flow's KLayout check (`make drc` of $FLOW_HOME with this
configuration, deck sg13g2_minimal.lydrc, on the worktree's run of commit 8654fc2) finds 15 errors, and
every one is a density or fill rule of the whole layer: AFil.g/g1, AFil.g2/g3, GFil.g, M1..M5 .j/k, M1Fil..M5Fil
.h/k and TM1/TM2 .c/d. These rules are met by filling at the level that holds the block. A trial with the
stock metal fill (USE_FILL = 1 with `make drc`, 8654fc2, in a scratch work folder outside the bench, since
deleted; 82 s) left 13, all but the top metals'. The
flow's LVS was not run.
