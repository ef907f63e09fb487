# HOIST-stim

HOIST-stim is the stimulation current DAC of a sub-millimetre, wirelessly powered peripheral nerve stimulator, on SKY130. Seven thermometer-decoded 50 uA PMOS cascode units source up to 350 uA (code 7) into the electrode, mirrored from a 10 uA bench reference. A sequencer steps each pulse through setup, stimulation, an interphase gap and a short to ground.

The unit gate line vbp is held slightly high during setup by a replica of the diode branch, switched in by binary segments of one, two and four unit shares. When the units turn on, each gate gives up its channel and overlap charge to vbp, and that charge lands the line on its bias instead of below it. A stopped clock, a lost logic supply or an odd command never leaves current flowing: a clock-present guard forces every level shifter to its safe state, in which the units are off, the output switch is open and the short is closed.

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
| hoist_mirror | `spice/hoist_mirror.spice` | NMOS input pair, MD branch setting vbp through its cascode, stacked replicas setting vbc (units) and vbcd (MD cascode), 1 uA guard bias, vbp and vbc decoupling |
| hoist_prebias | `spice/hoist_prebias.spice` | replica of the MD branch in segments of one, two and four unit shares, joined to the vbp diode node during setup |
| hoist_array | `spice/hoist_array.spice` | seven units of five M1 and five M2 fingers, M2 gate switched to vbc by a transmission gate or pulled to VDDA, dummy units |
| hoist_outsw | `spice/hoist_outsw.spice` | output transmission gate, NMOS short closed while shtn_h is low |
| hoist_guard | `spice/hoist_guard.spice` | clock-present detector, force high at power-up and 3 to 8 us after the last clock edge |
| hoist_ls | `spice/hoist_ls.spice` | cross-coupled 1.8 V to VDDA shifter, force drives out low |
| hoist_core | `spice/hoist_core.spice` | array and pre-bias, the block to be drawn |
| hoist_dac | `spice/hoist_dac.spice` | analog top with thirteen shifters, the clock shifter never forced |
| hoist_seq | `rtl/hoist_seq.sv` | sequencer, run in ngspice through d_cosim and Icarus |

Device sizes that `make size` chooses are in `spice/hoist_sizes.spice`, which it generates from the gm/ID tables of `make tables` and from a one-unit switch-on transient.

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads. No layout is drawn yet, so the rows that the specification holds on the extracted layout are judged on the schematic until the core is drawn (the `layout` row of `signoff/pending`). The typical corner is tt, 3.3 V, VDD 1.8 V, 27 C, the slow corner ss, 3.0 V, VDD 1.62 V, -20 C with high R and C, and the fast corner ff, 3.6 V, VDD 1.98 V, 85 C with low R and C.

Sign-off run on the sources of this commit, 2026-12-20: `signoff run signoff/hoist_stim.toml`, verdict SIGNOFF OPEN (model and flow rows not built). A figure in parentheses was printed by the same run at a corner where the row is not held.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| full scale, code 7 against 35 x iref | within 5% (stretch 2%) | +0.88% | +0.46% | +1.27% | met on the schematic, stretch met |
| INL, 40 mismatch samples, output at 2.3 V | at most 0.3 LSB | | 0.022 LSB | | met on the schematic, layout not drawn |
| DNL, 40 mismatch samples, output at 2.3 V | at most 0.3 LSB | | 0.020 LSB | | met on the schematic, layout not drawn |
| compliance, 0 V to VDDA - 0.7 V, code 7 | at most 1% | | 0.38% | | met on the schematic, layout not drawn |
| turn-on overshoot, code 7 | at most 8% (stretch 4%) | 0.08% | 0.05% | 0.12% | met on the schematic, stretch met, layout not drawn |
| settled within 1% | at most 5 us | (0.30 us) | 0.31 us | (0.28 us) | met on the schematic, layout not drawn |
| quiescent current, output off | at most 60 uA | 33.3 uA | (32.9 uA) | (34.0 uA) | met on the schematic |
| whole-circuit function checks | 0 failed | 0 | 0 | 0 | met on the schematic |
| sequencer bench (Icarus) | 0 failed | 0 of 74,714 checks | | | met |
| unknown output bits after reset (Icarus) | 0 | 0 | | | met |
| guard trip, clock stopped in STIM | 3 to 8 us | 5.86 us | 7.18 us | 4.64 us | met on the schematic |
| guard trip, VDD lost in STIM | 3 to 8 us | 5.86 us | 6.69 us | 4.64 us | met on the schematic |
| load current from 1 us after the trip | at most 1 uA | under 0.0001 uA | under 0.0001 uA | under 0.0001 uA | met on the schematic |
| VDDA ramp with VDD at 0 V | 0 errors | 0 | 0 | 0 | met on the schematic |
| model against transistor overshoot | at most 2 pp | | | | not built |
| flow route and slack of hoist_seq | 0 violations, no negative slack | | | | not built |

The pre-bias lands vbp on its bias: in the stim bench at tt without the pre-bias (pre inputs held low, run outside sign-off with `tools/run_deck.py`) the overshoot was 1.03% and the excess charge 4 pC higher than with it (0.16%), before the NMOS pair was lengthened to 8 um.

Figures not yet met, and parts not built yet, are listed in `signoff/pending`.

## Running it

The project needs the tools of the `chip` machine: ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with NumPy, and **signoff**, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list.

Set up and run the main job, a whole pulse at the typical corner (about 8 minutes):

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
| `make size` | picks L, W and overdrive, runs the one-unit charge transient, writes `spice/hoist_sizes.spice` |
| `make rtl` | builds the sequencer for co-simulation (`build/hoist_seq.vvp`) |
| `make bench CORNER=ss VDDA=3.0 VDDD=1.62 TEMP=-20 CODE=7` | runs the stim bench at one point and prints its figures |
| `make crossings` | runs the shifter, guard and compliance benches at the crossings of the ranges, outside CI |
| `make signoff` | `signoff run signoff/hoist_stim.toml` |
| `make layout`, `make model` | not built yet |

## Documents

- `doc/design_review.rst`: the failing cases found in the plan and where each is covered.
- `doc/design_notes.md`: design failures met while building, with their causes and fixes.
