# Terminal charge, attempt 2: faster gate switches and shifter outputs

## What was changed

The delay from the clock edge to the unit current was the largest share of the charge (about 4.5 ns of 350 uA, 1.6 pC at tt), so the drivers were made faster. The M2 gate switches were widened (PMOS 6 and 12 um, NMOS 6 um, from 2 um), and every shifter's output stage was made three times as wide.

## Run

The switch-on transient of `make size` (mirror, core, output switch and shifters, logic driven directly, code 7) with a terminal probe, at tt and ss, schematic.

## Figures

The terminal charge over the first 5 us of STIM moved by 0.15 pC at most at either corner, against a miss of 0.7 pC (tt) and 2.1 pC (ss). Most of the delay sits ahead of the shifters (0.9 ns to the sequencer's output bridge, 0.8 ns through it and the hd buffer) and in the M2 gates' own fall onto vbc (about 2.5 ns), which wider drivers do not shorten. The sizes were put back.
