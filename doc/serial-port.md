# Serial port and registers

The loop is set through a three-wire serial port (sclk, sdata, sle) into four registers. A frame is
16 bits, sent MSB first, each bit taken on a rising edge of sclk while sle is low. The frame is taken
when sle rises: bits [15:12] are the address and bits [11:0] the data. The port runs in the ref_clk
domain. sclk, sdata and sle each pass two ref_clk flops, and the logic finds the rising edges of sclk
and sle itself, so sclk clocks no flop and the port needs no clock of its own (`zaptile_serial`).
The registers, the frame checks and the test multiplexer are in `zaptile_regs`. Both are reset by
rst_n through the same two-flop synchroniser as the rest of the ref_clk domain.

## Frame timing

| parameter | min | max | unit |
|---|---|---|---|
| sclk high | 12 | | ns |
| sclk low | 12 | | ns |
| sdata setup before sclk rises | 8 | | ns |
| sdata hold after sclk rises | 8 | | ns |
| sle low before the first sclk rise | 12 | | ns |
| last sclk rise to sle rise | 12 | | ns |
| sle high between frames | 12 | | ns |
| sle rise to the frame taking effect | | 4 | ref_clk periods |

The times follow from the sampling: each pin is read every ref_clk period (4 ns), and an edge must be
seen on two reads apart from any other edge. Note that sclk must stay within about 40 MHz for that
reason, and the testbench program runs it at 31.25 MHz (8 ref_clk periods, sdata moved on the
falling edge of sclk, sle raised 16 ns after the last falling edge).

## Registers

| addr | register | bits | field | reset | function |
|---|---|---|---|---|---|
| 0 | DIV | [7:4] | P | 3 | prescaler count, 3 to 6 |
| | | [3:0] | S | 0 | swallow count, 0 to 3; K = 4P + S must be 24 or less |
| 1 | CTRL | [0] | pd | 0 | 1 powers the loop down |
| | | [1] | auto | 1 | 1: calibration tracks drift in lock; 0: in lock the band, code and window segment are held |
| | | [4:2] | test_sel | 0 | test_out source (table below) |
| 2 | BAND | [3:0] | value | 0 | band while override is set |
| | | [4] | override | 0 | 1 drives the band from value |
| | | [11:8] | limit | 15 | highest band that the logic may use |
| 3 | PUMP | [6:0] | code | 0 | pump code while override is set |
| | | [7] | override | 0 | 1 drives the pump code from code |

Data bits that the table does not name are ignored. Every register is written as a whole.

An accepted DIV write requests a hop to K = 4P + S. A write of the ratio already held, made in lock
with `fail` low, is taken without a relock, so lock stays high. A DIV write made while pd is 1 sets
the ratio without a hop, and the start that follows power-up calibrates at that ratio. After reset
the logic powers up at K = 12 at once. To start at another ratio, the sequence is CTRL with pd 1,
DIV, then CTRL with pd 0.

A BAND limit below the band that a target needs makes the request unreachable, which is how the
`fail` path is tested. The overrides act on the outputs only and the sequencer goes on as if they
were not set.

## Refused frames

A frame is refused when it has other than 16 bits, an address of 4 to 15, P outside 3 to 6, S outside
0 to 3, or K above 24. A refused frame changes no register and requests nothing, and it raises
`refused`. `refused` stays high until the next accepted frame or reset, and it is apart from `fail`,
which only reports a request that the loop could not meet. The bit count stops one past 16, so a
frame of any length other than 16 is seen as such. A reset in the middle of a frame drops the
bits shifted so far, and the first whole frame after reset is taken.

## Test output

| test_sel | test_out |
|---|---|
| 0 | low |
| 1 | ref_clk |
| 2 | fb |
| 3 | lock |
| 4 | fail |
| 5 | refused |
| 6, 7 | low |

ref_clk and fb are the phase detector's two inputs, passed through a multiplexer without
resynchronisation. A change of test_sel can leave one short pulse on test_out.

## Verification

The port and registers are checked by `tb/zaptile_ctrl_tb.sv` (frames sent off the ref_clk edges,
a refused ratio, a band limit, pd with the ratio written in power-down, auto 0 while the ring slows
past a segment end), by the reset test (every flop of the port and the registers known after reset,
a reset in the middle of a frame included) and by the logic bench, whose cases on the port are
listed in `doc/logic.md`.
