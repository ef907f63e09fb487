# HOIST-stim design notes

Each note is a design failure met while building the first cut, with its cause and fix. Figures come from the schematic unless a note says otherwise, and each names the run that gave it.

## Unit current 6% low from model binning

The first array drew each unit M1 as one 56.6 um device against an MD of 11.3 um. An operating point at tt (`/tmp` op deck of the mirror and array, output at 2.3 V) gave 47.4 uA a unit for 10.08 uA in MD, a ratio of 4.70 instead of 5. The two widths fall in different bins of the kit's model, with different thresholds.

Fix: every unit is five fingers of exactly the MD device, and the cascodes and the vbc replica copies are built from the same fingers. The same operating point then gave 351.8 uA at code 7 (+0.5%, the rest is the NMOS pair's VDS difference).

## vbc step reached vbp through the MD cascode

With one vbc for the units and for the MD cascode, the charge that the seven M2 gates dump into vbc at switch-on (vbc rose by 145 mV at tt, on what was then 1.8 pF of decoupling, see MIM multiplier ignored) also pinched the MD branch, and the vbp diode then pulled vbp down by a further 15 mV over 50 ns. The dip after the kick was larger with the pre-bias than without it.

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

The 40-sample linearity run at tt with M1 at L = 1 um (`signoff sim signoff/hoist_stim.toml linearity --corner tt`) gave INL at most 0.044 LSB and DNL at most 0.037 LSB, but full scale spread with 3.7% one sigma. MD and the NMOS pair set it. M1 at L = 2 um quadrupled MD's area and the NMOS pair went to L = 8 um, which left 1.49% one sigma in the 40 linearity samples of the first cut at the slow corner (schematic). With the extracted core the 40 samples of a whole sign-off run gave 2.11%, and the model record 1.58 to 1.88% over 10,000 dies, so about one die in a hundred missed 5%. MD, a single unit finger, carried about 1.6% of it alone. The section Full scale over mismatch below gives the fix.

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


The stim bench took 4 min 48 s at tt with a 10 ns step limit over the whole 234 us run, and 6 min 34 s with the real guard. Each clock edge costs about 60 time points in the hd buffers and shifters and 30 more in the guard's delay nodes. A pulse source whose corners were to hold the step at 10 ns for 5 us around the stimulation entry, with 100 ns elsewhere, left the stim run near 7 min at tt. That source later turned out never to have held the step, and it was removed (Simulations side by side, below). This is above the 2 min a transient of the plan's run-time table, and is open. A whole `.ci/run` on a clean clone took 731 s on 8 cores, the sign-off part running the three stim corners side by side.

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

## MIM multiplier ignored

The kit's MIM subcircuit has no `MF` parameter, and ngspice passes over an unknown instance parameter of a subcircuit without a warning. The vbp and vbc decoupling (`MF=3` on a 30 um square) was therefore 1.8 pF each, a third of the 5.4 pF that the mirror's comments and the first cut gave. An AC run of one 4 um square gave 34.4 fF with `MF=4` and 137.8 fF with `m=4`. Every multiplied MIM now uses ngspice's instance multiplier `m`, and every figure from here on has the 5.4 pF.

## Turn-on at the DAC terminal

The first cut's turn-on was read at the DAC's own terminal, with a 0 V source between iout and the load, as well as in the resistor. Three faults showed there that the resistor current behind the 10 pF hides: iarr dumped into the load, a vbc step ten times its budget, and a pre-bias that overcorrected. The stim and codes benches now print terminal_excess_pc, terminal_peak_pct, vbp_landing_mv and vbc_step_mv, and the remedies below were chosen in a short switch-on transient of code 7 (mirror, core, output switch and shifters, logic driven directly, the deck of `make size` with a terminal probe, schematic).

### iarr clamp

iarr floated near 2 V in setup, and the output switch dumped it into the load, 2.85 mA for about 1 ns at tt. An NMOS clamp (W = 1 um) in hoist_outsw now holds iarr at ground while the short is closed. It is driven by shtn_hb, so it opens with the short one clock before STIM. Released by oen instead, it would still conduct while the unit switches close and take the first nanoseconds of current. In the transient at tt, iarr waits at -5 mV and the terminal peak fell from 1120% to 34% of the settled current. What is left is the output switch's own charge and each unit's node X, both within 2 ns.

### vbc kick cancellation

The seven M2 gates falling from VDDA onto vbc lifted vbc by 237 mV. Three remedies were tried in the transient.

- A code-weighted sink on the vbc replica during setup. The pre-bias lifts vbp by about 55 mV in setup, which leaves the replica's M1 copies near saturation, so vbc fell 155 mV for 1.4 uA of sink and 1.44 V for 3.2 uA. A cliff like that cannot be sized over the corners, and the sink was dropped.
- A MIM from vbc to each pre_h segment, one square per unit share. pre_h falls with the STIM edge for exactly the segments of the code, so the charge it pulls from vbc is weighted like the gates' charge, and it costs no current. The pull follows VDDA while the gates' charge follows VDDA - vbc, so the two differ by about 15% at the slow and fast corners. This is the remedy kept. With 4 um squares (34 fF) the stim bench gave a vbc step of +10.1 mV (tt), +7.8 mV (slow) and +14.9 mV (fast) at code 7 on the schematic. On the extracted core the step grew to +39 mV at tt (`signoff sim signoff/hoist_stim.toml stim`), because each unit's M2 gate line joins five columns spread over the array and carries about 40 fF of wire, which swings with the gates. The squares are now 4.8 um (40 fF), set on the extracted core, and the last sign-off run gives -20.8 mV (tt), -21.6 mV (slow) and -17.8 mV (fast).
- The same capacitors on each unit's on_hb, which falls with that unit's own gate switch, gave the same terminal charge within 0.1 pC, so the three segment capacitors were kept instead of seven.

A plate that falls from VDDA to a quiet copy of vbc would track the gates' charge at every corner (an ideal version held the vbc step within 2.5 mV of the same value over the three corners), but it needs a third replica branch and a large capacitor, and it left the spread of the vbp landing over the corners as it was. It was not built.

### Pre-bias share from the whole switch-on

`make size` now takes the share from the switch-on transient at tt, ss and ff. The transient carries the drawn core's wire loads, typed into `tools/size.py` from its extraction: vbp, vbc and iarr to VDDA, each gate line, and the coupling of every column's node X to vbp (55 fF in all) and to iarr (86 fF), since X falls by M1's source-drain voltage at switch-on and pulls vbp down through it. It runs two trial shares, finds at each corner the share that lands vbp on its final value (on the line through the last two points), takes the middle of the three, and repeats that secant step twice. The share is drawn at twice MD's length (4 um), so that a share of under 2% of MD stays above the minimum width and the landing moves smoothly with the width. With the earlier rule, which lengthened a share only below the minimum width, the length changed from one trial to the next and the interpolation missed by 6 to 10 mV.

The corners want different shares, now 1.88% of MD at tt, 1.65% at ss and 2.21% at ff (`make size`, header of `spice/hoist_sizes.spice`). With the vbc step held near the same value at every corner (one capacitor size per corner, in the same transient) they still differed as much, so the spread comes from the kick against the lift and not from the vbc remedy. The share in the middle, 1.94% of MD, lands vbp at +0.81 mV (tt), +3.13 mV (slow) and -4.46 mV (fast) in the stim bench on the extracted core (last `signoff run signoff/hoist_stim.toml`), and within 2.6 mV at codes 1 and 4. The transient and the extracted core still differ by up to 1.8 mV at the fast corner. With the segments swapped (one share switched by bit 2, four by bit 0), the codes bench read -12.1 to +10.3 mV at every corner and both codes in a whole sign-off run, and the planted fault prebias_segments_swapped keeps that case. It reruns six codes transients, so it runs only at a release (`release = true`).

The wire loads typed into `tools/size.py` are still those of the 41-column core. The core with MD's three fingers has two more columns and was not extracted for them again, so the transient carries MD's three X nodes with the old totals. With MD at three fingers and 30 uA (Full scale over mismatch) the corners want 2.54% (tt), 2.18% (ss) and 3.13% (ff) of MD's three fingers, and the centred share is 2.66%, which the transient lands at +0.5 mV (tt), +2.0 mV (ss) and -2.5 mV (ff).

### Terminal charge, not met

The terminal charge over the first 5 us of STIM against the settled current is held to 2 pC by the row terminal_charge. It is not met at tt and at the slow corner. Three attempts are recorded.

1. The remedies above, stim bench on the schematic (`signoff sim signoff/hoist_stim.toml stim`): -2.67 pC (tt), -4.06 pC (slow), -1.05 pC (fast). The first cut gave -9.1, -9.2 and -6.0 pC. Codes 1 and 4 met the row at every corner, the worst being -1.88 pC (slow, code 4). On the extracted core the same circuit gave -3.74, -5.27 and -2.07 pC, the gate lines' extra charge in vbc.
2. Wider gate switches (PMOS 6 and 12 um, NMOS 6 um) and shifter output stages three times as wide, in the transient at tt and ss: the charge moved by 0.15 pC at most.
3. The vbc capacitors on each unit's on_hb, and 10% larger, in the transient: -2.04 pC (tt), -3.11 pC (ss), -0.76 pC (ff), against -2.49, -3.63 and -1.14 pC for the kept design in the same transient, with the vbc step at the fast corner growing to -46 mV. On the extracted core the capacitors were then sized for its gate lines (4.8 um squares) and the share for its wire loads. The last sign-off run gives -3.14 pC (tt), -4.65 pC (slow) and -1.45 pC (fast) at code 7, and -2.23 pC at slow, code 4, the one codes case that misses.

The charge is spent as follows at tt (the stim bench's terminal current in windows after the STIM edge, attempt 1 on the schematic): -1.56 pC in the first 5 ns, -0.70 pC from 5 to 100 ns and -0.40 pC from 100 to 500 ns, and nothing measurable after 1 us. The first 5 ns are the delay from the clock edge to the unit current: 0.9 ns to the sequencer's output bridge, 0.8 ns through it and the hd buffer, 0.3 ns in the shifter and about 2.5 ns for the M2 gates to fall onto vbc, so about 4.5 ns of 350 uA. From 5 to 500 ns the DAC's own output node charges to 1.77 V with the load, about 0.9 pC, and at the slow corner the vbp landing adds about 0.36 pC per mV. The plan gave the rest of the turn-on 1 pC beside the output node, but the delay alone is 1.6 pC. Landing vbp 2.2 mV low at the slow corner would bring it to -2 pC, but with the spread of the share over the corners the fast corner would then land near -7 mV, past the 5 mV row, so the share stays in the middle. The row and its codes twin stay in `signoff/pending` with their best figures. Once the whole-pulse row came in (Whole-pulse charge below), terminal_charge was marked out of reach with these three attempts, since the delay from the clock edge that it counts is returned at the end of STIM. With MD at 30 uA the codes twin is met (worst -1.85 pC at slow, code 4, codes bench on the extracted core), so it left `signoff/pending` and carries no such mark.

## Full scale over mismatch

The row full_scale_spread holds the mean plus and minus three sigma of code 7's current, against 35 times the reference, within 5% over 40 mismatch samples at every corner. The bench `benches/fullscale.sp` is an operating point of the mirror, core, output switch and guard with the shifter outputs held by sources, because the whole DAC reads zero without clock edges (the guard forces every shifter low). One sample takes about 1.3 s of CPU. The plan's budget is 1.1% one sigma, of which MD may take 0.8% and the NMOS pair 0.6%. Three ways of giving MD more area were tried. Each keeps the unit finger as the only PMOS device, because the kit bins its model by width and length and any other device would set full scale off by several percent.

1. MD as series strings of unit fingers, which keeps one finger's W/L at four or nine times its area. The full-scale bench (schematic, no mismatch) read +7.14%, +6.12% and +8.41% (tt, slow, fast) for two strings of two, and +9.45%, +8.17% and +11.05% for three strings of three, against +0.82%, +0.30% and +1.12% for the single finger. The lower fingers of a string sit in triode at a small source-drain voltage and lose the drain-induced threshold shift of a saturated finger, so the string needs more gate drive than the unit finger it stands for, and every unit then carries more. The offset is 6 to 10 points and moves by 1.5 points over the corners. Dropped.
2. Every M1 finger at twice the length (L = 4 um, W = 26.8 um, each unit ten fingers and MD two, five times MD's area). The kick on vbp grows with the gate area, and `make size` wanted shares of 5.76% (ss), 6.73% (tt) and 7.66% (ff) of MD. With the centred share the switch-on transient landed vbp at -2.4 mV (tt), +1.3 mV (ss) and -7.2 mV (ff), past the 5 mV landing row. A charge left on vbp costs the output 35 times as much (the units' transconductance over MD's), so the spread of the landing also grows the whole-pulse charge about fivefold. This core was drawn and passed its own sign-off (402.8 um by 67.1 um). Its two MD fingers had to sit at plus and minus half a pitch, since no exact split of the 35 unit pairs exists with MD at plus and minus one around a dummy, and a VDDA shield had to go between g6 and vbcd, which coupled 29 fF over the 400 um row. Dropped with the finger.
3. MD as three unit fingers at 30 uA, each with its own cascode finger, and a 30 uA sink of thirty NMOS fingers. The unit finger and its kick stay as they were, MD's area is three times the old one, and MD's transconductance triples, so vbp recovers from the kick three times as fast. The NMOS pair went from L = 8 um to L = 12 um. This is the design kept.

With MD at 30 uA the quiescent current rises by 20 uA to about 53.4 uA at tt (codes bench, extracted core), inside the specification's 60 uA but past the plan's 40 uA budget. MD's own share is about 1.0% one sigma at the slow corner (1.71% divided by the square root of three), over the plan's 0.8% split, and the total stays near the 1.1% budget because the pair fell to about 0.4%. A block run of 60 copies at ss, -20 C gave the pair 0.62% one sigma at L = 8 um with the old ten-finger sink and 0.42% at L = 12 um with thirty fingers.

The 40 mismatch samples of the full-scale bench on the extracted core (`signoff sim signoff/hoist_stim.toml fullscale --samples 40 --corner CORNER`, 2026-12-21, and the same figures in the sign-off run of the `.ci/run` of commit e394b9f) gave:

| corner | one sigma | mean minus three sigma | mean plus three sigma | limit |
|---|---|---|---|---|
| tt | 1.02% | -2.62% | +3.51% | within 5% |
| slow | 1.11% | -3.20% | +3.47% | within 5% |
| fast | 0.94% | -2.11% | +3.55% | within 5% |

The first full-scale bench left the mirror's pre_h ports, which carry only the vbc cancellation capacitors, on nets of their own. In an operating point they float, ngspice reported a singular matrix at pre_h0, and at tt every sample converged only through the transient fallback (first clean-clone CI run). The ports are now tied low, as the core's pre-bias inputs are, and every sample converges directly.

The systematic error went down as well, to +0.54% (tt), +0.27% (slow) and +0.79% (fast) at code 7 in the codes bench (extracted core), because the longer NMOS sinks follow the diode's VDS more closely.

### Why the corners want different shares

The share that lands vbp depends on temperature, not on the capacitor corner. The switch-on transient of `make size`, run with the L = 4 um fingers at corners taken apart (two trial shares each, `tools/size.py` with extra entries in its corner table), wanted 6.33% at tt and -20 C and 8.59% at tt and 85 C, but 7.50% and 7.39% for ss and ff at 27 C and 7.33% and 7.52% for tt at 3.0 V and 3.6 V. With vbc frozen by a 1 uF capacitor the two temperatures still wanted 7.26% and 9.28%. The kick at the share's zero grew from 17.8 mV at -20 C to 31.4 mV at 85 C, while the lift per share grew by only 30%. A decoupling that tracks the gate oxide cannot close that, which the next section confirms.

## Whole-pulse charge

The row pulse_charge holds the terminal current from the STIM edge to 3 us after the stop edge, less the settled load current times the STIM length, within 1 pC at codes 1, 4 and 7 and every corner (codes bench, 20 us of STIM). It is what a user of a short pulse sees: a one-clock pulse at code 7 is 350 pC, so 1 pC is 0.3% of it. On the design before this change (extracted core, codes bench with this measure) code 7 at slow gave -3.31 pC. The plan named three remedies, which were tried in turn.

1. oen falls one clock after the units, so the charge on iarr and the units' turn-off tail reach the load instead of the clamp. On the old core this alone moved code 7 to +0.07 pC (tt), -0.93 pC (slow) and +1.46 pC (fast). What is left follows the vbp landing (+3.1 mV at slow, -4.5 mV at fast). Kept.
2. The M2 gate pull-up matched to its pull-down. The switch-on transient of `make size`, extended with the units turned off 3 us later and iarr probed, gave the 50% points of the unit current 4.54 ns (tt), 5.13 ns (ss) and 4.09 ns (ff) after the input edge at turn-on and 4.57, 5.25 and 4.20 ns at turn-off, with the 1 um pull-up (schematic). The two edges already match within 0.12 ns, and pull-ups of 2, 3 and 4 um moved the difference by less than 0.1 ns. The pull-up stays at 1 um. The difference in the earlier review figures came from iarr's charge, which remedy 1 now delivers.
3. A vbp decoupling of PMOS gate capacitors (eighteen 10 um by 10 um devices, about 5.4 pF, gate on vbp and the rest on VDDA) in place of the MIM. With MD at 30 uA, `make size` then wanted shares of 2.73% (ss), 3.20% (tt) and 3.91% (ff) of MD, against 2.18%, 2.54% and 3.13% with the MIM, and landed vbp at +2.2 mV (ss) and -2.7 mV (ff) against +2.0 mV and -2.5 mV. The shares did not close up, since the spread comes from temperature (see above), so the MIM stays.

The full-scale change then did the rest. MD at 30 uA recovers vbp three times as fast, and the charge that a landing error costs the output falls by the same factor. The codes bench on the extracted core (`signoff sim signoff/hoist_stim.toml codes --corner CORNER --at code=1,4,7`, 2026-12-21, and the same figures in the sign-off run of the `.ci/run` of commit e394b9f) gave:

| corner | code 1 | code 4 | code 7 | vbp landing, code 7 |
|---|---|---|---|---|
| tt | +0.08 pC | +0.21 pC | +0.21 pC | +0.89 mV |
| slow | +0.12 pC | +0.22 pC | -0.00 pC | +2.72 mV |
| fast | +0.08 pC | +0.33 pC | +0.64 pC | -3.59 mV |

A pulse of one clock carries the same error as the 20 us pulse, since the turn-on and the turn-off both settle within a clock. The codes deck with stop moved to one clock after the entry, run once at code 7 on the schematic with `tools/run_deck.py`, delivered +0.83 pC (tt), +0.61 pC (slow) and +1.21 pC (fast) against the settled current of the 20 us deck times 1 us, where the 20 us deck itself gave +0.83 pC, +0.74 pC and +1.22 pC on the schematic. The extracted core reads lower, so a one-clock pulse at code 7 is within about 0.2% of its 350 pC.

The terminal charge over the first 5 us still reads -3.00 pC (tt), -3.73 pC (slow) and -2.27 pC (fast) at code 7, because it counts the 4.5 ns from the clock edge to the unit current, which the end of STIM returns. Its row terminal_charge is marked out of reach in `signoff/hoist_stim.toml` with its three attempts and stays printed. Codes 1 and 4 now meet their 2 pC row.

## Core layout

hoist_core (MD branch, unit array and pre-bias replica) is drawn by `layout/hoist_core.tcl`, a Magic batch script that places the kit's device generators and draws every strap explicitly. It reads the sizes from `spice/hoist_sizes.spice` at every run, so a new `make size` only needs `make layout`, which draws every block (the core into `build/layout/hoist_core.gds`), plots `doc/blocks.png` and runs each block's own sign-off. The block is 149.4 um by 66.0 um.

The core is the first block of `doc/blocks.png` (Every block drawn, below).

### Arrangement

The array is one row of 43 columns at a 3.4 um pitch. Each column holds one M1 finger with its own M2 finger right above it, and the two are joined in metal1, so every finger pair has its own X node (x0a to x6e in the schematic, xda to xdc for MD). MD's three fingers take the three centre columns. Full scale is set by MD against the units, so MD sits at the point about which every unit is balanced: a linear gradient along the row then moves MD and every unit by the same amount. Each unit's five columns, counted from MD's middle finger, sum to zero:

| unit | columns | sum of squares |
|---|---|---|
| 0 | -20 -9 5 11 13 | 796 |
| 1 | -17 -7 -3 7 20 | 796 |
| 2 | -19 -4 -2 6 19 | 778 |
| 3 | -16 -14 3 10 17 | 850 |
| 4 | -15 -10 -5 12 18 | 818 |
| 5 | -12 -11 -8 15 16 | 810 |
| 6 | -18 -13 8 9 14 | 834 |

Thirty-five fingers and MD's three cannot fill a row that is symmetric about MD, because the columns left beside MD come in pairs. Three inner dummies at -6, 2 and 4, whose positions also sum to zero, take the spare columns, and one dummy closes each end (columns -21 and 21). The table came from a short random search over the dummy positions and the split of the units, which kept the sums of squares within 5% of their mean. Every dummy has all its terminals on VDDA, and LVS drops it as a shorted device on both sides.

The pre-bias shares are a band of their own above the gate lines, on the same centre column: segment 0 in the centre, segment 1 at plus and minus one, segment 2 at plus and minus two and three, with dummies at plus and minus four. The band pitch follows share_l (5.4 um at share_l = 4 um). The band shares the row's centroid across the row only, since it sits 32 um above the M1 fingers. A share only sets how far vbp is lifted during setup, a few percent of MD, so that offset was accepted. The ten gate switches (units and segments) are a row of their own on top, each driving its gate line through a metal3 drop.

### VDDA and iarr

VDDA enters at the bottom of a 3 um metal3 trunk in the centre column, which lands through a via block on the M1 strap right over the source of MD's middle finger, the point to which vbp is referred. The strap is metal2 over the whole M1 row (about 20 um wide), so the drop from MD's source rises the same way on both sides, and every unit, spread over both sides, sees nearly the same average drop. The trunk also feeds the pre-bias band, the n-well ring and the switch row. iarr is a metal2 strap of about 10 um over the M2 row, and its port is at the right end of the row.

### What LVS and the simulation see

signoff's LVS reads the schematic from the files listed in the configuration, and it works out every size from parameters set in those files. The core's schematic is therefore `spice/hoist_core.spice` together with `spice/hoist_array.spice`, `spice/hoist_prebias.spice` and `spice/hoist_sizes.spice`, and the hierarchy is kept. The wire-estimate capacitors were taken out of the array, since extraction replaces them. The generators grow a device by half its width either side of its origin, so widths and lengths are drawn in whole 0.01 um steps, and the script stops if that is more than 1% off. That can only happen below 0.5 um, for example a 0.425 um share cascode.

The core is extracted with resistance (`parasitics = "rc"`). Seven units on the same nets carry exactly the same current in a capacitance-only netlist, so only strap resistance can move the core's row. Gradients and mismatch are not simulated, which is what the common centroid is for. The bench `benches/core_units.sp` holds iarr at 2.3 V with all seven units on and the pre-bias off, feeds the mirror's schematic with 10 uA, and reads each unit's current as the drop of the total when that unit alone is turned off. On the schematic with 20 ohm in series with unit 3's sources (1 mV at 50 uA), the bench read 0.93%, so the method sees a millivolt of strap drop.

### Failures met while drawing

- A second run of the script drew over the cells that Magic loaded from the first run's `.mag` files, and DRC found hundreds of poly, contact and varactor errors. The script now deletes its old `.mag` files before drawing.
- Magic's LU.3 flagged 132 places of P-diffusion more than 15 um from an N-tap. The tap ring around the two rows left the middle of the M2 row about 20 um from the ring on either side. A tap strip now runs between the M1 and M2 rows and joins the ring at both ends.
- The dummy share columns had their gate tie 0.135 um below the via pads on the same metal1 (m1.2 in KLayout, met1.2 in Magic). The tie now runs up into the pads.
- Magic reports that parent and child disagree on the HVI layer where the tap strip crosses the device cells. It writes the parent's shapes, and both DRC decks pass on the written GDS.

### Results

The row, from the extracted layout with resistance, in `signoff run signoff/hoist_core.toml` of the `.ci/run` of commit 284cb8e (SIGNOFF PASS, DRC clean in the KLayout deck and Magic's full rules, LVS matched on 134 devices and 26 ports, the planted fault caught by LVS):

| corner | worst unit against the mean (limit 0.5%) | mean unit current | total, 7 units |
|---|---|---|---|
| tt, 3.3 V, 27 C | 0.0020% | 50.26 uA | 351.9 uA |
| slow (ss, 3.0 V, -20 C, high R and C) | 0.0021% | 50.10 uA | 350.8 uA |
| fast (ff, 3.6 V, 85 C, low R and C) | 0.0017% | 50.39 uA | 352.8 uA |

The planted fault `tests/faults/md_cascode_gate_line.patch` drops MD's cascode gates on the gate line of unit 6, one line below vbcd, and LVS reports that port vbcd lacks three gates.

## Bench run times

Each pulse bench runs the whole DAC with the sequencer in d_cosim. The CPU times below are for one ngspice run, from `signoff sim signoff/hoist_stim.toml BENCH --corner CORNER` on the sources of this tree. Other simulations shared the machine (load average 4 to 11 on 8 cores), so they are upper figures.

| bench | simulated | time points | tt | slow | fast |
|---|---|---|---|---|---|
| stim, code 7, 100 us of stimulation | 234 us | 45,500 | 615 s | 615 s | 615 s |
| codes, 20 us of stimulation, each of codes 1 and 4 | 47 us | 9,400 | 130 s | 105 s | 150 s |
| balance, code 7, 20 us of stimulation | 153 us | 30,300 | | 384 s | |

The three stim corners ran side by side and took 1846 s of CPU time together, so the table gives a third of that at each corner.

A run spends its time at the clock edges. Each 1 us clock period takes about 190 time points, nearly all within 10 ns of its two edges, where the clock buffer, the shifters and the guard switch, and the 100 ns step limit binds on only about three of them. A limit of 1 us away from the stimulation entry was tried on the codes deck at tt, code 4 (`tools/run_deck.py`): 9,363 time points against 9,393 and 153 s of CPU time against 146 s, with every figure within 1e-4 of its unit of the run at 100 ns. Nothing was gained, so every pulse bench keeps the 100 ns limit. The run time follows the number of clock edges, which is why the codes bench ends 4.5 us into the gap and the balance bench uses a 20 us pulse.

The machine of the later runs is slower. The codes deck at tt, code 1, took 180 s of CPU on the design before MD's change and 188 s after it, alone on the machine, against 130 s in the table above, so the figures below are about 1.4 times the earlier ones for the same work.

| bench (this machine, `.ci/run` of commit 284cb8e) | simulated | runs | CPU time of the runs together |
|---|---|---|---|
| stim, code 7, 100 us of stimulation, whole short | 234 us | 3 | 83 min |
| codes, codes 1, 4 and 7 | 47 us | 9 | 59 min |
| linearity, whole DAC with a running clock | 32 us | 40 | 36 min |
| guard_clock and guard_supply, clock or VDD lost 20 us into STIM | 60 us | 6 | 32 min |
| model bench | block runs and 12 entries | 3 | 18 min of wall time, two runs at a time |
| balance, code 7 | 153 us | 1 | 17 min |
| fullscale, operating points | | 120 | about 3 min |

That run took 288.6 CPU-minutes of user time and 57.3 minutes on 8 cores, past the 200 CPU-minutes that keep CI within 120 minutes on two cores. Two benches were shortened where no row needs the length. The linearity bench now drives the mirror, the core and the output switch with their shifter outputs held by sources, as the full-scale bench does, so it runs without the clock (40 samples in 2.5 CPU-minutes, INL 0.027 LSB and DNL 0.020 LSB at most, against 0.026 and 0.019 LSB from the whole DAC in that run). The guard benches stop the clock or VDD 5 us into STIM instead of 20 us (trip 7.20 us and 6.69 us at slow against 7.20 us and 6.69 us).

With these and a stim bench that ended 10 us into the short, a whole `.ci/run` on a clean clone of commit e394b9f with an empty HOME and a read-only copy of the shared folder took 2466 s (41.1 minutes) and 195.4 CPU-minutes of user time on 8 cores (`time bash .ci/run`, 2026-12-21). hoist_core ended SIGNOFF PASS and hoist_stim SIGNOFF OPEN, with only terminal_charge failing. Its sign-off rows took 1807 s of wall time and the three faults 410 s. The new parts of this change cost about 3 CPU-minutes for the 120 full-scale samples, three codes runs of code 7 (about 6.6 CPU-minutes each) and a model bench whose mismatch decks take about 50 s a corner. A run between these two, on commit 716e540, was stopped once its full-scale samples showed that they ran at tt alone, since a row with samples and no corners list runs at the typical corner only. The row now names its three corners.

The stim bench was then put back to its whole short, because cutting it there narrowed what the function row checks (the short closed and no load current through all 100 clocks of SHORT). The function figures of the shortened and the whole run were the same (0 errors at every corner), and every other stim figure comes from before the short. The stim deck, its measurement and their tests are again those of commit 284cb8e. A whole `.ci/run` on a clean clone of commit cc747ce, with an empty HOME and a read-only copy of the shared folder, then took 2076 s (34.6 minutes) and 171.2 CPU-minutes of user time on 8 cores (2026-12-21), with hoist_core SIGNOFF PASS and hoist_stim SIGNOFF OPEN, only terminal_charge failing. It used less CPU than the run of e394b9f although its stim runs are longer, so the machine's load moves these figures by tens of CPU-minutes.

## CI time with the extracted core

The first whole `signoff run signoff/hoist_stim.toml` with the extracted core gave no value for any stim row: the three stim runs had not finished within their 20 minute time-out while eight runs shared the machine. That run took 41.5 minutes and 209 CPU-minutes of user time. The time-outs are now 45 minutes for stim, 20 for codes and 30 for balance. The linearity bench steps its codes every 3 us instead of 6 us (on the schematic at the slow corner, INL 0.00056 LSB against 0.00055 LSB and every code current within 1.2 nA), and the planted segment swap, which reruns six codes transients, runs only at a release. The next two whole runs took 19.8 minutes (107 CPU-minutes) and 21.4 minutes (123 CPU-minutes) on 8 cores. A whole `.ci/run` on a clean clone of the committed sources, with an empty HOME and a read-only copy of the shared folder beside it, took 1511 s (25.2 minutes) and 127.8 CPU-minutes of user time on 8 cores (`time bash .ci/run`), and ended with both configurations signed as expected: hoist_core SIGNOFF PASS, hoist_stim SIGNOFF OPEN.

With the model bench (about 17 CPU-minutes over the three corners), the flow bench (about 5 CPU-minutes) and the model fault, which reruns the model bench at every corner, a whole `.ci/run` on a clean clone of commit ae4ad54 took 1683 s (28.0 minutes) and 143.5 CPU-minutes of user time on 8 cores (`time bash .ci/run`, 2026-12-21), again with an empty HOME and a read-only copy of the shared folder. hoist_core ended SIGNOFF PASS and hoist_stim SIGNOFF OPEN, with only the two terminal charge rows failing. The faults took 278 s of the hoist_stim run.

## Model

`model/hoist_model.py` is the model and `tools/model_bench.py` its bench. The bench runs under signoff at each corner, so every block run includes the corner's models and the extracted core through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The model's parameters come from these block runs and nothing is typed in:

| block run | what the model takes from it |
|---|---|
| operating points of mirror, core, output switch and shifters, in SETUP and STIM at every code | vbp and vbc in SETUP with and without the pre-bias (the lift), the array current at each code (the unit currents), the reference current |
| AC at 1 MHz on vbp, vbc and the output, in STIM at every code | the capacitance of each bias line and of the output node |
| DC sweep of vbp (60 mV each way) and of vbc (-150 to +450 mV) forced by a source, code 7 | the current with which the mirror pulls each line back to its bias, as a curve, because vbc moves far enough to be nonlinear |
| unit table: array current at code 7 with vbp and vbc held and swept, and against the output voltage | each unit's current as a function of both bias lines |
| STIM entry with vbp, vbc and vbcd held, at code 0 and code 1 without the pre-bias, and code 1 with it, into both loads | the charge that each switching unit and each pre-bias share gives each line, with its time course, and what the output switch does alone |
| 40 separate copies each of a unit, of MD with its cascode and of the NMOS pair, mismatch on | the relative one-sigma current error of each |

The turn-on is then computed as follows. Each line starts from its SETUP value and takes, at every time step, the charge that the held runs measured (code 1 less code 0, times the code, plus code 0 once). It is pulled back by the restoring current curve across the line's capacitance. The units' current follows both lines through the unit table, and the difference from the held run flows into the output node and the load. The static part scales the unit currents by one draw each and by the common draws of MD and the NMOS pair.

The bench compares the model with twelve transistor transients at each corner: codes 1, 4 and 7, pre-bias in use and pre inputs held low, into the bench load and into 5 kOhm alone. Each is a 3.1 us run from the operating point, with the STIM edge at 1.1 us and the shifter inputs driven directly through 100 ohm. Overshoot and terminal charge are measured on both by the same function (`entry_figures`), against the mean of the last 0.5 us.

Results of `make model` (`signoff sim signoff/hoist_stim.toml model --out build/model/signoff -j 3`), 2026-12-21 04:50 UTC, model against the extracted core with MD at 30 uA:

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| overshoot_error_pp, worst of twelve cases | 0.48 | 0.41 | 0.69 | 2 (model_overshoot) |
| excess_charge_error_pc, worst of twelve cases | 0.76 | 0.87 | 0.49 | 1 (model_charge) |
| landing_all_codes_mv, model, codes 1 to 7 | +0.99 | +3.25 | -2.53 | within 5 (model_landing) |
| terminal_charge_all_codes_pc, model, codes 1 to 7 | -2.81 | -3.30 | -2.07 | printed |
| sigma_unit_pct, sigma_md_pct, sigma_pair_pct | 0.57, 0.70, 0.32 | 0.62, 0.76, 0.36 | 0.53, 0.65, 0.28 | printed |
| vbp_tau_ns, vbc_tau_ns | 42, 253 | 41, 259 | 42, 247 | printed |

With MD at 30 uA the vbp time constant fell from about 120 ns to 42 ns, and the largest transistor overshoot is now in the case with the pre inputs held low at code 4 into 5 kOhm alone (2.72% at tt, 1.63% at slow, 3.92% at fast). The worst overshoot errors are that case at tt and slow (2.24% model against 2.72% transistors at tt) and code 7 with the pre-bias into 5 kOhm alone at fast (0.58% against 1.26%). The worst charge error is code 7 with the pre inputs held low into the bench load at every corner (-8.41 pC model against -7.54 pC transistors at slow). As before, holding the pre inputs low also removes the vbc cancellation, and there the model gives vbc somewhat more charge than the transistors take and leaves out the output's coupling into vbc through the M2 gate-drain capacitance.

The one-sigma figures come from 40 copies of each device group, so each carries about 11% statistical uncertainty of its own. This set of draws puts MD at 0.65 to 0.76%, below the 0.96 to 1.04% that a first run with other seeds gave and below the 1.71% divided by the square root of three that the old single finger implies. The 40 full-scale samples of the transistor bench (Full scale over mismatch) read 0.94 to 1.11%, so the model record below is on the low side of what the transistors show.

The model's landing at every code is the row that the planted fault vbp_decoupling_mf moves. With the vbp decoupling multiplied by MF, which the kit's MIM ignores, vbp has a third of its capacitor, the same pre-bias lift and the same kick charge. On the design with MD at 10 uA this landed vbp at -7.9 mV at slow and -18.2 mV at fast, code 7 (fit on a copy of the netlist with the fault, outside signoff). The sign-off run reruns the model bench with the fault at every corner and needs the landing row to fail. In the `.ci/run` of commit e394b9f the fault moved the model's landing to -9.41 mV at fast, past 5 mV at two of the three corners, and was caught.

### Failures met while building the model

- The first fit ran vbp up to 3.2 V within 3 us. MD sits in the core, so the held vbp source carried MD's 10 uA in every state, and the model took it as charge. The held runs now keep the mirror, so MD's current returns through its own sink, and the steady current before the edge is subtracted.
- The held runs at first had no mirror, so they had none of the vbc cancellation capacitors, which sit in hoist_mirror. The model then lifted vbc by 180 mV with the pre-bias in use where the transistors moved it by 2 mV. The mirror is kept in the held runs.
- The code 1 held run was at first scaled by the code as a whole. Its 29 uA spike at 2 ns is the output switch closing, which happens once, so at code 7 the model showed 204 uA at 2 ns where the transistors gave 13 uA. A code 0 run now gives what the switch does alone.
- The first model full scale read 0.46% above the stim bench at each corner, because it took the nominal 10 uA, while the bench's 50 MOhm source adds about 46 nA. The operating points now measure the reference where it enters iref.
- With the trapezoidal rule, the current through the 0 V probe ahead of the load rang from sample to sample by about 5 uA in the held runs, and the model multiplied it by the code. Every transient of the bench now uses Gear integration, which removed the ringing and ran no slower (7.0 s against 7.8 s of CPU for one entry transient). The errors moved to 1.19 points and 0.79 pC from 1.26 points and 0.68 pC.
- The output coupling into vbc was tried as a term that grows with the square of the code, with the coupling capacitance from an AC run of the unit table (19 fF a unit at tt). Without the smaller channel charge beside it, the charge error grew to 2.97 pC at tt, so the term was taken out again.

- With MD at 30 uA the mismatch block run held 2,240 device instances and took 114 s at tt, nearly all of it parsing: ngspice's parse time grows faster than the instance count (560 instances parse and solve in 8 s). The 40 copies now run in four decks of ten. Each deck puts its own seed option ahead of the header, because the first seed option of a deck is the one that ngspice uses, and a later one left every deck with the same draws.

### Run time

At each corner the bench makes eleven block runs and twelve entry transients, two at a time. The three corners side by side took about 4 minutes of wall time in `make model`.

## Sequencer flow

`make flow` runs `flow/run.sh`, which takes hoist_seq through the stock OpenROAD-flow-scripts flow on sky130hd and prints the figures of the `flow` bench. ORFS is run from its own folder with our configuration, and every result, log and report lands under `build/flow/`. Yosys reads the RTL with its own SystemVerilog frontend (`read_verilog -sv`). A Yosys `equiv_induct` run found it equivalent to the `read_slang` elaboration, so the flow needs no frontend switch.

The clock is constrained at 400 ns, which leaves 25% over the fastest bench clock of 2 MHz. Inputs from the bench arrive between 5% and 50% of the period after the edge, and the level shifters need the outputs a quarter period before the next edge. The period leaves every path with a lot of slack, so ABC maps for area. The die is 85.85 um square at 35% core utilisation and holds 310 cells besides taps and fillers, 44 of them flip-flops.

The flow repairs two corners in one session, with a 5% derate (0.95 early, 1.05 late) in the SDC and a hold margin of 0.1 ns:

| corner | Liberty | reason |
|---|---|---|
| slow | ss_n40C_1v60 | 1.60 V is below the 1.62 V minimum, and at that voltage the cells are slower cold than hot |
| fast | ff_n40C_1v95 | the fastest ff view in the kit, 30 mV short of the 1.98 V maximum |

The figures are taken from `6_final.odb` with its SDC and the flow's own extracted SPEF (nominal RC). Each corner is timed in an OpenROAD session of its own with only that corner's Liberty loaded. The route figure is the count of DRC markers that the detailed router left in the final database, and a database without them fails the bench.

Figures of the flow bench in the `.ci/run` of commit 284cb8e, 2026-12-21, with oen held for a clock after the units and every row met:

| figure | value | limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_slow_ns | 196.598 | at least 0 |
| hold_slack_slow_ns | 0.978 | at least 0 |
| setup_slack_fast_ns | 199.102 | at least 0 |
| hold_slack_fast_ns | 0.299 | at least 0 |

The paths below were read in the run of 2026-12-20, before the oen change, whose slacks were 196.880, 0.984, 199.169 and 0.301 ns, and were not read again. The worst setup path ran from the stop input to the shtn register. The worst hold paths were short register-to-register paths, tmo back to itself at the fast corner and state to armed at the slow one. Without the derate the fast hold slack would have been 0.316 ns. That run took 3 min 42 s of wall time and 294 s user plus 17 s system CPU time on 2 threads (load average about 3.5 on 8 cores). Most of it is detailed routing (158 s CPU) and global routing (59 s CPU), and about 50 s CPU of each of those two steps goes to pin access.

### Choices met on the way

No step of the flow failed. Two things were found while setting it up:

- The first run repaired and timed the slow corner with ss_100C_1v60, the slow view that signoff takes for sky130hd by default. On the final design ss_n40C_1v60 gives 0.46 ns less setup slack than ss_100C_1v60 (3.26 ns against 3.00 ns from stop to shtn), so the flow now uses the cold view. At the fast corner ff_n40C_1v95 gives 17 ps less hold slack than ff_100C_1v95 and was kept.
- ORFS takes ABC's delay target from the SDC with a text pattern, which finds `-period $period` and writes an empty target, so ABC got no target at all. This does not matter with area mapping at this period, but the target must be set with ABC_CLOCK_PERIOD_IN_PS if the period is ever tightened.

The netlist contains no conb_1, but the flow pads it by one site on each side before every legalisation all the same, because beside some cells it breaks npc.2.

## Model records

`make records` runs `model/records.py` on the parameters that `make model` left under `build/model`, and writes the Model records document with its tables and four plots. Three records come from the model fitted to block runs of the extracted core at each corner (the mirror, output switch and level shifters as schematics): full scale, INL and DNL over 10,000 mismatch draws (seed 1), and the turn-on at codes 1 to 7 with the pre-bias into the bench load. The fourth is a DC block run of the extracted core at each corner's process, which sweeps VDDA from 3.0 to 3.6 V and the temperature from -20 to 85 C at code 7. The run of 2026-12-21 on the parameters of `make model` at 00:22 UTC took 23 s of wall time and 45 s of user CPU time, with two ngspice runs at a time beside the model.

| corner | full scale mean | one sigma | within 5 % | within 2 % | worst INL, DNL | charge at code 7 | full scale over VDDA and temperature |
|---|---|---|---|---|---|---|---|
| tt | +0.88 % | 1.72 % | 99.05 % | 70.01 % | 0.032, 0.031 LSB | -2.84 pC | +0.62 to +1.09 % |
| slow | +0.47 % | 1.88 % | 98.93 % | 69.88 % | 0.035, 0.034 LSB | -3.87 pC | +0.46 to +0.96 % |
| fast | +1.28 % | 1.58 % | 98.97 % | 65.98 % | 0.029, 0.028 LSB | -1.16 pC | +0.83 to +1.27 % |

The model's one sigma of full scale is above the 1.5 % random budget at every corner (Random full-scale error above). The terminal charge is over the first 1.5 us, which the model's 2 us run allows, and it is beyond -2 pC from code 5 at tt and at slow. Every vbp landing is within 3.7 mV.

One fault was met on the way. The first run took the DC record's full scale against the nominal 10 uA and matched the model exactly (+1.33 % at tt). The bench source's 50 MOhm adds 38 to 52 nA to the reference over the corners, so 0.38 to 0.53 points of that error belonged to the bench and not to the DAC. The DC record and the model now read the reference where it enters iref.

## Every block drawn

Each analog block is drawn by a short Magic script under `layout/` (`make gds` writes `build/layout/BLOCK.gds`) and has a configuration of its own, `signoff/BLOCK.toml`, of kind analog: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and one row on the block alone, with a planted layout fault. `signoff/hoist_stim.toml` lists the five leaf blocks with their layouts, so every whole-circuit row simulates them extracted with capacitance. hoist_dac is not drawn: it stays a netlist that the decks include, and its wire estimates (the routes between the blocks and to the pad, and the shifter outputs) stay with it. The wire estimates that sat inside the mirror and the output switch moved there too, since those routes lie between blocks.

![the drawn blocks](blocks.png)

| block | size | its own row | figures at tt, slow, fast (extracted, `signoff run signoff/BLOCK.toml` in the `.ci/run` of commit 8f68133) | planted faults, caught by |
|---|---|---|---|---|
| hoist_mirror | 331.4 by 123.6 um | sink_match: MD's sink, the vbc and vbcd sinks and ibg against their ratio to the reference at their own drain voltages, at most 0.5% (resistance) | 0.326%, 0.220%, 0.431% | mirror_vbcd_column (LVS: vbc and vbcd shorted), vbp_decoupling_mf (LVS: one square in the schematic, three drawn) |
| hoist_core | 149.4 by 66.0 um | unit_match: worst unit against the mean, at most 0.5% (resistance) | 0.0020%, 0.0020%, 0.0018% | md_cascode_gate_line (LVS) |
| hoist_outsw | 15.2 by 22.9 um | switch_drop: 350 uA from iarr to iout, output at 0 V and at VDDA - 0.7 V, at most 35 mV (resistance) | 28.3, 31.1, 30.4 mV | outsw_iout_strap_narrow (switch_drop, 1.41 to 1.57 V) |
| hoist_guard | 75.8 by 60.4 um | trip_time: 3 to 8 us after the last clock edge, stopped high and low | 4.92 and 4.85, 6.28 and 6.22, 3.72 and 3.65 us | hold_cap_on_one_track (LVS: one hold capacitor) |
| hoist_ls | 13.4 by 16.8 um | ls_delay at most 10 ns and ls_forced at most 0.3 V, slow corner | 8.10 ns, 0.57 mV (slow) | ls_force_pad_column (LVS: force shorted to y) |

### hoist_mirror

The bank holds the input diode (10 fingers), MD's sink (30), the vbc and vbcd sinks (10 each) and ibg (1), every one the same finger, in five rows of fifteen with a dummy at each row end. Every net is point-symmetric about the centre. ibg, the only single finger, takes the centre, and the input diode and MD's sink take the forty places nearest it, so the ratio that sets full scale is matched first. Each finger's source lands on a metal2 strap over its row, and a metal3 column over every finger column joins the straps to one bus. The PMOS replicas sit in one well beside the bank, and the MIM capacitors (six 30 um squares, the vbcd square and the seven kick squares) above it.

The row sink_match holds each sink against its ratio to the reference at its own drain voltage within 0.5%, extracted with resistance. At L = 12 um it missed at tt (0.51%) and fast (0.68%) on the schematic and the extraction alike. The diode sits near 1 V and the sinks at 1.35 to 2.49 V, and with every drain held at the diode's voltage all four errors fell below 1e-4%, so the drawn straps were not the cause. The bank is now 20 um long (W = 6.1 um a finger), which gives 0.326% (tt), 0.220% (slow) and 0.431% (fast) (`.ci/run` of commit 8f68133). This also lowers the systematic full-scale error, since MD's sink carries most of it, and the NMOS pair's share of the random error. The bench's operating voltages (vbp, vbc, vbcd and ibg's drain at each corner) were read from an operating point of the schematic mirror, core, output switch and guard with every unit on and the output at 2.3 V.

### hoist_outsw

The switch drop row (at most 35 mV at 350 uA, output at 0 V and at VDDA - 0.7 V) failed with the 60 um PMOS: 61.6 mV at VDDA - 0.7 V at the slow corner on the schematic, where only the PMOS conducts. The PMOS is now 140 um (seven 20 um fingers), and the NMOS 30 um (three 10 um fingers), since two 15 um fingers gave a single iout column and 44.7 mV at 0 V, fast. The row is held at every corner, because the 0 V end is worst at fast (85 C) and the top end at slow.

The wider PMOS cost terminal charge. Its gate falls from VDDA at the STIM edge and pulls about 0.2 pC out of iarr and iout through its overlap, which the units must then replace, so at slow, code 4 the terminal charge moved from -1.91 pC to -2.09 pC against the 2 pC row (codes deck with the schematic switch, the 60 um and the 140 um PMOS, everything else alike). Capacitors from oen_h, which rises at the same edge, put the charge back. One 80 fF square on iout gave -1.87 pC, but all of its charge lands on iout about a nanosecond before the PMOS takes its own, and into 5 kOhm alone that read as an 80% spike at code 1. The model followed it to within 3% of its height, which at slow was still 2.94 points of overshoot error against the model_overshoot row's 2 (first clean-clone CI run of this change). Split into 40 fF on iarr and 40 fF on iout, as the overlap takes the charge, the spike fell to 58% at slow and the terminal charge at slow, code 4 was -1.86 pC (codes deck, extracted blocks), but the next clean-clone CI run found the spike at 93% at the fast corner and the model 2.14 points below it. The capacitors are now 30 fF each: the model's worst overshoot error is 0.83 points (tt) and 0.77 points (fast) in the model bench (`signoff sim signoff/hoist_stim.toml model`), and the terminal charge at slow, code 4 is -1.91 pC. An iarr clamp driven by oen_hb instead of shtn_hb, so that it would hold iarr through the kick, was tried in the model bench's entry decks and took unit current instead: -1.75 pC against -1.68 pC at code 4. At the turn-off the capacitors take the same charge out again, inside the whole-pulse window.

### hoist_guard

The guard was redrawn as a different circuit, to cut the simulator's events at every clock edge (Run time with every block drawn, below). The old guard made an 80 ns pulse on each edge from a starved delay node, so every edge had a second, slow event where that node crossed an inverter's threshold. The new guard has two 1 pF hold capacitors. holda is emptied by an NMOS while clk_h is high and holdb while it is low, and each charges from its own leak of ibg/6. A clock that stops in either state leaves one of them ramping from ground, so the trip time after the last edge is the same for a clock stopped high or low. Each hold has its own sense with the old hysteresis, and a NAND raises force when either trips. There is no timed pulse, so each edge only opens one switch and closes the other.

Trip times after the last edge, on the schematic block bench (`benches/blocks/hoist_guard.sp`), old guard against new: tt 4.89 and 4.41 us, slow 6.20 and 5.72 us, fast 3.72 and 3.25 us, and at the six crossings of `tools/crossings.py` between 3.81 and 5.10 us for the new guard (stop high and stop low agree within 5 ns). Extracted, each hold carries about 78 fF more (49 fF of it metal4 over metal3 across the MIM), which lengthens the trip by about 10%, and the MIM squares were set to 22.4 um for that. The guard draws 1.58 uA from VDDA with a 1 MHz clock and 1.52 uA stopped, against 2.33 and 1.70 uA before (tt), and at most 1.65 uA at 2 MHz, fast, against 3.58 uA. While the clock runs at 0.5 MHz, each hold peaks at 0.17 to 0.22 V against a trip at 0.71 to 1.0 V.

### hoist_ls

The shifter is one cell, which hoist_dac places thirteen times. It was first drawn with its 8 um devices as four 2 um fingers, which put 25 devices in its extracted netlist against the schematic's 15, and one whole-circuit codes run took 221 s of CPU against 170 s with the schematic shifter. Every device is now one finger at its schematic width, and the latch's halves are mirrored about the cell's centre. The delay from in to out at the slow corner is 8.10 ns (the row allows 10 ns, 4% of the 250 ns half period at 2 MHz), against 6.63 ns on the schematic, and out stays at 0.57 mV with force high.

### Share sized on the extracted blocks

`make size` now runs its switch-on transients on the drawn blocks as signoff extracts them (`signoff extract signoff/hoist_stim.toml`, capacitance), and tries each trial share by redrawing the core's share devices at the trial width in the extracted netlist, with their junction areas scaled. It draws the blocks from the fixed sizes first (`make gds`), so a change of those is drawn before the share is sized. The typed wire loads of the 41-column core are gone. The share came out at 2.38% of MD's three fingers (3.05 um wide), centred between 2.28% (tt), 1.89% (ss) and 2.87% (ff), where the typed loads had given 2.66%, and the switch-on transient lands vbp at +0.5, +1.8 and -2.7 mV with it (header of `spice/hoist_sizes.spice`). The core drawn at one share extracts a little differently from one drawn at the next, so the first two runs moved the share by one 10 nm step before it repeated itself, and the committed file is the one that repeats.

### Layout failures met

- The first shifter run placed its devices inside the capacitor cell, the last cell whose extent the script had read, and Magic refused it as a circular structure. Every extent is now read before the top cell is loaded.
- The generator's n-wells reach 0.5 um below a PMOS diffusion, past a common well drawn 0.33 um below it, which left notches between devices (nwell.2a, nwell.8, hvi.5). The common well now follows the deepest device well.
- Via stacks taking a MIM's top plate down to metal3 sat 0.45 to 0.7 um from the bottom plate, where metal3 must keep 1.2 um from it and 1.34 um from capm (capm.2b_a, capm.11), in the shifter, the guard and the output switch alike.
- Magic goes on past a Tcl error, so one broken run left the previous GDS in place and signoff judged the old layout. The make rule now removes the GDS first and fails when none is written.
- With one finger a device, the shifter's NMOS row puts a line every 0.79 um, and no order of the channel tracks kept the PMOS and NMOS metal1 lines apart. The PMOS lines now drop to the tracks in metal3, and the capacitors sit over the NMOS row.
- Short metal3 drops between two via2 pads left notches in a 0.3 um line (met3.2), and via3 landing pads of 0.44 by 0.44 um were under the 0.24 um2 minimum (met3.6).
- The 20 um fingers of the output switch left diffusion more than 15 um from a tap (LU.2, LU.3). A substrate tap column and an n-tap column were added, each run through the row's tap so that their contact strips overlap it (li.3, licon.2).
- The mirror's row pitch and drain lines were fixed numbers for the 3.63 um finger. The 6.1 um finger reaches 3.2 um below its origin, so rows overlapped, drain strips crossed the gate line below, and the side columns at fixed x crossed the vss grid, shorting iref, vbp and ibg to vss. Every spacing is now taken from the drawn finger's extent.
- The guard's dummy via strips stopped 0.05 um short of a narrower join block (m1.2), and the output switch's oen_h pad sat 0.15 um from the wide iarr strap, which needs 0.28 um (m2.3ab, met2.3b).
- Magic reports that parent and child disagree on the HVI layer, as it does for the core. Both DRC decks pass on the written GDS.

## Run time with every block drawn

A clean-clone CI of the last landing took 239 CPU-minutes of user time (3025 s on 8 cores), and CI may run on a two-core machine within 120 minutes, so about 240 CPU-minutes is the wall. Drawing every block makes each transient heavier, so the cost of a whole-circuit run was taken apart first, on one codes run (tt, code 7, 47 us of simulated time) run by hand with ngspice's `rusage` from a copy of the signoff run folder, alone on the machine unless noted.

| case | user CPU | time points (accepted) | figures |
|---|---|---|---|
| sources of the last landing, as committed | 183 s | 13,069 (9,465) | reference |
| the same with `.option klu` | 163 s | 13,069 | every printed figure the same to seven digits |
| KLU and `.option bypass=1` | 144 s | 13,098 | overshoot 0.24% against 0.0002%, whole-pulse charge +0.50 pC against +0.21 pC: rejected |
| KLU and the guard replaced by a tie | 106 s | 8,529 | the guard's pulses set a third of the points |
| KLU, shifter and output switch drawn, the shifter's 8 um devices as 2 um fingers | 221 s | 12,123 | |
| the same with the schematic shifter | 170 s | 13,081 | a drawn finger costs as much as a device |
| KLU, shifter and output switch drawn, the new guard | 161 s | 8,431 | |
| every block drawn, shifter with one finger a device, new guard, as committed (commit 8f68133) | 144 s | (6,999) | the case recorded with the CI time below, `signoff sim signoff/hoist_stim.toml codes --corner tt --at code=7`, alone on the machine |

Every transient deck now sets `.option klu`, and so do the transients of the model bench and of `make size`. The operating-point decks do not. With KLU in the core's own bench, which turns each unit off in turn by `alter` and repeats the operating point, ngspice fell back to its transient operating point at the fast corner and settled in a wrong state: the worst unit read 24.4% off the mean, against 0.0019% without KLU (`signoff sim signoff/hoist_core.toml core_units --corner fast`). The full-scale bench and the model bench's operating points, DC sweeps and mismatch copies run without it too. Device bypass saves another 12% but moves the turn-on figures by more than their rows' margins, so it is not used. What is left at each clock edge is about 30 time points while the hd clock buffer and the clock shifter switch, at steps of 20 to 50 ps, and about 20 more while the step grows back to its 100 ns limit. Those are the clock path's own edges, which the benches must keep, since every shifter input sees a real driver.

The balance bench was reported to cost 1.6 times the codes bench a time point. That was not found here. The codes deck with the balance load (100 nF in series) took 52,820 Newton iterations for 13,078 points against 52,747 for 13,069, and 12% more CPU, and the whole balance run at the slow corner (KLU, 153 us) took 612 s for 41,573 points (29,617 accepted, 4.0 iterations a point), 14.7 ms a point against 12.5 ms for the codes run at tt. Its cost is its length: three times the codes run's clock edges.

The model bench costs about 6.4 CPU-minutes a corner (tt, KLU, two runs at a time): the twelve STIM entries 173 s, the six held runs 82 s, the forced-line sweeps 55 s, the mismatch copies 44 s, the operating points 18 s and the unit table 12 s. The planted fault that reran it, vbp_decoupling_mf, edited the mirror's schematic, and with the mirror drawn that slip is caught by the mirror's LVS in seconds (its schematic has one square where the layout has three), so it moved to `signoff/hoist_mirror.toml`. The fault that shows the model's teeth is now a slip in the sizing script, the vbp decoupling given one square, which the layout and the schematic both follow, so only the model's vbp landing can catch it. It still reruns the model bench at every corner. clock_shifter_forced patches hoist_dac, which no block's own bench contains, so it still reruns the three guard_clock runs, each of which now costs about as much as a codes run.

The CPU time of the CI run of commit 8f68133 (`time bash .ci/run` on a clean clone with an empty HOME and a read-only copy of the shared folder, 2026-12-21) by configuration, and by bench of hoist_stim as the sum of its runs' wall times while eight ran side by side (the model bench runs two simulations at a time, so its CPU time is up to twice its figure). The planted faults of hoist_stim took 614 s of wall time on top.

| configuration or bench | runs | time |
|---|---|---|
| `signoff run signoff/hoist_core.toml`, whole | | 2.0 CPU-minutes of user time (77 s wall) |
| `signoff run signoff/hoist_guard.toml`, whole | | 1.0 CPU-minutes of user time (21 s wall) |
| `signoff run signoff/hoist_ls.toml`, whole | | 0.3 CPU-minutes of user time (11 s wall) |
| `signoff run signoff/hoist_mirror.toml`, whole | | 1.6 CPU-minutes of user time (47 s wall) |
| `signoff run signoff/hoist_outsw.toml`, whole | | 0.4 CPU-minutes of user time (16 s wall) |
| `signoff run signoff/hoist_stim.toml`, whole | | 144.7 CPU-minutes of user time (1973 s wall) |
| hoist_stim bench stim | 3 | 47.8 minutes summed over its runs |
| hoist_stim bench codes | 9 | 26.1 minutes summed over its runs |
| hoist_stim bench model | 3 | 22.2 minutes summed over its runs |
| hoist_stim bench balance | 1 | 9.4 minutes summed over its runs |
| hoist_stim bench guard_clock | 3 | 6.9 minutes summed over its runs |
| hoist_stim bench guard_supply | 3 | 6.1 minutes summed over its runs |
| hoist_stim bench fullscale | 120 | 4.9 minutes summed over its runs |
| hoist_stim bench flow | 1 | 4.8 minutes summed over its runs |
| hoist_stim bench linearity | 40 | 3.0 minutes summed over its runs |
| hoist_stim bench compliance | 1 | 1.3 minutes summed over its runs |
| hoist_stim bench guard_powerup | 3 | 0.3 minutes summed over its runs |
| hoist_stim bench logic | 1 | 0.1 minutes summed over its runs |

On this machine one codes run at tt, code 7 takes 144 s of user time alone (the table above), against 243 s for the same run of the last landing on the machine of the review, before KLU. The CI time moves with what else the machine does: the run of commit 68fa151, the same benches with 40 fF kick capacitors, took 1586 s and 123.5 CPU-minutes of user time with nothing else running through its sign-off rows, and the run of commit 8f68133 took 2350 s and 161.3 CPU-minutes while a `make bench` (11.8 CPU-minutes) and the datasheet plots ran beside it. A last run of commit 023922b (the same circuit and benches, only documents changed), alone on the machine, took 2149 s and 153.5 CPU-minutes of user time, with hoist_stim SIGNOFF OPEN (only terminal_charge) and every block SIGNOFF PASS. So the 150 CPU-minute budget is met in one of three runs and missed by 3.5 and 11 CPU-minutes in the other two: the design sits at its edge, and the machine's own speed moves it by a quarter. The largest items that could still come down are the model bench with its fault (about 40 CPU-minutes over six runs) and the stim bench (about 48).

### Simulations side by side

The CPU time of a run depends on how many others run beside it. The same 14 us cut of the codes deck (tt, code 7) took 26 to 27 s of user time alone, 30 to 33 s with two copies at once, 34 to 38 s with four and 36 to 41 s with eight (ngspice `rusage`, 2026-12-21). Eight at once cost each run about 1.45 times its CPU time alone, and a two-core machine runs two. `.ci/run` therefore signs off with at most four simulations at a time (`signoff run -j 4`, or fewer on a smaller machine), which keeps CI well inside its 120 minutes of wall time.

The build took more CPU than it needed. Each of the 42 gm/ID sweeps of `make tables` called the kit's `.lib` section, and ngspice reads the whole library for it: 8.3 s a sweep, against 0.16 s with the section's files included one by one and a table identical to the byte. `tools/run_deck.py` now writes the section as those includes, and the tables, the share sizing and `make bench` use it. `make tables` takes 15 s of CPU instead of 6.5 minutes, and `make size` 2.2 CPU-minutes for its twelve switch-on transients, with the same tables and the same sizes.

Three more things were looked at and not kept.

- The model's entry and held transients take most of the model bench, because their 2 ns step limit sets almost all of their 1,624 time points. With a 5 ns limit they took 704 points, but the model's overshoot into 5 kOhm alone at fast moved from 0.71% to 2.02% at code 7, and the row model_overshoot read 2.03 points against 2. Rerun with 1 ns and 0.5 ns limits, the same case read 0.49% and 0.55%, so the 2 ns runs are near the answer and the 5 ns runs are not: the model multiplies the difference of two held runs by the code, and coarser steps put that difference in the wrong place. A 10 ns limit with fine steps only in the first 100 ns read 2.36%. The limit stays at 2 ns.
- At every clock edge about 40 time points fall in the 3 ns where the clock buffer, the clock shifter and the guard switch, and 25 more while the shifter's slow latch node (y, pulled up by its 1 um by 2 um PMOS) finishes rising. With the latch loads made 2 um by 0.5 um the points fell by 13%, which is not worth redrawing a shifter that every turn-on depends on. Without the sequencer's XSPICE instances ngspice stepped over the clock buffer's edge in 1 ns steps, and its output overshot to 1.9 V and rang, so the small steps are the edge's own.
- The shifter fault was aimed at the compliance run (one run at slow, 40 s) instead of the three guard_clock runs. With the fault the DAC gives no current and the compliance bench gives no value, and sign-off counts a fault as caught only when an item of its row goes from pass to fail, not when it gives no value. The fault stays on guard_clock_errors.

The stim, codes and balance decks carried a step limiter, a triangle source whose corners were to hold the step at 10 ns for 5 us around the stimulation edge. ngspice set a breakpoint at its first corner only, and the largest step inside the window was 100 ns, as everywhere else. It was removed. The codes run at slow, code 4 gave a terminal charge of -1.908228 pC against -1.908229 pC with it, and at fast, code 7 a whole-pulse charge of 0.9070738 pC against 0.9070347 pC.

The CPU time of the CI run of commit d5f577f (`time bash .ci/run` on a clean clone with an empty HOME and a read-only copy of the shared folder, 2026-12-21; nothing else ran on the machine but file edits until the planted faults, during whose last five minutes a two-thread flow run of other work ran beside it), by configuration, and by bench of hoist_stim as the sum of its runs' wall times while four ran side by side (the model bench runs two simulations at a time):

| configuration or bench | runs | time |
|---|---|---|
| `signoff run signoff/hoist_core.toml`, whole | | 1.9 CPU-minutes of user time (74 s wall) |
| `signoff run signoff/hoist_guard.toml`, whole | | 1.0 CPU-minutes of user time (23 s wall) |
| `signoff run signoff/hoist_ls.toml`, whole | | 0.4 CPU-minutes of user time (13 s wall) |
| `signoff run signoff/hoist_mirror.toml`, whole | | 1.4 CPU-minutes of user time (43 s wall) |
| `signoff run signoff/hoist_outsw.toml`, whole | | 0.3 CPU-minutes of user time (14 s wall) |
| `signoff run signoff/hoist_stim.toml`, whole | | 122.5 CPU-minutes of user time (2423 s wall) |
| hoist_stim bench stim | 3 | 37.2 minutes summed over its runs |
| hoist_stim bench codes | 9 | 18.8 minutes summed over its runs |
| hoist_stim bench model | 3 | 13.9 minutes summed over its runs |
| hoist_stim bench balance | 1 | 6.2 minutes summed over its runs |
| hoist_stim bench guard_clock | 3 | 4.3 minutes summed over its runs |
| hoist_stim bench guard_supply | 3 | 4.0 minutes summed over its runs |
| hoist_stim bench flow | 1 | 3.0 minutes summed over its runs |
| hoist_stim bench fullscale | 120 | 2.7 minutes summed over its runs |
| hoist_stim bench linearity | 40 | 2.3 minutes summed over its runs |
| hoist_stim bench compliance | 1 | 0.9 minutes summed over its runs |
| hoist_stim bench guard_powerup | 3 | 0.2 minutes summed over its runs |
| hoist_stim bench logic | 1 | 0.1 minutes summed over its runs |
| hoist_stim faults: the model bench at three corners, three guard_clock runs, the logic bench | 7 | 753 s of wall time |

The whole run took 2661 s and 131.0 CPU-minutes of user time. Every block configuration ended SIGNOFF PASS, and hoist_stim SIGNOFF OPEN with only terminal_charge failing, its three faults caught. On this machine, the same day, one codes run at tt, code 7 (`signoff sim signoff/hoist_stim.toml codes --corner tt --at code=7`, alone on the machine) took 172 s of user time, against 243 s on the machine of the review before KLU and 144 s here earlier in the day, so a reader can scale the CI time by the ratio of that run on another machine. The run before it, of commit 2c74455 with the shifter fault aimed at compliance (the only difference), took 2370 s and 110.1 CPU-minutes, with its stim runs at 27.0 minutes together against 37.2 here: the machine's speed still moves the total by about a sixth, and those two runs left 19 to 40 of the budget's 150 CPU-minutes in hand.

A clean-clone `.ci/run` of commit 77b27e8 (since d5f577f only documents changed, nothing that CI builds or simulates), in a scratch folder beside a read-only copy of the shared folder, with an empty HOME, took 2957 s and 148.2 CPU-minutes of user time on 8 cores (`time bash .ci/run`, 2026-12-22), with nothing else on the machine. Every block configuration ended SIGNOFF PASS, their lock items passed, and hoist_stim ended SIGNOFF OPEN with only terminal_charge, its three faults caught. An earlier run of commit e44b01f the same day, the same sources but with no shared folder beside the clone (so the lock items read not applicable), took 2720 s and 135.7 CPU-minutes. One codes run at tt, code 7 (`signoff sim signoff/hoist_stim.toml codes --corner tt --at code=7`, alone on the machine, between the two) took 164.6 s of user time. The same sources thus moved by 12.5 CPU-minutes from one run to the next, and the later run left 1.8 CPU-minutes of the 150 in hand: on a day when this machine runs slow, the budget is met only just.

## Model mismatch inputs

The model record of full scale over mismatch read 0.74 to 0.88% one sigma where the 40 transistor samples of the full-scale row read 0.94 to 1.11%. Its inputs came from 40 separate copies each of a unit, of MD with its cascodes and of the NMOS pair, and MD carries most of the random error, so the 11% uncertainty of a 40-copy sigma on MD alone could explain much of it (an earlier run with other seeds had put MD at 0.96 to 1.04%). The model bench now runs 400 copies of MD (in decks of 60, each with its own seed, about 30 s more a corner) and keeps 40 of the unit and of the pair. In the `.ci/run` of commit 8f68133 that gave MD 0.84% (tt), 0.92% (slow) and 0.78% (fast), and the model record (`model/records.py` on that run's parameters, the Model records) gives 0.899%, 0.979% and 0.830% of full scale. The 40 transistor samples of the same run read 0.869%, 0.940% and 0.807%, so the model is 3 to 4% above them at every corner.

The first clean-clone run of this change had put `.option klu` in the full-scale bench's operating point too, and its 40 samples then read 1.02%, 1.11% and 0.94%, which made the model look 12% low. The same circuit without KLU gave the figures above. Full scale over mismatch is an operating point, which KLU is not needed for, and it now runs without it (Run time with every block drawn).
