<!-- Written by `make records` (model/records.py, needs matplotlib). Edit the script, not this file. -->
# Model records

These are the HOIST-stim records that take too long for CI. They were made by `make records` on 2026-12-21, a run of 46 s. The first three come from the Python model (`model/hoist_model.py`) with the parameters that `make model` fitted to block runs of the extracted core at each corner (2026-12-21 14:15 UTC). The last comes from DC block runs of the extracted blocks that `make records` writes and runs itself under `build/records/`. Every analog block is simulated as extracted from its layout.

| corner | process | VDDA | VDD | temperature |
|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C |
| slow | ss | 3.0 V | 1.62 V | -20 C |
| fast | ff | 3.6 V | 1.98 V | 85 C |

## Full scale over mismatch

Each corner has 10,000 dies drawn from the model's one-sigma errors of the units, of MD and of the NMOS pair (seed 1 at every corner, so a draw is the same die at each corner). Those errors come from the model bench's mismatch block runs: 40 separate copies of a unit and of the NMOS pair, and 400 of MD with its cascodes, each with its own draw. The full-scale error is the array current at code 7 into the 5 kOhm load against 35 times the reference current of the model's parameters. The specification holds it within 5 % (stretch 2 %), and the random budget is 1.1 % one sigma. The systematic column is the model without mismatch.

| corner | reference | systematic | mean | one sigma | within 5 % | within 2 % | worst draw |
|---|---|---|---|---|---|---|---|
| tt | 10.045 uA | +0.34 % | +0.34 % | 0.90 % | 100.00 % | 96.24 % | +3.83 % |
| slow | 10.038 uA | +0.16 % | +0.16 % | 0.98 % | 100.00 % | 95.69 % | +3.97 % |
| fast | 10.052 uA | +0.52 % | +0.51 % | 0.83 % | 100.00 % | 96.10 % | +3.72 % |

![Full-scale error over mismatch at each corner](full_scale.png)

## INL and DNL over mismatch

The same dies give endpoint INL and DNL over codes 0 to 7. Each die is represented by its worst |INL| and worst |DNL| in LSB, and the table gives their percentiles over the dies. Both must be at most 0.3 LSB.

| corner | figure | median | 99 % | 99.9 % | worst | within 0.3 LSB |
|---|---|---|---|---|---|---|
| tt | INL | 0.010 | 0.023 | 0.028 | 0.030 | 100.00 % |
| tt | DNL | 0.009 | 0.017 | 0.020 | 0.029 | 100.00 % |
| slow | INL | 0.011 | 0.025 | 0.031 | 0.033 | 100.00 % |
| slow | DNL | 0.010 | 0.019 | 0.022 | 0.032 | 100.00 % |
| fast | INL | 0.009 | 0.021 | 0.026 | 0.027 | 100.00 % |
| fast | DNL | 0.008 | 0.016 | 0.019 | 0.027 | 100.00 % |

![Worst INL and DNL of each die](linearity.png)

## Turn-on against code

This is the model's turn-on at each code with the pre-bias in use, into 5 kOhm parallel 10 pF. The terminal charge is the DAC terminal current against its settled value, integrated over the first 1.5 us after the STIM edge, and its budget is 2 pC. The vbp landing is the largest deviation of vbp from its final value between 20 ns and 2 us after the edge (model_landing row: within 5 mV).

| code | tt charge (pC) | tt landing (mV) | slow charge (pC) | slow landing (mV) | fast charge (pC) | fast landing (mV) |
|---|---|---|---|---|---|---|
| 1 | -0.21 | +0.42 | -0.20 | +0.78 | -0.20 | +0.05 |
| 2 | -0.58 | +0.75 | -0.60 | +1.45 | -0.52 | -0.19 |
| 3 | -0.96 | +0.99 | -1.04 | +2.06 | -0.81 | -0.42 |
| 4 | -1.34 | +1.16 | -1.49 | +2.59 | -1.08 | -0.72 |
| 5 | -1.71 | +1.25 | -1.96 | +3.05 | -1.32 | -1.11 |
| 6 | -2.07 | +1.27 | -2.44 | +3.43 | -1.52 | -1.55 |
| 7 | -2.42 | +1.25 | -2.93 | +3.76 | -1.68 | -2.05 |

![Terminal charge and vbp landing against code](turn_on.png)

## Full scale against VDDA and temperature

Each corner's process is run in DC on the extracted core, mirror, output switch and twelve level shifters, set to STIM at code 7, a 10 uA reference whose rail follows VDDA, and the 5 kOhm load. VDDA is swept from 3.0 to 3.6 V in 50 mV steps at the corner's temperature, and the temperature from -20 to 85 C in 5 C steps at the corner's VDDA. The error is the array current at code 7 against 35 times the reference current that enters iref at the same point, which includes the bench source's 50 MOhm, and the span is its full range over the sweep.

| corner | temperature | VDDA 3.0 V | 3.3 V | 3.6 V | span |
|---|---|---|---|---|---|
| tt | 27 C | +0.22 % | +0.34 % | +0.44 % | 0.22 % |
| slow | -20 C | +0.16 % | +0.29 % | +0.40 % | 0.24 % |
| fast | 85 C | +0.30 % | +0.42 % | +0.52 % | 0.21 % |

| corner | VDDA | -20 C | 25 C | 85 C | span |
|---|---|---|---|---|---|
| tt | 3.3 V | +0.32 % | +0.34 % | +0.38 % | 0.06 % |
| slow | 3.0 V | +0.16 % | +0.19 % | +0.24 % | 0.08 % |
| fast | 3.6 V | +0.47 % | +0.48 % | +0.52 % | 0.05 % |

At each corner's own VDDA and temperature, the DC run is compared below with the model's systematic full scale, each against its own reference current. The DC run is also given against the nominal 10 uA.

| corner | DC reference | DC error | DC error against 10 uA | model reference | model error |
|---|---|---|---|---|---|
| tt | 10.045 uA | +0.341 % | +0.794 % | 10.045 uA | +0.341 % |
| slow | 10.038 uA | +0.157 % | +0.539 % | 10.038 uA | +0.157 % |
| fast | 10.052 uA | +0.516 % | +1.042 % | 10.052 uA | +0.516 % |

![Full-scale error against VDDA and temperature](supply_temperature.png)
