# Logic within about 4,000 cells

Design review X1 asks for the whole logic (`zaptile_ctrl`) in about 4,000 cells or fewer in the
flow's synthesis for ASAP7, with the logic bench's cases still passing. Cells are counted by the
flow's synthesis stage alone (yosys through read_slang and abc on the kit's slow Liberty corner,
ref_clk at 4 ns and fb at 1 ns, asynchronous to each other), flat for the total and with
`SYNTH_HIERARCHICAL = 1` and `SYNTH_MINIMUM_KEEP_SIZE = 0` to see where the cells go. The aim is
not met: the best figure is 10,205 cells on commit a6b13d3.

| commit | cells | flip-flops | area (um2) | note |
|---|---|---|---|---|
| 97715f9 | 15,670 | 1,676 | 1,980 | table in enabled flip-flops, four multipliers |
| 600ee87 | 11,098 | 1,765 | 1,565 | attempt 1 |
| 377447c | 11,189 | 1,820 | 1,593 | attempt 1 with the serial port merged |
| a6b13d3 | 10,205 | 1,850 | 1,502 | attempt 3 |

## Attempt 1: the circulating table (commit 600ee87)

Every band's five taps circulate past one write point and one registered read port, an entry
holds log2 of its long count above 8 octaves in 13 bits, and the trim works on a copy of one entry
read a tap at a time. One multiplier serves the window ends and the slope squared, and the code
search runs on adders. Result: 11,098 cells, 1,765 flip-flops and 1,565 um2 against 15,670 cells,
with the trim test's codes unchanged and the logic bench passing (`doc/failures.md`, Calibration
table size).

## Attempt 2: a serial datapath (dropped)

One adder served the products, a division and a square root, so that a trim took 60 reference
cycles instead of 10. Result: 9,403 cells. The logic bench's drift_down case stepped the band
310 ns late, colder, and the loop stayed below the window until the lock wait gave up, and the
sequencer testbench's stale-entry case found `busy` low. The change was not kept and its cause was
not analysed further.

## Attempt 3: a shift-add multiplier and the band step ahead of the code (commit a6b13d3)

Changes:

- The trim's multiplier is a shift-add unit on the existing sum adder. A product takes a cycle to
  load and a cycle for each bit of the second factor up to its sign bits. The window ends' factors
  21, 14 and -3 take 5, 4 and 3 cycles, so both ends of an entry take 30 cycles against 6.
- The code search's room, the slope term and the sum adder are 30 bits wide instead of 37. The
  room and the slope term stay within 2^28 and the limit is below 2^27, so an operand of 2^28 or
  more can only fail its bit and is clamped below 2^28.
- In lock the sequencer steps the band at the window end and loads the code and window segment
  when the shifted entry's trim is done. The lock detector restarts at the step.
- The sequencer waits up to 48 cycles for an entry's read in a hop (20 before).

The trim test gives the former codes, bands, segments and taps on all 521 lines. Only its in_band
check moved, from 20 to 48 cycles after the band is presented, because the read of an entry with
its ends now takes about 40 cycles. On the trim test's cases a trim of an entry already read takes
23 to 43 cycles (15 before), a drift step 77 to 123 (36 to 55) and a band choice up to 378 (138).

Result: 10,205 cells, 1,850 flip-flops, 1,502 um2 (flat). The logic bench passes its 23 cases with
0 failures (run `build/runs/cells-logic`, tt, on commit c937e47, whose logic is that of a6b13d3). In its drift_down run the band steps
from 9 to 8 at 63.18 us and the new code follows at 63.54 us, and the step to band 7 comes at
64.61 us. Synthesis took 20 CPU s.

The model bench at tt on commit a6b13d3 (run `build/runs/cells-model-tt`, schematic fits, 502
CPU s) meets its rows with relock 297 ns (290 before), phase margin 60.99 to 61.72 deg, cold
start 0 of 13, drift 0 of 2 and a jitter estimate of 4.262 ps. The walk's hop to a new band
(K 15 to 14) takes 1.66 us against 0.90, because every entry read for the band choice now takes
37 cycles. Its bandwidth spans 7.09 to 8.74 MHz against 8.53 to 8.73. The low end is the walk's
state at K = 17 in band 0, whose target lies on tap 3. The entry, counted at other moments than
before, put it in segment 3 (code 87), and the window comparator moved the segment back to 2
while the loop was still settling, so the code of segment 2's middle (70) was loaded at lock.
In the former run the same entry put the target in segment 2 and code 87 stayed. The neighbouring
codes moved by one and two (73 to 74 at K = 16, 111 to 109 at K = 18), which shows that the band 0
entry itself differs slightly between the runs. This was not analysed further.
The logic bench took 188 CPU s (158 before), because its runs simulate longer.

Steps on the way, each measured with the flow's synthesis:

| variant | zaptile_cal | total | outcome |
|---|---|---|---|
| attempt 1 merged (377447c) | 8,664 | 11,189 (flat) | reference |
| log2 with a ROM of steps instead of the second table read | 8,664, log2 647 against 626 | | dropped |
| room in 30 bits | 8,388 | 11,067 (flat) | kept |
| and the shift-add multiplier | 7,701 | 10,238 (flat) | drift_down lost lock at 64.10 us |
| and the band step ahead of the code | 7,620 | 10,205 (flat) | 23 of 23 cases |

With the multiplier shift-add but the band still stepped with the code (run
`build/runs/cells-logic-v2`), the first step down came 0.18 us later than before and the second
(band 8 to 7 at -30 C) did not come before lock fell at 64.10 us. The case ramps 165 C in 20 us,
about 4 C in the 0.5 us that a drift step then took, and the loop sat at the window's end for all
of that time because the step waited for the trim. With the band stepped first, the code and
segment follow within about 0.4 us while the loop settles into the new band, and the drift cases
pass.

## Where the cells go

Hierarchical synthesis of commit a6b13d3 (10,280 cells in all):

| module | cells | flip-flops |
|---|---|---|
| zaptile_cal | 7,620 | 1,509 |
| zaptile_seq | 1,254 | 157 |
| zaptile_log2 | 626 | 0 |
| zaptile_lock | 300 | 60 |
| zaptile_fbcount | 196 | 64 |
| zaptile_regs | 144 | 29 |
| zaptile_serial | 111 | 29 |
| zaptile_ctrl | 29 | 2 |

Parts of `zaptile_cal` were measured by synthesising copies with one part cut (not working
logic, counts only): the table's read and its flip-flops about 1,630 cells, the code search's
three-input room adder, slope-term adder and their registers about 855, the five clipped
differences that feed the multiplier (slopes, curvature, distance, chord) about 460, and the
multiplier's factor multiplexers about 150. The 1,040 table bits are one flip-flop each, and the
rest of the calibration holds about 470 flip-flops (the entry's copy, the ends, the search and
multiplier registers, the count). The kit's flip-flops have an inverted output only, and the flat
netlist holds about 1,450 inverters.

## What would reach the aim

Outside the calibration the logic takes about 2,660 cells, and the table in flip-flops about
1,650, so 4,000 cannot be reached while the table holds 16 x 5 x 13 bits in flip-flops, whatever
the datapath. The aim needs all of the following, as estimates:

- A smaller table: each entry as its tap 0 and four tap differences of about 9 bits (49 against
  65 bits, 256 fewer flip-flops), or a register file if the flow gets one that is a real circuit
  (the flow's ASAP7 platform holds only abstract RAM views). A copy with every tap stored in 10
  bits (counts only, not working logic) gave 6,509 cells for the calibration against 7,620, but
  most of that came from the narrower copy and datapath, which a table of differences would keep
  13 bits wide after rebuilding the taps; the table's own share is about 350 cells.
- A serial datapath of one 16-bit adder and one shift-add unit, with the clipped differences and
  the search's room formed on it from the copy a term a cycle. The band step ahead of the code
  now lets a trim take about 100 cycles in lock, but the hop's code load and the band choice
  would lengthen by as much and must be checked against the logic bench's hop and gap cases.
- A sequential log2 (the leading one found by shifting over up to 12 cycles) of about 150 cells
  against 626, which delays a count's store by up to 12 cycles.
- A smaller sequencer: its 1,254 cells hold ten-bit timers, the last good state and the request
  checks, some of which the registers repeat.
