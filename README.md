# HOIST-stim

HOIST-stim is the stimulation current DAC of a sub-millimetre, wirelessly powered peripheral nerve stimulator, on SKY130. Seven thermometer-decoded 50 uA PMOS cascode units source up to 350 uA (code 7) into the electrode, mirrored from a 10 uA bench reference. A sequencer steps each pulse through setup, stimulation, an interphase gap and a short to ground.

The unit gate line vbp is held slightly high during setup by a replica of the diode branch, switched in by binary segments of one, two and four unit shares. When the units turn on, each gate gives up its channel and overlap charge to vbp, and that charge lands the line on its bias instead of below it. The cascode gate line vbc gets the opposite treatment: the M2 gates falling from VDDA would lift it, so a capacitor per unit share on each pre-bias segment pulls the same charge back out at the same edge. iarr is clamped to ground until the short opens, so the output switch never closes onto a charged node, and the output switch opens one clock after the units turn off, so the units' tail and iarr's own charge reach the electrode. A stopped clock, a lost logic supply or an odd command never leaves current flowing: a clock-present guard forces every level shifter to its safe state, in which the units are off, the output switch is open and the short is closed.

The diode branch MD runs at three times the reference, as three unit fingers at 30 uA in the centre of the array's common centroid. That triples its matching area without a new device, so full scale holds 5% over mismatch, and it recovers vbp from the turn-on three times as fast, so at the tt, slow and fast corners a short pulse delivers the charge that its code asks for within 1 pC. It does not hold over the whole of the specification's ranges: with slow transistors at 85 C and VDDA at 3.0 V, or with typical transistors at 85 C and VDDA at 3.6 V, a 20 us pulse at code 7 delivers more than 1 pC over its charge (extracted blocks, in runs that none of the project's benches makes).

The short stays closed in IDLE as well as in SHORT, so an electrode that the SHORT phase leaves partly charged (it discharges through the tissue resistance, about 82% left after 100 us into 100 nF and 5 kOhm) goes on balancing between pulses.

The analog rail VDDA is 3.3 V (3.0 to 3.6 V) on g5v0d10v5 devices, the sequencer runs on VDD = 1.8 V (1.62 to 1.98 V) in sky130_fd_sc_hd, and the temperature range is -20 to 85 C.

## Blocks

```
             vbp, vbc               on_h[6:0]               oen_h, shtn_h
 iref --> hoist_mirror --------> hoist_array --iarr--> hoist_outsw ------> iout
              |  vbp, vbc            ^                        ^
              +--------------> hoist_prebias (pre_h[2:0])     |
              |  ibg                 ^                        |
              +--> hoist_guard --force--> level shifters      |
                        ^ clk_h                               |
 clk rst_n start stop code[2:0] --> hoist_seq (1.8 V) --> hoist_ls x13 --+
                                      tmo
```

| block | file | contents |
|---|---|---|
| hoist_mirror | `spice/hoist_mirror.spice` | NMOS input diode, MD's 30 uA sink and the 10 uA sinks at L = 20 um, stacked replicas setting vbc (units) and vbcd (MD cascode), vbc kick cancellation capacitors on the pre-bias segments, 1 uA guard bias, vbp and vbc decoupling, drawn by `layout/hoist_mirror.tcl` |
| hoist_prebias | `spice/hoist_prebias.spice` | replica of the MD branch in segments of one, two and four unit shares, joined to the vbp diode node during setup |
| hoist_array | `spice/hoist_array.spice` | seven units of five M1 and M2 finger pairs, M2 gate switched to vbc by a transmission gate or pulled to VDDA, dummy fingers |
| hoist_outsw | `spice/hoist_outsw.spice` | output transmission gate (PMOS 140 um, NMOS 30 um) with two 30 fF capacitors from oen_h to iarr and iout that return the PMOS gate's kick, NMOS short closed while shtn_h is low, iarr clamp released with the short, drawn by `layout/hoist_outsw.tcl` |
| hoist_guard | `spice/hoist_guard.spice` | clock-present detector with two 1 pF hold capacitors, each emptied in one clock phase and charged by a leak from ibg, force high at power-up and 3 to 8 us after the last clock edge, drawn by `layout/hoist_guard.tcl` |
| hoist_ls | `spice/hoist_ls.spice` | cross-coupled 1.8 V to VDDA shifter, force drives out low, drawn by `layout/hoist_ls.tcl` as one cell that hoist_dac places thirteen times |
| hoist_core | `spice/hoist_core.spice` | MD branch (three unit fingers at 30 uA, each diode-connected through its cascode, setting vbp), array and pre-bias, drawn by `layout/hoist_core.tcl` |
| hoist_dac | `spice/hoist_dac.spice` | analog top with thirteen shifters, the clock shifter never forced, and wire estimates of the routes between the blocks (not drawn) |
| hoist_seq | `rtl/hoist_seq.sv` | sequencer, run in ngspice through d_cosim and Icarus |

Device sizes that `make size` chooses are in `spice/hoist_sizes.spice`, which it generates from the gm/ID tables of `make tables` and, for the pre-bias share, from switch-on transients at tt, ss and ff of the drawn blocks as signoff extracts them, so every wire load in the sizing is the layout's own.

## Results

Every analog block is drawn: hoist_mirror, hoist_core, hoist_outsw, hoist_guard and hoist_ls, each by a short Magic script under `layout/` with its own configuration `signoff/BLOCK.toml` (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, one row on the block alone and a planted layout fault). Every row of `signoff/hoist_stim.toml` simulates the five blocks as extracted from their layouts with capacitance, and each block's own row uses its own extraction, with resistance where only a drop can move it. What is not drawn is hoist_dac, which places the five blocks and the thirteen shifters: it stays a netlist with estimated wire loads for the routes between the blocks, so an integrator places and routes it. The typical corner is tt, 3.3 V, VDD 1.8 V, 27 C, the slow corner ss, 3.0 V, VDD 1.62 V, -20 C with high R and C, and the fast corner ff, 3.6 V, VDD 1.98 V, 85 C with low R and C.

The figures below come from one `.ci/run` on a clean clone of commit 8f68133, 2026-12-21, with an empty HOME and a read-only copy of the shared folder. Each block's own configuration ended SIGNOFF PASS, and `signoff run signoff/hoist_stim.toml` ended SIGNOFF OPEN, with only terminal_charge failing, which is on the pending list and marked out of reach. All nine planted faults of CI were caught (three in hoist_stim, one in each block's layout and a schematic slip in the mirror's), and one more runs only at a release. A figure in parentheses was printed by the same run at a corner where the row is not held.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| full scale, code 7 against 35 x iref | within 5% (stretch 2%) | +0.34% | +0.16% | +0.52% | extracted blocks | met, stretch met |
| INL, 40 mismatch samples, output at 2.3 V | at most 0.3 LSB |  | 0.034 LSB |  | extracted blocks | met |
| DNL, 40 mismatch samples, output at 2.3 V | at most 0.3 LSB |  | 0.019 LSB |  | extracted blocks | met |
| compliance, 0 V to VDDA - 0.7 V, code 7 | at most 1% |  | 0.36% |  | extracted blocks | met |
| turn-on overshoot, code 7 | at most 8% (stretch 4%) | 0.0002% | 0.0011% | 0.0002% | extracted blocks | met, stretch met |
| settled within 1% | at most 5 us | (0.26 us) | 0.26 us | (0.26 us) | extracted blocks | met |
| quiescent current, output off | at most 60 uA | 52.8 uA | (52.6 uA) | (53.1 uA) | extracted blocks | met |
| whole-circuit function checks | 0 failed | 0 | 0 | 0 | extracted blocks | met |
| whole-pulse charge, codes 1, 4 and 7, 20 us of STIM | within 1 pC | +0.15, +0.36, +0.55 pC | +0.23, +0.51, +0.54 pC | +0.12, +0.43, +0.91 pC | extracted blocks | met |
| terminal charge, first 5 us of STIM, code 7 | within 2 pC | -3.23 pC | -3.84 pC | -2.52 pC | extracted blocks | not met, out of reach |
| vbp landing, code 7 | within 5 mV | +1.05 mV | +2.45 mV | -4.04 mV | extracted blocks | met |
| vbc step, code 7 (printed, no row) | plan's budget 25 mV | -32.9 mV | -31.3 mV | -33.1 mV | extracted blocks | past the budget |
| codes 1 and 4: overshoot, settling, function | 8%, 5 us, 0 | worst 0.0064%, 0.26 us, 0 over both codes and the three corners |  |  | extracted blocks | met |
| codes 1 and 4: terminal charge | within 2 pC | -0.29, -1.71 pC | -0.29, -1.91 pC | -0.27, -1.44 pC | extracted blocks | met |
| codes 1 and 4: vbp landing | within 5 mV | -0.51, +0.72 mV | +0.72, +2.30 mV | -0.61, -1.58 mV | extracted blocks | met |
| balance, charge left against an ideal short | within 1 point |  | +0.63 points |  | extracted blocks | met |
| balance, terminal current in GAP | at most 1 uA |  | 0.18 uA |  | extracted blocks | met |
| core: worst unit against the mean, 2.3 V | at most 0.5% | 0.0020% | 0.0020% | 0.0018% | extracted core with resistance | met |
| mirror: worst sink against its ratio to the reference, at its own drain voltage | at most 0.5% | 0.3258% | 0.2205% | 0.4308% | extracted mirror with resistance | met |
| output switch: drop at 350 uA, output at 0 V and at VDDA - 0.7 V | at most 35 mV | 28.3 mV | 31.1 mV | 30.4 mV | extracted switch with resistance | met |
| guard: trip after the last clock edge, stopped high and low | 3 to 8 us | 4.92, 4.85 us | 6.28, 6.22 us | 3.72, 3.65 us | extracted guard | met |
| shifter: delay from in to out, 0.3 pF | at most 10 ns |  | 8.10 ns |  | extracted shifter | met |
| shifter: out with force high | at most 0.3 V |  | 0.57 mV |  | extracted shifter | met |
| every block: DRC (KLayout and Magic), LVS | clean, matched | clean, matched |  |  | drawn layouts | met |
| sequencer bench (Icarus) | 0 failed | 0 of 231,758 checks |  |  | RTL | met |
| unknown output bits after reset (Icarus) | 0 | 0 |  |  | RTL | met |
| guard trip, clock stopped in STIM | 3 to 8 us | 5.88 us | 7.27 us | 4.60 us | extracted blocks | met |
| guard trip, VDD lost in STIM | 3 to 8 us | 5.89 us | 6.83 us | 4.60 us | extracted blocks | met |
| load current from 1 us after the trip | at most 1 uA | under 0.0001 uA | under 0.0001 uA | under 0.0001 uA | extracted blocks | met |
| VDDA ramp with VDD at 0 V | 0 errors | 0 | 0 | 0 | extracted blocks | met |
| model against transistor overshoot, 12 STIM entries | at most 2 pp | 0.83 pp | 0.59 pp | 0.77 pp | model against extracted blocks | met |
| model against transistor terminal charge, 12 STIM entries | at most 1 pC | 0.54 pC | 0.56 pC | 0.33 pC | model against extracted blocks | met |
| vbp landing by the model, codes 1 to 7 | within 5 mV | +1.27 mV | +3.76 mV | -2.05 mV | model from extracted block runs | met |
| hoist_seq flow: route violations | 0 | 0 |  |  | stock OpenROAD flow, sky130hd | met |
| hoist_seq flow: setup and hold slack, 400 ns clock, 5% derate | at least 0 ns |  | setup 196.6 ns, hold 0.978 ns | setup 199.1 ns, hold 0.299 ns | stock OpenROAD flow, sky130hd | met |

The turn-on is read at the DAC's own terminal as well as in the load resistor. The pre-bias lands vbp within 5 mV of its bias at every corner and code, where the first cut's pre-bias overcorrected by 14 to 25 mV and left vbp as far off as no pre-bias at all. A short pulse delivers the charge that its code asks for within 0.91 pC at codes 1, 4 and 7 and every corner (code 7 at fast), about 0.3% of a one-clock pulse at full scale. The terminal charge over the first 5 us of STIM still misses 2 pC at code 7, because it counts the 4.5 ns from the clock edge to the unit current, which the end of STIM returns. That row stays printed, out of reach after three recorded attempts (`doc/records/terminal_charge`). The resistor current, which the specification's overshoot row reads, never shows any of this behind the load's 10 pF.

Drawing the blocks moved three things. The output switch's PMOS is 140 um, so the switch stays within its 35 mV share of the headroom budget, and two 30 fF capacitors from oen_h return the charge that its wider gate pulls out of the output at switch-on. The NMOS mirror is 20 um long, so each sink holds its ratio within 0.5% at its own drain voltage. The guard has two hold capacitors, each emptied in one clock phase, instead of a timed pulse on every edge, which cut a third of the simulator's time points and draws less current. The vbc step at code 7 is now past the plan's 25 mV budget, because the drawn mirror adds wiring to the cancellation capacitors, and it is left there since it helps the terminal charge (design notes, Every block drawn).

Full scale holds 5% over mismatch at every corner. `signoff/pending` lists the one row not met. The datasheet (`doc/datasheet.md`) gives every figure with its run, and the Model records (`doc/records`) hold the longer sweeps made through the model.

## Running it

The project needs the tools of the `chip` machine: ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 kit under `$PDK_ROOT`, Python 3.11 with NumPy (and matplotlib for `make records` and `make plots`), and **signoff**, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list.

Set up and run the main job, a whole pulse at the typical corner on the extracted blocks (about 11 CPU-minutes for the 234 us run on the machine of the last runs):

```
make tables size rtl && make bench CORNER=tt VDDA=3.3 TEMP=27 CODE=7
```

Run the tests (the command that `.ci/run` calls):

```
python3 -m pip install pytest numpy && make test
```

Other targets:

| target | what it does |
|---|---|
| `make tables` | sweeps the g5v0d10v5 devices into gm/ID tables at tt, ss and ff (`build/tables`) |
| `make size` | picks L, W and overdrive, sizes the pre-bias share from switch-on transients, writes `spice/hoist_sizes.spice` |
| `make rtl` | builds the sequencer for co-simulation (`build/hoist_seq.vvp`) |
| `make bench CORNER=ss VDDA=3.0 VDDD=1.62 TEMP=-20 CODE=7` | runs the stim bench at one point on the drawn blocks as signoff extracts them (`make extract`, capacitance), and prints its figures |
| `make crossings` | runs the shifter, guard and compliance benches at the crossings of the ranges, outside CI |
| `make signoff` | `signoff run signoff/hoist_stim.toml` |
| `make gds` | draws every block into `build/layout/BLOCK.gds` with Magic's device generators (`layout/BLOCK.tcl`) |
| `make layout` | draws every block, plots `doc/blocks.png` (needs `$PYTHON_EXE` with KLayout) and runs each block's own sign-off, `signoff run signoff/BLOCK.toml` |
| `make extract` | writes the extracted netlists that the whole-circuit rows simulate to `build/extracted` (`signoff extract signoff/hoist_stim.toml`) |
| `make model` | fits the Python model at tt, slow and fast from block runs on the extracted blocks and compares it with twelve transistor transients at each corner (`signoff sim ... model`, about 4 minutes), results in `build/model` |
| `make records` | records through the model: full scale over 10,000 mismatch draws, INL and DNL distributions, terminal charge and vbp landing against code, full scale against VDDA and temperature (`doc/records`, after `make model`) |
| `make flow` | takes hoist_seq through the stock OpenROAD flow on sky130hd and prints its route and slack figures (`build/flow`) |
| `make plots` | draws the datasheet's curves (`doc/datasheet`) from the last sign-off run and `make model` |

## Documents

- `doc/datasheet.md`: the datasheet, for a designer who integrates HOIST-stim.
- `doc/records/`: records too long for CI, made through the model.
- `doc/design_review.rst`: the failing cases found in the plan and where each is covered.
- `doc/design_notes.md`: design failures met while building, with their causes and fixes.
