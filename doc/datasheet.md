# HOIST-stim datasheet

HOIST-stim is the stimulation current DAC of a sub-millimetre, wirelessly powered peripheral nerve stimulator on SKY130. A 3-bit code turns on up to seven 50 uA PMOS cascode units, so the electrode gets 50 uA per code step and 350 uA at code 7. Each unit mirrors the 10 uA reference five times. A 1.8 V sequencer steps every pulse through setup, stimulation, an interphase gap and a short to ground, and thirteen level shifters carry its outputs and the clock into the 3.3 V analog domain.

What sets the design apart is how the units turn on. When a unit switches on, its current-source device M1 gives up channel and overlap charge to the shared gate line vbp. During setup we lift vbp slightly with a replica of the diode branch, switched in by binary segments of one, two and four unit shares, so that the charge lands vbp on its bias instead of below it. The cascode gate line vbc gets the opposite treatment. The M2 gates falling from VDDA would lift it, so a capacitor per unit share on each pre-bias segment pulls the same charge back out at the same edge.

## Block diagram

```
             vbp, vbc                on_h[6:0]               oen_h, shtn_h
 iref --> hoist_mirror --------> hoist_array --iarr--> hoist_outsw ------> iout
              |  vbp, vbc            ^                        ^
              +--------------> hoist_prebias (pre_h[2:0])     |
              |  ibg                 ^                        |
              +--> hoist_guard --force--> level shifters      |
                        ^ clk_h                               |
 clk rst_n start stop code[2:0] --> hoist_seq (1.8 V) --> hoist_ls x13 --+
                                      tmo
```

hoist_array and hoist_prebias, with the diode branch MD that sets vbp, form hoist_core, the block that is drawn. hoist_dac is the analog top (mirror, core, output switch, guard and the thirteen shifters). hoist_seq is SystemVerilog and is integrated beside it in the 1.8 V domain.

| block | contents |
|---|---|
| hoist_mirror | NMOS input diode, the 30 uA MD sink and the 10 uA sinks in 1 uA fingers at L = 20 um, the stacked replicas that set vbc (units) and vbcd (MD cascode), the vbc cancellation capacitors, the 1 uA guard bias ibg, 5.4 pF decoupling on vbp and on vbc, 331.4 um by 123.5 um |
| hoist_core | MD (three unit fingers at 30 uA, each with its cascode, diode-connected at vbp), the array and the pre-bias replica, common-centroid with dummies, 149.4 um by 66.0 um |
| hoist_array | seven units of five M1 and M2 finger pairs, each M2 gate taken to vbc by a transmission gate or pulled to VDDA |
| hoist_prebias | replica shares of the MD branch in segments of one, two and four unit shares, joined to vbp in setup |
| hoist_outsw | output transmission gate from iarr to iout (PMOS 140 um, NMOS 30 um), two 30 fF capacitors from oen_h to iarr and iout that return the PMOS gate's kick, NMOS short from iout to ground, iarr clamp, 15.2 um by 22.9 um |
| hoist_guard | clock-present detector that drives force high 3 to 8 us after the last clock edge, with two 1 pF hold capacitors, each emptied in one clock phase, 75.8 um by 60.4 um |
| hoist_ls | cross-coupled 1.8 V to VDDA shifter whose output goes low when force is high, 13.4 um by 16.8 um, placed thirteen times |
| hoist_seq | pulse sequencer, sky130_fd_sc_hd |

Every analog block is drawn, each by its own script under `layout/`, and each passes its own sign-off (DRC in both decks, LVS, and one row on the block alone, below). hoist_dac, which places the blocks and the thirteen shifters, is not drawn: it is a netlist with estimated wire loads for the routes between the blocks, so an integrator places and routes the five blocks.

## Pins

hoist_dac:

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | VDDA | analog supply, 3.3 V |
| vddd | supply | VDD | logic supply of the shifter input stages, 1.8 V |
| vss | ground | | common ground of both domains |
| iref | input | VDDA | 10 uA reference, flowing into the pin (NMOS diode to vss) |
| iout | output | VDDA | stimulation current to the electrode, sourced while oen is high |
| clk | input | VDD | the sequencer clock, seen by the guard through a shifter that is never forced |
| on0 to on6 | input | VDD | unit enables, thermometer code, from hoist_seq on[6:0] |
| pre0 to pre2 | input | VDD | pre-bias segments of one, two and four unit shares, from hoist_seq pre[2:0] |
| oen | input | VDD | high closes the output switch from iarr to iout |
| shtn | input | VDD | low closes the short from iout to ground |

hoist_seq (VDD and ground of sky130_fd_sc_hd):

| pin | direction | domain | function |
|---|---|---|---|
| clk | input | VDD | clock, 1 MHz nominal |
| rst_n | input | VDD | asynchronous reset to IDLE, active low |
| start | input | VDD | synchronous level that starts a pulse, taken only after start was seen low in IDLE |
| stop | input | VDD | synchronous level that ends STIM (in SETUP it goes straight to SHORT), and wins over a start on the same edge |
| code[2:0] | input | VDD | number of units, sampled on the start edge |
| on[6:0] | output | VDD | thermometer of the code during STIM |
| pre[2:0] | output | VDD | the code during SETUP |
| oen | output | VDD | high during STIM and for one clock after it |
| shtn | output | VDD | high from the last SETUP clock to the end of GAP |
| tmo | output | VDD | set when the 1024-clock timeout ended STIM, held until the next start is taken |

Connect each hoist_seq output to the hoist_dac input of the same name, and the same clock to both. In the testbenches every logic output reaches hoist_dac through a sky130_fd_sc_hd__buf_2, and the clock too.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V | |
| VDD | 1.62 | 1.8 | 1.98 | V | |
| temperature | -20 | 27 | 85 | C | |
| reference current into iref | | 10 | | uA | from the bench and not trimmed, fed through 50 MOhm in the testbenches |
| clock | 0.5 | 1 | 2 | MHz | every testbench runs at 1 MHz, and the flow constrains hoist_seq at 400 ns |
| output voltage | 0 | | VDDA - 0.7 | V | compliance range, 2.3 V at VDDA = 3.0 V |
| STIM length | 1 | | 1024 | clocks | set by stop, cut off by the timeout |
| code | 0 | | 7 | | |

The testbench load is 5 kOhm in parallel with 10 pF, and the balance bench adds 100 nF in series. The corners are tt (3.3 V, VDD 1.8 V, 27 C), slow (ss, 3.0 V, VDD 1.62 V, -20 C, high R and C) and fast (ff, 3.6 V, VDD 1.98 V, 85 C, low R and C).

## Pulse timing

Counted in rising clock edges, where E0 is the edge that takes the start:

```
edge            E0                    E16     E17               Es            Es+10               Es+10+S
                |                       |     |                 |             |                   |
state     IDLE  | SETUP, 17                   | STIM, N         | GAP, 10     | SHORT, S          | IDLE
                 _____________________________
pre[2:0]  ______/ code                        \___________________________________________________________
                                               _________________
on[6:0]   ____________________________________/ therm(code)     \_________________________________________
                                               ___________________
oen       ____________________________________/                   \_______________________________________
                                         _____________________________________
shtn      ______________________________/                                     \___________________________
                                               _________________
iout      ____________________________________/ code x 50 uA    \_________________________________________
```

SETUP lasts 17 clocks with pre at the code. shtn rises on the last SETUP clock (E16), so the short is open one clock before the output switch closes, and the two are never on together. STIM lasts N clocks, until the edge Es that sees stop. The units turn off at Es, and oen stays high until Es+1, so the units' turn-off tail and the charge left on iarr still reach the electrode instead of the clamp. No unit is on by then, so no current flows in the rest of GAP. GAP lasts 10 clocks with the short still open, and SHORT lasts S clocks, the longer of 100 and N. The short stays closed in IDLE as well. The unit current follows the clock edge by about 4.5 ns at both ends of STIM (schematic, see the design notes).

If no stop arrives, the timeout ends STIM at E17 + 1024. The units turn off on that edge and oen one clock later, then the short closes one clock after oen opens (a gap of two clocks), SHORT lasts 1024 clocks, and tmo stays high until the next start is taken. A stop during SETUP goes to SHORT for 100 clocks without stimulating.

As an example, the stim testbench runs a 1 MHz clock with the start taken at 5.5 us. STIM starts at 22.5 us, stop is seen at 122.5 us (N = 100), oen opens at 123.5 us and SHORT runs from 132.5 us to 232.5 us.

## Electrical characteristics

The figures come from the runs below. "Extracted blocks" means every analog block (hoist_mirror, hoist_core, hoist_outsw, hoist_guard and the thirteen hoist_ls) as extracted from its layout by Magic with capacitance, joined by hoist_dac's estimated wire loads, with hoist_seq in Icarus through d_cosim.

| run | command | circuit |
|---|---|---|
| S | `signoff run signoff/hoist_stim.toml`, whole, in `.ci/run` on a clean clone of commit 8f68133, SIGNOFF OPEN | extracted blocks |
| B | `signoff run signoff/BLOCK.toml` for each of the five blocks in the same `.ci/run`, each SIGNOFF PASS | the block alone, extracted with resistance and capacitance (core, mirror, output switch) or capacitance (guard, shifter) |
| M | the model bench of run S (`tools/model_bench.py`) | block runs on the extracted blocks, and the model fitted to them |
| F | the flow bench of run S (`flow/run.sh`) | hoist_seq through the stock OpenROAD flow |
| R | `make records` (`model/records.py`) on the parameters of run M, written to the Model records | the model, and DC runs of the extracted blocks |

Figures of runs S and B are the printed values rounded to three significant digits (four for the settled current), and those of runs M, F and R are as printed. The min and max columns are the extremes over the slow and fast corners, or over the samples or codes named, and typ is the tt value. Where a row is held at one corner only, its figure is in the max column.

| parameter | conditions | limit | min | typ | max | unit | status | source | run |
|---|---|---|---|---|---|---|---|---|---|
| full-scale error | code 7, against 35 x iref | within 5 (stretch 2) | +0.157 (slow) | +0.341 | +0.516 (fast) | % | met, stretch met | extracted blocks | S |
| settled output current | code 7 |  | 351.9 (slow) | 352.8 | 353.6 (fast) | uA | printed, no row | extracted blocks | S |
| full scale over mismatch | code 7, output at 2.3 V, controls held, 40 mismatch samples, mean minus and plus three sigma | within 5 | -2.90 (slow) | -2.45, +2.77 | +2.78 (fast) | % | met | extracted blocks | S |
| full-scale error, one sigma | the same 40 samples | 1.1 (budget, no row) | 0.807 (fast) | 0.869 | 0.94 (slow) | % | within the budget | extracted blocks | S |
| full-scale error, one sigma | 10,000 model dies | 1.1 (budget, no row) | 0.83 (fast) | 0.90 | 0.98 (slow) | % | within the budget, 3 to 4% above the samples | model | R |
| dies with full scale within 5% | the same 10,000 dies |  | 100.00 | 100.00 | 100.00 | % | no row | model | R |
| full-scale span over VDDA | DC, code 7, VDDA 3.0 to 3.6 V at each corner's temperature | | 0.21 (fast) | 0.22 | 0.24 (slow) | % | no row | extracted blocks | R |
| full-scale span over temperature | DC, code 7, -20 to 85 C at each corner's VDDA | | 0.05 (fast) | 0.06 | 0.08 (slow) | % | no row | extracted blocks | R |
| INL | 40 mismatch samples, slow, output at 2.3 V, controls held | at most 0.3 | 0.00526 (sample 4) |  | 0.0339 (sample 39) | LSB | met | extracted blocks | S |
| DNL | 40 mismatch samples, slow, output at 2.3 V, controls held | at most 0.3 | 0.00457 (sample 4) |  | 0.0186 (sample 39) | LSB | met | extracted blocks | S |
| compliance | code 7, 0 V to VDDA - 0.7 V against the current at 0.5 V, slow | at most 1 |  |  | 0.362 (slow) | % | met | extracted blocks | S |
| turn-on overshoot | code 7, resistor current | at most 8 (stretch 4) | 0.000202 (fast) | 0.000177 | 0.0011 (slow) | % | met, stretch met | extracted blocks | S |
| turn-on overshoot | codes 1 and 4 | at most 8 | 0.0002 (fast, code 4) | 0.00324, 0.00276 | 0.00638 (slow, code 4) | % | met | extracted blocks | S |
| settling within 1% | code 7, held at slow | at most 5 | 0.258 (fast) | 0.264 | 0.265 (slow) | us | met | extracted blocks | S |
| settling within 1% | codes 1 and 4 | at most 5 | 0.246 (fast, code 1) | 0.249, 0.251 | 0.257 (slow, code 4) | us | met | extracted blocks | S |
| quiescent current | VDDA and VDD, output off, worst of idle, setup and gap, held at tt | at most 60 | 52.6 (slow) | 52.8 | 53.1 (fast) | uA | met | extracted blocks | S |
| whole-pulse charge | 20 us of STIM, terminal current to 3 us after stop, less the settled current times the STIM length, codes 1, 4 and 7 | within 1 | +0.124 (fast, code 1) | 0.15, 0.358, 0.545 | +0.907 (fast, code 7) | pC | met | extracted blocks | S |
| terminal charge | code 7, first 5 us of STIM, against the settled current | within 2 | -3.84 (slow) | -3.23 | -2.52 (fast) | pC | **not met**, out of reach | extracted blocks | S |
| terminal charge | codes 1 and 4, first 5 us of STIM | within 2 | -1.91 (slow, code 4) | -0.293, -1.71 | -0.274 (fast, code 1) | pC | met | extracted blocks | S |
| terminal current peak | code 7, above the settled current |  | 0.989 (slow) | 4.81 | 12.8 (fast) | % | printed, no row | extracted blocks | S |
| terminal current peak | codes 1 and 4, above the settled current |  | 38.7 (slow, code 4) | 565, 63.6 | 603 (fast, code 1) | % | printed, no row | extracted blocks | S |
| vbp landing | code 7, 20 ns to 2 us after the STIM edge | within 5 | -4.04 (fast) | +1.05 | +2.45 (slow) | mV | met | extracted blocks | S |
| vbp landing | codes 1 and 4 | within 5 | -1.58 (fast, code 4) | -0.51, +0.72 | +2.3 (slow, code 4) | mV | met | extracted blocks | S |
| vbc step | code 7 | within 25 (budget, no row) | -33.1 (fast) | -32.9 | -31.3 (slow) | mV | past the budget | extracted blocks | S |
| function checks | whole circuit with the sequencer, code 7 and codes 1 and 4 | 0 failed | 0 | 0 | 0 |  | met | extracted blocks | S |
| guard trip, clock stopped | 5 us into STIM, after the last clock edge | 3 to 8 | 4.6 (fast) | 5.88 | 7.27 (slow) | us | met | extracted blocks | S |
| guard trip, VDD lost | VDD falls in 1 us, 5 us into STIM | 3 to 8 | 4.6 (fast) | 5.89 | 6.83 (slow) | us | met | extracted blocks | S |
| load current after a trip | clock stopped, from 1 us after the trip | at most 1 | 2.47e-06 (slow) | 2.88e-06 | 4.22e-06 (fast) | uA | met | extracted blocks | S |
| load current after a trip | VDD lost, from 1 us after the trip | at most 1 | 8.11e-07 (slow) | 9.37e-07 | 1.12e-06 (fast) | uA | met | extracted blocks | S |
| power-up | VDDA ramped in 10 us with VDD at 0 V, largest load current | 0 errors (force low, or load above 1 uA) | 0.0357 (slow) | 0.0464 | 0.0518 (fast) | uA | met, 0 errors | extracted blocks | S |
| charge balance | 20 us of code 7 into 100 nF in series with the load, charge left after SHORT against an ideal short, slow | within 1 |  |  | +0.63 (slow) | points | met | extracted blocks | S |
| terminal current in GAP | from 1 us after the output switch opens, slow | at most 1 |  |  | 0.182 (slow) | uA | met | extracted blocks | S |
| unit match | worst unit against the mean, output at 2.3 V, no mismatch | at most 0.5 | 0.00185 (fast) | 0.00198 | 0.00203 (slow) | % | met | hoist_core extracted with resistance | B |
| sink match | worst of MD's sink, the vbc and vbcd sinks and ibg against their ratio to the reference, each at its own drain voltage, no mismatch | at most 0.5 | 0.22 (slow) | 0.326 | 0.431 (fast) | % | met | hoist_mirror extracted with resistance | B |
| switch drop | 350 uA from iarr to iout, output at 0 V and at VDDA - 0.7 V, the larger | at most 35 | 30.4 (fast) | 28.3 | 31.1 (slow) | mV | met | hoist_outsw extracted with resistance | B |
| guard trip, block | after the last clk_h edge, clock stopped high and low, twelve shifters on force | 3 to 8 | 3.65 (fast) | 4.92, 4.85 | 6.28 (slow) | us | met | hoist_guard extracted | B |
| shifter delay | in to out, out and outb each into 0.3 pF, slow | at most 10 |  |  | 8.1 (slow) | ns | met | hoist_ls extracted | B |
| shifter forced | highest out while force is high, slow | at most 0.3 |  |  | 0.000573 (slow) | V | met | hoist_ls extracted | B |
| DRC and LVS of every block | KLayout deck and Magic full rules, netgen | clean, matched |  |  |  |  | no violation, every block matched | drawn layouts | B |
| model against transistor overshoot | 12 STIM entries per corner (codes 1, 4 and 7, pre-bias on and off, with and without 10 pF) | at most 2 | 0.591 (slow) | 0.8292 | 0.7657 (fast) | pp | met | model against extracted blocks | M |
| model against transistor terminal charge | the same 12 entries, first 1.5 us | at most 1 | 0.3295 (fast) | 0.5377 | 0.5641 (slow) | pC | met | model against extracted blocks | M |
| model vbp landing | worst of codes 1 to 7, pre-bias on, bench load | within 5 | -2.051 (fast) | +1.268 | +3.762 (slow) | mV | met | model | M |
| sequencer bench | self-checking bench in Icarus | 0 failed |  | 0 of 231,758 checks |  |  | met | RTL | S |
| reset test | output bits unknown after reset, Icarus | 0 |  | 0 |  |  | met | RTL | S |
| flow route | DRC markers left by the detailed router | 0 |  | 0 |  |  | met | hoist_seq layout | F |
| flow setup slack | ss_n40C_1v60 and ff_n40C_1v95, 5% derate, 400 ns clock | at least 0 | 196.598 (slow) |  | 199.102 (fast) | ns | met | hoist_seq layout | F |
| flow hold slack | as above | at least 0 | 0.299 (fast) |  | 0.978 (slow) | ns | met | hoist_seq layout | F |

A pulse of one clock at code 7 carries the same error as the 20 us pulse, because the turn-on and the turn-off both settle within a clock. On the schematic a one-clock pulse delivered 0.61 to 1.21 pC more than its settled current times 1 us, against 0.74 to 1.22 pC for the 20 us pulse of the same deck (design notes, Whole-pulse charge). With the extracted blocks' 20 us figures above, a one-clock pulse at code 7 is within about 0.3% of its 350 pC.

In the charge balance run, 82.5% of the pulse charge is left on the 100 nF at the end of SHORT, against 81.9% for an ideal short. Most of it is not the DAC's doing, because the electrode discharges through the 5 kOhm with a 500 us time constant. The short stays closed in IDLE, so the electrode keeps balancing between pulses.

## Curves

The turn-on at codes 1, 4 and 7 into the bench load, on the extracted blocks (solid) and from the model (dashed), with the pre-bias on. These are the STIM entries of run M, where the shifters are driven directly and the STIM edge is at 1.1 us. The resistor current is what the electrode sees, and the terminal current is the current at the DAC pin, including the charge of the 10 pF. The first 10 ns of the terminal current hold the delay to the unit current and the spike of the output switch, both of which the terminal charge row counts.

![turn-on, tt](datasheet/turn_on_tt.png)

![turn-on, slow](datasheet/turn_on_slow.png)

![turn-on, fast](datasheet/turn_on_fast.png)

Output current at code 7 against the output voltage, from the compliance bench of run S at the slow corner (extracted blocks). The short spikes every microsecond are the edges of the running clock, which keeps the guard released during the sweep, and they are part of the 0.363% figure.

![compliance](datasheet/compliance.png)

INL and DNL of the 40 mismatch samples of run S at the slow corner, output at 2.3 V (extracted blocks, mismatch on every device). The linearity bench holds the shifter outputs with sources, as the full-scale bench does, so it runs without the clock.

![INL and DNL](datasheet/linearity.png)

The drawn blocks at one scale, plotted by `make layout` (`layout/plot_blocks.py`). In hoist_core, MD's three fingers take the three centre columns and each unit's five columns are placed so that their positions, counted from MD's middle finger, sum to zero. In hoist_mirror, the input diode and MD's sink take the forty places nearest the centre of the NMOS bank, under the six decoupling squares. The design notes give the arrangements.

![the drawn blocks](blocks.png)

The PNGs under `doc/datasheet` are written by `make plots` (`tools/plot_datasheet.py`, which needs matplotlib), from the folders of runs S and M.

## Safety behaviour

Every shifter output is low when force is high, and low is the safe state of every control: units off, pre-bias segments out, output switch open and short closed. That is why the short is shifted as shtn. hoist_guard holds force high at power-up and drives it high again 3 to 8 us after the last clock edge, so a stopped clock, a lost VDD or a shifter latched in a random state never leaves current flowing. The clock's own shifter is never forced, so the guard always sees the clock. The figures are in the guard rows above. With the clock stopped in STIM, the load current from 1 us after the trip is at most 4.22e-6 uA, and with VDD lost at most 1.12e-6 uA (run S).

The sequencer ends STIM on its own after 1024 clocks without a stop. It then opens the output switch one clock later and closes the short one clock after that, holds the short for as many clocks as STIM lasted, and sets tmo until the next start. The timeout needs the clock, which is why the guard is there.

The short closes iout to ground whenever shtn_h is low, which is in IDLE, in SHORT and whenever force is high. iarr is clamped to ground while the short is closed and released with it, one clock before STIM, so the output switch never closes onto a charged node.

At power-up each shifter comes up with its output low, set by two 20 fF capacitors on its latch, and force is high, so nothing flows until the clock runs and the sequencer drives oen. With VDDA ramped over 10 us and VDD held at 0 V, the load current stayed below 0.052 uA at every corner (run S). rst_n is asynchronous, and the Icarus reset test finds no unknown output bit after it.

With no reference current, the NMOS sinks carry nothing, vbp rises to VDDA and the units are off. The guard's 1 uA bias ibg also comes from the reference, so its trip time is not defined then. No testbench runs without the reference, so this case is by design and has not been simulated.

## Changes from the 65 nm design

The architecture, seven thermometer units with a pre-biased gate line, comes from a 65 nm design with a 2.5 V analog domain. Moving it to SKY130 changed the supply, and the failing cases found while reviewing and building it here (see the design review and the design notes) added the other points below.

- The analog domain is VDDA = 3.3 V (3.0 to 3.6 V) on g5v0d10v5 devices, because 1.8 V MOS cannot hold the electrode compliance of 0 V to VDDA - 0.7 V. The logic stays at 1.8 V on sky130_fd_sc_hd, which brings in the thirteen level shifters.
- A clock guard was added. Stop and the timeout both need the clock, so a clock that stopped in STIM would have left 350 uA flowing. Every shifter takes force from the guard, and low outputs mean safe.
- The vbc kick is cancelled. The seven M2 gates falling from VDDA onto vbc lifted it by 237 mV in the first cut (schematic), and the units started about 30% low. One 40 fF MIM per unit share from vbc to each pre_h segment pulls the charge back out. With the mirror drawn, the wiring of those capacitors adds to them, and the step is now -31.3 to -33.1 mV at code 7 (run S), past the plan's 25 mV budget in the direction that turns the units on a little harder, which helps the terminal charge. The MD cascode takes its gate from a second replica, vbcd, so what remains of the kick never reaches the vbp diode.
- The output has a clamp. iarr floated near 2 V with the output off, and closing the output switch dumped it into the load (2.85 mA for about 1 ns at tt in the first cut). An NMOS now holds iarr at ground while the short is closed.
- The NMOS mirror is long. The input diode, the sinks and the guard bias are matched 1 uA fingers at L = 20 um, which sets the random full-scale error of the NMOS pair and its VDS error. With L = 4 um the fast corner gave +2.12% full scale, past the 2% stretch row, and at L = 12 um a sink 1.4 V above the diode's drain voltage read 0.68% off its ratio at the fast corner, past the mirror's own 0.5% row.
- MD runs at three times the reference, as three unit fingers at 30 uA with a 30 uA sink. A single finger at 10 uA left about one die in a hundred past 5% full scale. Series strings of unit fingers read 6 to 10 points high, and longer fingers grew the turn-on kick with the area, so MD takes more current instead. The quiescent current rises by 20 uA, and vbp recovers from the turn-on three times as fast.
- The output switch's PMOS is 140 um, so the switch drops at most 35 mV at 350 uA at VDDA - 0.7 V, the headroom budget's share (60 um dropped 62 mV at the slow corner). Two 30 fF capacitors from oen_h, one to iarr and one to iout, return the charge that the wider gate pulls out of both at switch-on.
- The clock guard has no timed pulse. Two hold capacitors are each emptied in one clock phase, so every clock edge is one event for the simulator and for the circuit, and the guard draws less current than the pulsed one.
- oen falls one clock after the units, so the units' turn-off tail and the charge on iarr reach the electrode. With oen falling with the units, a 20 us pulse at code 7 delivered 3.3 pC less than its settled current times its length at the slow corner.
- The M2 gate switch to vbc is a transmission gate, because vbc is near 1.3 V at the slow corner and a PMOS whose well is at VDDA cannot pass it.
- M1 is 2 um long and M2 1 um. With 1 um and 0.5 um the compliance bench gave 2.8% droop. Every unit is five fingers of exactly the MD finger, because one wide device fell into another bin of the kit's model and came out 6% low.
- The pre-bias share is sized from switch-on transients of the drawn blocks, extracted, at tt, ss and ff (`make size`) and takes the middle of the three, 2.39% of MD's three fingers. A share sized from one unit's charge overcorrected by 14 to 25 mV.
- SHORT lasts the longer of 100 clocks and the STIM before it, and the short stays closed in IDLE, because the electrode discharges through the tissue resistance and 100 clocks would return too little of a long pulse's charge.

## Stability and start-up

No block contains a feedback amplifier, and no block is self-biased. Every bias current is a copy of the reference, so there is no start-up circuit and no loop to compensate. The table says what sets each block's state.

| block | what holds its state | how fast it recovers, or how it starts |
|---|---|---|
| hoist_mirror | diode-connected nodes only, each with its decoupling: vbp on MD through its cascodes, vbc and vbcd on their replicas | vbp time constant 45.37 ns (tt), 44.57 ns (slow), 45.97 ns (fast), vbc 277.5 ns, 281.1 ns and 272.8 ns (run M), against the 0.5 us of the settling budget at the slow corner |
| hoist_prebias | joins the vbp diode in setup | lifts vbp by 21.1 mV (tt), 20.7 mV (slow) and 21.2 mV (fast) at code 7 (run M, summary printed by `model/hoist_model.py`) |
| hoist_core, hoist_array | open-loop cascode current sources | settled within 1% in 0.265 us at the slow corner (run S) |
| hoist_outsw | switches only | |
| hoist_guard | two hold capacitors, each emptied by a switch in one clock phase against a leak from ibg, with one device in each sense that adds hysteresis once force is high | its hold capacitors sit on VDDA, so force comes up high with VDDA (power-up row) |
| hoist_ls | cross-coupled latch, bistable by design | comes up with its output low, set by two 20 fF capacitors, and force drives it low |
| hoist_seq | registers | asynchronous reset to IDLE |

The line capacitances behind those time constants, taken by the model bench at code 7, are 10.8 pF on vbp and 7.1 pF on vbc at tt, more than the 5.4 pF of decoupling because of the gates and wiring on each line.

## Rows not met

This is the entry of `signoff/pending` after run S, with its best figure.

| entry | state | best figure |
|---|---|---|
| hoist_stim:spec:terminal_charge | not met after three recorded attempts, marked out of reach (its records in `doc/records/terminal_charge`) | -3.84 pC at slow, -3.23 pC at tt and -2.52 pC at fast against 2 pC (run S) |

About half of the terminal charge is spent in the first 5 ns, the delay from the clock edge to the unit current (about 4.5 ns of 350 uA), and most of the rest charges the DAC's own output node (design notes, Terminal charge, schematic). The end of STIM returns the delay, since the units turn off as late after the stop edge as they turned on after the entry, and oen now stays closed for a clock after the units, so the output node's charge reaches the electrode too. That is why the whole-pulse row, which a user of a short pulse sees, is met within 0.91 pC at every code and corner while the first 5 us miss 2 pC. The model puts the terminal charge over its shorter 1.5 us window past -2 pC from code 6 at tt and slow (run M), so by the model code 6, which no transistor bench runs, misses that row as well, and code 5 at slow is within 0.04 pC of it. Codes 1 and 4 meet it.

Full scale over mismatch is met at every corner. The 40 mismatch samples of run S give 0.869% (tt), 0.940% (slow) and 0.807% (fast) one sigma, within the plan's 1.1% budget, and the model record gives 0.90% (tt), 0.98% (slow) and 0.83% (fast) over 10,000 dies with every die within 5% (run R), 3 to 4% above the samples. The model's one-sigma inputs come from 400 copies of MD and 40 each of a unit and of the NMOS pair, which put MD at 0.78 to 0.92% and the pair at 0.17 to 0.22% (block runs of run M, design notes, Model mismatch inputs).

No testbench runs a clock other than 1 MHz or runs without the reference current.
