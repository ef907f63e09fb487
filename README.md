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

Every figure below comes from the schematic, with estimated wire loads, in `signoff run signoff/hoist_stim.toml` on the commit that carries this table. No layout is drawn yet, so the rows that the specification holds on the extracted layout are judged on the schematic and stay open. The typical corner is tt, 3.3 V, 27 C, the slow corner ss, 3.0 V, VDD 1.62 V, -20 C, and the fast corner ff, 3.6 V, VDD 1.98 V, 85 C.

RESULTS_TABLE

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
