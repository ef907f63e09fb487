# HOIST-stim design notes

Each note is a design failure met while building the first cut, with its cause and fix. Figures come from the schematic unless a note says otherwise, and each names the run that gave it.

## Unit current 6% low from model binning

The first array drew each unit M1 as one 56.6 um device against an MD of 11.3 um. An operating point at tt (`/tmp` op deck of the mirror and array, output at 2.3 V) gave 47.4 uA a unit for 10.08 uA in MD, a ratio of 4.70 instead of 5. The two widths fall in different bins of the kit's model, with different thresholds.

Fix: every unit is five fingers of exactly the MD device, and the cascodes and the vbc replica copies are built from the same fingers. The same operating point then gave 351.8 uA at code 7 (+0.5%, the rest is the NMOS pair's VDS difference).

## vbc step reached vbp through the MD cascode

With one vbc for the units and for the MD cascode, the charge that the seven M2 gates dump into vbc at switch-on (vbc rose by 145 mV on 5.4 pF at tt) also pinched the MD branch, and the vbp diode then pulled vbp down by a further 15 mV over 50 ns. The dip after the kick was larger with the pre-bias than without it.

Fix: a second stacked replica (vbcd, 10 uA) biases the MD cascode alone. The vbp dip at switch-on fell to the kick itself, and the pre-bias then lands vbp within 0.3 mV of its bias (core transient at tt, all seven shares).

## Overshoot read from the wrong current

The first exploratory bench measured the current into the parallel 5 kOhm and 10 pF load, which includes the charge of node X and iarr dumped into the capacitor at switch-on, and read 7% to 23% overshoot. The specification's load current is the current in the resistor. The benches measure the resistor current alone.

## M1 too close to saturation

The size script first set the vbc replica from the square-law step between the crowded M2 copy and the unit M2, and left M1 at 0.215 V source-drain at tt against 0.185 V of saturation voltage. The unit M2 sits 0.2 V to 0.3 V below VDDA and its threshold rises with the body effect, which the replica M2 copy (its source 0.06 V below VDDA) does not see.

Fix: `make size` adds the 80 mV body-effect term of the headroom budget to the crowding of the M2 copy. M1 now sits at 0.27 V (tt), 0.25 V (ss, 3.0 V, -20 C) and 0.30 V (ff, 3.6 V, 85 C), output at VDDA - 0.7 V. That is still about 0.06 V above saturation, not the 0.1 V of the budget, and is an open item for the compliance row at the slow corner.

## Compliance with short devices

With M1 at L = 1 um and M2 at L = 0.5 um the compliance bench at tt gave 2.8% droop (`tools/run_deck.py benches/compliance.sp`, tt), against 1%. The unit's output resistance was about 250 kOhm for seven units, since M2 at 0.5 um has little gain.

Fix: M1 at L = 2 um and M2 at L = 1 um. An operating-point sweep at tt then gave 0.34% over 0 V to 2.6 V. The longer M1 has four times the gate charge (35 fC a unit from the one-unit transient), which the pre-bias takes up, and four times the area, which halves the random full-scale error.

## Random full-scale error

The 40-sample linearity run at tt with M1 at L = 1 um (`signoff sim signoff/hoist_stim.toml linearity --corner tt`) gave INL at most 0.044 LSB and DNL at most 0.037 LSB, but full scale spread with 3.7% one sigma, against the 1.5% random budget. MD and the NMOS pair set it. M1 at L = 2 um quadruples MD's area, and the NMOS pair went to L = 8 um. The 40 samples of the linearity bench at the slow corner in the last sign-off run (`signoff run signoff/hoist_stim.toml`) give the code 7 current a spread of 1.49% one sigma (mean 351.3 uA), just inside the budget. The budget itself is held by the model record, which is not built yet.

## Co-simulation traps

- `$ROOT` is substituted in the deck only, not in files that it includes, and a d_cosim that cannot open its `.vvp` gives only a warning while every sequencer output stays at 0 V. The `seq_cosim` model is defined in each deck, and `tools/run_deck.py` fails a run whose log shows an unopened input file or a port-count mismatch.
- Icarus in d_cosim holds one simulation a process: a second `tran` in the same ngspice run does not restart the Verilog. Each bench runs one transient.
- ngspice can write one time point twice at a breakpoint. The measurement keeps the later sample.
- A tmo check against vddd / 2 failed at power-up, where vddd is 0 V and tmo is not below it. The check uses half the highest VDD of the run.

## Level shifter and guard

- At fs, -20 C, VDDA 3.6 V, force fell to 0 V for about 1 us during power-up: the unforced clock shifter came up with clk_h high, flipped low, and that edge pumped the guard's hold node down. Each shifter now has 20 fF MIM capacitors (x to VDDA, y to ground) so that it powers up with out low.
- The guard drew 3.65 uA at tt and 5.2 uA at ff with a 2 MHz clock, mostly crowbar current in the inverters after its slow delay nodes. Those inverters are now L = 4 um, 2.90 uA at tt.
- A 1 uA ideal sink standing in for the mirror pulled ibg to about -20 V during the VDDA ramp, while the guard's diode was still off. The block bench uses an NMOS mirror drain from a 1 uA reference instead.

## Run time

The first whole `signoff run` gave no value for any stim row: the bench had a 6 minute time-out (`minutes = 6`), and with all eight cores busy the three stim corners had not finished. The stim bench now has 20 minutes, and the next run finished every row.


The stim bench took 4 min 48 s at tt with a 10 ns step limit over the whole 234 us run, and 6 min 34 s with the real guard. Each clock edge costs about 60 time points in the hd buffers and shifters and 30 more in the guard's delay nodes. A pulse source whose corners hold the step at 10 ns for 5 us around the stimulation entry, with 100 ns elsewhere, leaves the stim run near 7 min at tt. This is above the 2 min a transient of the plan's run-time table, and is open. A whole `.ci/run` on a clean clone took 731 s on 8 cores, the sign-off part running the three stim corners side by side.

## Guard bias 25% low at the slow corner

The first mirror made the guard's 1 uA from one NMOS a tenth as wide as the input diode. That width falls in another model bin, and ibg came out at 0.83 uA (tt), 0.75 uA (ss, -20 C) and 0.91 uA (ff, 85 C) in an operating point of the mirror. The whole-circuit guard benches at the slow corner then tripped 9.25 us after the last clock edge and 8.75 us after VDD was lost (`signoff run signoff/hoist_stim.toml`, the first run), against 3 to 8 us. The block bench had not shown it, since it feeds the guard from its own stand-in.

Fix: the input diode and each 10 uA sink are ten identical fingers, and ibg is one more of them. ibg is now 1.006 uA to 1.009 uA at all three corners, and the slow-corner trips are 7.13 us (clock stopped) and 6.67 us (VDD lost) in the second sign-off run.

## Full scale at the fast corner

With the NMOS pair at L = 4 um the second sign-off run gave +2.12% full-scale error at the fast corner, past the 2% stretch row. The MD sink sits at vbp, up to 1.4 V above the diode's VDS. At L = 8 um an operating point of the mirror and array gives +0.7% (tt), +0.3% (ss) and +1.0% (ff), output at VDDA - 0.7 V.

## Crossings

`make crossings` (`tools/crossings.py`) runs the shifter and guard block benches and the compliance bench once at the crossings of the ranges, outside CI, on the schematic. The last run gave:

| crossing | shifter | guard trip (us) | compliance droop (%) |
|---|---|---|---|
| tt, 3.3 V, 1.8 V, 27 C | flips, forced low | 4.89 | 0.42 |
| ss, 3.0 V, 1.62 V, -20 C, high R and C | flips, forced low | 6.20 | 0.36 |
| ff, 3.6 V, 1.98 V, 85 C, low R and C | flips, forced low | 3.72 | not run |
| ss, 3.0 V, 1.62 V, -20 C, low R and C | flips, forced low | 4.93 | 0.34 |
| ff, 3.0 V, 1.62 V, 85 C | flips, forced low | 4.32 | 0.40 |
| ff, 3.0 V, 1.62 V, 85 C, high R and C | flips, forced low | 4.82 | 0.41 |
| ss, 3.6 V, 1.62 V, -20 C | flips, forced low | 5.34 | not run |
| sf, 3.6 V, 1.62 V, -20 C | flips, forced low | 4.61 | not run |
| fs, 3.6 V, 1.62 V, -20 C | flips, forced low | 5.56 | not run |

In this kit's model files the g5v0d10v5 parameters of `sf` lower the NMOS threshold by 45 mV and raise its mobility by 5%, and slow the PMOS. So `fs` is the slow-NMOS, fast-PMOS skew here, the hard case for a cross-coupled shifter, and both skews are run. The guard's hold capacitor is a MIM, whose value moves with the capacitor corner (+11.5% at high), so the slow transistors are also crossed with low R and C and the fast ones with high R and C. Nothing failed at a crossing, so no crossing was added as a row.
