# Bring-up code

The bring-up code in `sw/` is the C++17 program that a tile's firmware would run to bring Zaptile
up through its three-wire port. It drives rst_n, sclk, sdata and sle, and reads lock, fail, refused
and test_out. Every decision it takes rests on those pins. Against the behavioural loop it runs the
model in-process through libngspice, so that each pin it reads is the model's level at that instant.

| file | contents |
|---|---|
| `sw/zaptile_port.hpp` | register map, frame encoding, port timing and the ratio of a frequency |
| `sw/pins.hpp` | the pins as the firmware sees them |
| `sw/bringup.hpp`, `sw/bringup.cpp` | bit-banged frames and the bring-up sequences |
| `sw/model.hpp`, `sw/model.cpp` | the pins on the behavioural loop through libngspice |
| `sw/main.cpp` | command line |

## Building

`make sw` builds `build/sw/zaptile-bringup` with g++ (`-std=c++17 -O2`, no target flags) and links
`libngspice.so`, the shared build of the installed ngspice (`/usr/local/lib` and
`/usr/local/include/ngspice/sharedspice.h` on this machine). `SW_OUT=DIR` puts the program elsewhere.

## Port driving

A frame is 16 bits, shifted MSB first. sle falls 40 ns before the first sclk rise, sdata changes as
sclk falls, and sclk runs at 25 MHz (20 ns high, 20 ns low), so sdata is stable from 20 ns before to
20 ns after each rise. sle rises 20 ns after the last sclk fall and stays high between frames, which
is also its level through reset. Every edge of the program's pins takes 200 ps.

| register | frame (the program's `frame` command) |
|---|---|
| DIV with P 5, S 2 | `frame div 5 2` gives 0x0052 |
| DIV for 4.25 GHz (K = 17) | `frame hop 4.25` gives 0x0041 |
| CTRL with pd 0, auto 1, test_sel 3 (lock) | `frame ctrl 0 1 3` gives 0x100e |
| BAND with band limit 15 and no override | `frame band 0 0 15` gives 0x2f00 |
| PUMP with code 64 and override | `frame pump 64 1` gives 0x30c0 |

## Transport

The deck gives each driven pin an EXTERNAL voltage source. libngspice asks the program for its level
at every time point (the GetVSRCData callback), and the program answers from the edges that the
firmware has driven so far. The firmware's time runs ahead of the simulation while it only drives
pins. Each read of a pin halts the run at the firmware's time (a `stop when time >=` condition and a
breakpoint at that time, then `resume`) and takes the last point of the pin's vector. A halt costs
well under a millisecond, so the program polls every 100 ns. A status pin read between 0.3 and 0.7
vdd, where the bridges put an unknown logic output, stops the program with exit code 3. The ring's
cycle count is read the same way as a probe of the model, where a chip would count clk_out, and only
to report the frequency that the loop holds.

## Commands

| command | action |
|---|---|
| `zaptile-bringup frame REGISTER VALUES` | prints one frame; needs no model |
| `zaptile-bringup --deck FILE run` | the whole sequence below |
| `zaptile-bringup --deck FILE hop GHZ...` | power-up, then one step to each frequency |
| `zaptile-bringup --deck FILE sequence FILE` | power-up, then the file's lines: `hop GHZ`, `unreachable GHZ LIMIT`, `refuse FRAME BITS`, `held`, `power-cycle` (`#` starts a comment) |

Options: `--vdd VOLTS` (0.7) sets the pins' high level, `--stop-us US` (2000) the model time that the
run may take, `--log FILE` keeps ngspice's output. A frequency must lie on the 250 MHz grid from 3.0
to 6.0 GHz. An unknown command or option, a frequency off the grid or out of range, or a bad line of
a sequence file is rejected on stderr with exit code 2 before any simulation. The exit code is 0
when every outcome was as expected, 1 after a miss and 3 when the simulation fails.

## Sequence

| step | frames | expected |
|---|---|---|
| power-up | rst_n low for 200 ns, then CTRL with pd 0, auto 1 and test_sel on lock | lock within 120 us at K = 12 |
| refused frames | DIV with P 6 S 1 (K = 25), P 2 S 3 and P 4 S 5, address 7, 15 bits and 17 bits, each followed by the power-up CTRL | refused high, lock held, refused low after the CTRL |
| DVFS | DIV for K = 13 to 24, then 23 to 12 | lock within 100 us at each ratio, or fail with a relock at the last good ratio |
| unreachable request | BAND with band limit 0, DIV for 6.0 GHz, BAND with limit 15 | fail and a relock at the last good ratio |
| last step | DIV for 3.25 GHz | lock, fail cleared |
| held ratio | DIV for the ratio held | lock stays high and fail low for 1 us |
| power cycle | CTRL with pd 1, then with pd 0 after 1 us | lock low in power-down, then lock at the ratio in DIV within 120 us |

After each request the program waits 200 ns and then polls lock until it has stayed high for 1 us.
fail then tells a lock at the request from a relock at the last good ratio. The ring's frequency is
then taken over 400 ns and must lie within 0.1% of the ratio that the loop should hold. test_out,
set to lock, must read high with lock.

## Report

The program writes one line for each outcome and a summary.

| line | contents |
|---|---|
| `power-up:` | ratio, time to lock, ring frequency |
| `step N:` | ratio, then `locked after`, `no band reaches it: fail after ..., relocked at K ...`, or `no lock within` |
| `unreachable:` | the same for the request made with a lowered band limit |
| `refused:` | frame, its length, whether refused rose, lock held and refused cleared |
| `held:` | the held ratio requested again, and whether lock stayed high |
| `power-cycle:` | lock in power-down, then the outcome as for a step |
| `miss:` | an outcome the program did not expect |
| `summary:` | steps locked, unreachable requests, frames refused, misses, model time, CPU seconds |

## Bench

`benches/bringup.py` (bench `bringup`) builds the program, compiles the RTL with `zaptile_cosim` on
top for d_cosim in Icarus, and writes `bringup.sp` into its run folder. The deck is the model
bench's loop deck (`model/behavioural.py`) with the stated band table of
`tests/cases/logic_table.json` at 0.70 V, nominal spreads and 25 C, with the logic on its own ports
in place of the request program. It runs `zaptile-bringup run` and judges the report against the
table: a request is reachable when a band at or below the band limit brackets it at 25 C. The
stated table leaves a gap at 5.0 GHz (K = 20), so both requests for K = 20 must end in fail and a
relock, as the request made with band limit 0 must.

| figure | counts |
|---|---|
| `failures` | miss lines and outcomes that the table contradicts (a lock where no band reaches, a fail where one does, a relock away from the last good ratio, a ratio left out of the walk), a lock that falls at the held ratio or stays high in power-down |
| `steps` | DVFS steps locked within 0.1% of the requested ratio |
| `refusals` | requests that no band reaches, reported as fail, with the loop relocked at the last good ratio |

A report line of no known form, or a summary that disagrees with the lines, fails the bench, as
does an exit code other than 0 or 1 and a run longer than 1500 s.

## Results

Bring-up bench on commit 6162048 (`signoff sim signoff/zaptile.toml bringup --corner tt`, model
with the stated table, RTL in Icarus):

| figure | value | row |
|---|---|---|
| failures | 0 | at most 0 |
| steps | 23 | at least 13 |
| refusals | 3 (K = 20 up and down, 6.0 GHz with band limit 0) | at least 1 |
| refused frames | 6 of 6 | |
| model time | 287.2 us | |
| CPU | 70.4 s (program 66.9 s) | |

Power-up locked 35.1 us after the CTRL frame. Steps inside a band locked 0.7 us after their frame,
steps across bands 0.9 us, and the step to 4.25 GHz 35.8 us, as long as a band search. Each request
for 5.0 GHz raised fail after 35.0 us and relocked at the last good ratio after 35.7 us, and the
request for 6.0 GHz with band limit 0 raised fail after 11.2 us and relocked at 3.0 GHz after 11.9
us. Every frame of the wrong length, address or ratio was refused and cleared by the next frame,
with lock held. The held ratio requested again left lock high, and after the power cycle the loop
locked at 3.25 GHz in 36.0 us.
