# Logic flow

The logic (top `zaptile_ctrl`, every file of `rtl/` except the d_cosim wrapper) is taken through
OpenROAD-flow-scripts as installed in `$FLOW_HOME`, platform asap7, by `flow/run.sh` with the
design configuration `flow/config.mk`, the constraints `flow/zaptile.sdc` and the post-tree
repair `flow/post_cts.tcl`. Nothing of the flow is copied into the repository, and every run
works in a folder of its own. Yosys reads the SystemVerilog through slang and maps to the slow
Liberty corner (CORNER = WC). Every repair looks at the slow and the fast corner at once
(CORNERS = slow fast, with the platform's WC and BC NLDM lists). The cells are the super-low
threshold ones (ASAP7_USE_VT = SLVT), because with regular-threshold cells the calibration's
datapath misses 4 ns at the slow corner. The core is
placed at 50% utilisation and a density of 0.65, signals route on M2 to M6, and no fill is
inserted, because nothing judged needs it.

## Constraints

Times are in ps and capacitances in fF. Both clocks are propagated once the tree is built
(`::clock_tree_built`), and every check runs with a 5% derate (early 0.95, late 1.05) at both
corners.

| object | constraint | reason |
|---|---|---|
| ref_clk | clock, 4000 ps | 250 MHz reference |
| fb | clock, 1000 ps, no relation to ref_clk | the ring's reach of 12 GHz at K = 12, the fastest fb |
| async_in | virtual clock, 4000 ps | anchors the input delays of rst_n, sclk, sdata and sle, every path from which is bounded below |
| lo_n, hi | input delay 50 (min) to 1000 (max) against ref_clk | window comparators clocked on ref_clk's rising edge |
| every output | output delay 0 (min) to 1000 (max) against ref_clk, 2 fF load | the analog controls go to the window, preset and pump, clocked on ref_clk, and p, s and ld to the divider, which takes p and s only after ld; lock, fail, busy, refused and test_out are status pins |
| inputs | driven by BUFx2 | |
| rst_n, sclk, sdata, sle | set_max_delay -ignore_clock_latency 1000 to their first flops, hold not checked | asynchronous; each passes two ref_clk flops, and a quarter of ref_clk keeps sdata's 8 ns of stability around sclk's rising edge intact at the synchronisers' outputs |
| fb to ref_clk | set_max_delay -ignore_clock_latency 1000, hold not checked | the Gray count read through two ref_clk flops; every bit within one fb period of its launch, so the bits read at one edge differ by at most one count |
| fb to test_out | false path | test_out shows fb itself when test_sel is 2, and no register takes it there |

Two crossings are bounded rather than cut. OpenSTA has no `set_bus_skew`, so the max delay of one
fb period on each Gray bit stands for the bus skew (the spread of the bits can be no more than
their largest delay), and the bench prints the spread of the bits' data-path delays as well.
The ref domain's reset passes a two-flop synchroniser, whose output reaches every ref_clk flop
through paths with recovery and removal checks, timed like any other. rst_n also clears the fb
counter directly. That release is not synchronised to fb, because it comes while pd_n (cleared by
the same reset and raised two ref_clk cycles after the release at the earliest) holds the ring
off, and because even beside an fb edge it can only leave bit 0 of the zero count either way, 64
ref_clk cycles before any count is used. The bound of one fb period on rst_n takes the release to
every fb flop within one fb period.

## Timing repair

The stock repair after clock tree synthesis times ideal clocks, so it is skipped
(SKIP_CTS_REPAIR_TIMING = 1) and `flow/post_cts.tcl` reads the constraints again with the tree
built, repairs setup and hold against both corners (HOLD_SLACK_MARGIN = 20 ps) and legalises the
placement, with the last-gasp pass. The floorplan's repair on wire-load estimates is skipped
(REMOVE_ABC_BUFFERS = 1), as is the flow's metrics reporting (SKIP_REPORT_METRICS = 1), because
placement and the later repairs size the design on real parasitics.

## Routing

The global route's stage searches every pin's access points before it routes and keeps them in
the database. The detailed route runs with the flow's own arguments and `-no_pin_access`
(DETAILED_ROUTE_ARGS), so that it uses those points instead of searching again: from the same
global route of the logic of c400f8a, both ways gave the same violations at each iteration and
the same routed design to the via, for 1,863 CPU s against 2,059 (`doc/attempts/ci_cpu.md`).

## Flow bench

`benches/flow.py` (bench `flow`, `make flow`) runs the flow up to the routed design in
`$SIGNOFF_DIR/flow/orfs`, then opens the routed design in three OpenROAD sessions.
`flow/layout.tcl` extracts the parasitics with OpenRCX and the platform's rules at the typical
corner, checks antennas, counts cells and reports power. `flow/timing.tcl` then reads those
parasitics at the slow and at the fast corner, one session each. A report that is missing or
cannot be read fails the bench.

| figure | meaning |
|---|---|
| violations | routing DRC left by detailed route, antenna net and pin violations, max slew and max capacitance violations at both corners (ASAP7's Liberty sets no fanout limit) |
| setup_slack_ns | worst over both corners of setup, recovery and max delay slack, and of one fb period less the Gray bits' spread |
| hold_slack_ns | worst over both corners of hold and removal slack |
| gray_skew_ns | largest spread of the Gray bits' data-path delays into their first ref_clk flops |
| cells, flip_flops, area_um2 | standard cells without tap cells, their flip-flops, and their area |
| power_uw | total power at the typical corner in lock: ref_clk and fb at 250 MHz, every data input toggling once in ten ref_clk cycles, rst_n high, activity propagated by OpenSTA |
| flow_cpu_s, cpu_s | CPU seconds of the flow's processes, and of the whole bench |

## Results

The logic of commit 16c2657 (serial port, circulating calibration table without reset and
shift-add multiplier) through the flow, in the CI run on that commit (flow bench, extracted layout
at the typical corner, timed at each corner with its own Liberty):

| figure | slow (SS 0.63 V 100 C) | fast (FF 0.77 V 0 C) |
|---|---|---|
| worst setup slack (at the slow corner the fb counter's binary path) | 492.8 ps | 708.2 ps |
| max delay slack (Gray bits and asynchronous inputs) | 903.6 ps | 947.4 ps |
| hold slack (at the slow corner a link of the circulating table) | 32.4 ps | 16.6 ps |
| recovery, removal slack | 1780.9 ps, 55.2 ps | 1869.2 ps, 30.7 ps |
| Gray bits' data-path delays | 58.0 to 77.4 ps | 32.2 to 43.0 ps |

| figure | value |
|---|---|
| violations (DRC, antenna, max slew, max capacitance) | 0 |
| cells (flip-flops) | 11,933 (1,850) after repair, 10,241 after synthesis |
| cell area | 1559 um2 |
| power at the typical corner in lock | 2480 uW (internal 1580, switching 751, leakage 154; clock tree 693) |
| CPU of the flow, of the bench | 2,235 s, 2,268 s (two threads beside the other benches) |

The power estimate was 1490 uW with the table's bits in set-and-reset flip-flops (combinational
power 0.33 mW against 1.21 now). Both figures rest on OpenSTA's propagated activity, which does not
follow the logic in lock: read back from the two routed designs at the typical corner, without
parasitics (1.40 and 2.25 mW there), it gives the table's flip-flops and the tap counter `phase`,
which toggles every cycle, no activity in either design, and the calibration's state and datapath
registers far more in the new one (`cal.state[0]` 1.9e6 toggles a second against 42,
`cal.read_value[3]` 5.8e5 against 0). The logic's power in lock from its simulated activity was
not estimated.

The super-low-threshold cells stay: with regular-threshold cells the shift-add multiplier's
operand register (`cal.multiplicand`) misses setup by 452 ps at the slow corner after the global
route's repair. Detailed route takes most of the CPU time. The logic is about two and a half times
the 4,000 cells that the flow's budget of about 420 CPU s assumed, and its 810 flip-flops with an
asynchronous reset map to the kit's set-and-reset flip-flop, each with a tie cell on its set; the
band table's 1,040 have no reset (`logic_cells` and `flow_cpu` in `signoff/pending`).
