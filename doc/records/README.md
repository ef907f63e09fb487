<!-- Written by `make records` (model/records.py, needs matplotlib). Edit the script, not this file. -->
# Model records

These are the HOIST-stim records that take too long for CI. They were made by `make records` on 2026-12-21, a run of 60 s. The first three come from the Python model (`model/hoist_model.py`) with the parameters that `make model` fitted to block runs of the extracted core at each corner (2026-12-21 04:47 UTC). The last comes from DC block runs of the extracted core that `make records` writes and runs itself under `build/records/`. In both, the mirror, output switch and level shifters are their schematics.

| corner | process | VDDA | VDD | temperature |
|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C |
| slow | ss | 3.0 V | 1.62 V | -20 C |
| fast | ff | 3.6 V | 1.98 V | 85 C |

## Full scale over mismatch

Each corner has 10,000 dies drawn from the model's one-sigma errors of the units, of MD and of the NMOS pair (seed 1 at every corner, so a draw is the same die at each corner). The full-scale error is the array current at code 7 into the 5 kOhm load against 35 times the reference current of the model's parameters. The specification holds it within 5 % (stretch 2 %), and the random budget is 1.1 % one sigma. The systematic column is the model without mismatch.

| corner | reference | systematic | mean | one sigma | within 5 % | within 2 % | worst draw |
|---|---|---|---|---|---|---|---|
| tt | 10.045 uA | +0.54 % | +0.54 % | 0.81 % | 100.00 % | 96.47 % | +3.74 % |
| slow | 10.038 uA | +0.27 % | +0.27 % | 0.88 % | 100.00 % | 97.14 % | +3.78 % |
| fast | 10.052 uA | +0.79 % | +0.79 % | 0.74 % | 100.00 % | 95.00 % | +3.71 % |

![Full-scale error over mismatch at each corner](full_scale.png)

## INL and DNL over mismatch

The same dies give endpoint INL and DNL over codes 0 to 7. Each die is represented by its worst |INL| and worst |DNL| in LSB, and the table gives their percentiles over the dies. Both must be at most 0.3 LSB.

| corner | figure | median | 99 % | 99.9 % | worst | within 0.3 LSB |
|---|---|---|---|---|---|---|
| tt | INL | 0.010 | 0.023 | 0.028 | 0.030 | 100.00 % |
| tt | DNL | 0.009 | 0.017 | 0.020 | 0.029 | 100.00 % |
| slow | INL | 0.011 | 0.026 | 0.031 | 0.034 | 100.00 % |
| slow | DNL | 0.010 | 0.019 | 0.023 | 0.032 | 100.00 % |
| fast | INL | 0.009 | 0.021 | 0.026 | 0.027 | 100.00 % |
| fast | DNL | 0.008 | 0.016 | 0.019 | 0.027 | 100.00 % |

![Worst INL and DNL of each die](linearity.png)

## Turn-on against code

This is the model's turn-on at each code with the pre-bias in use, into 5 kOhm parallel 10 pF. The terminal charge is the DAC terminal current against its settled value, integrated over the first 1.5 us after the STIM edge, and its budget is 2 pC. The vbp landing is the largest deviation of vbp from its final value between 20 ns and 2 us after the edge (model_landing row: within 5 mV).

| code | tt charge (pC) | tt landing (mV) | slow charge (pC) | slow landing (mV) | fast charge (pC) | fast landing (mV) |
|---|---|---|---|---|---|---|
| 1 | -0.29 | +0.40 | -0.31 | +0.73 | -0.25 | +0.06 |
| 2 | -0.68 | +0.68 | -0.72 | +1.36 | -0.58 | -0.24 |
| 3 | -1.08 | +0.87 | -1.18 | +1.90 | -0.90 | -0.53 |
| 4 | -1.50 | +0.97 | -1.67 | +2.36 | -1.22 | -0.92 |
| 5 | -1.93 | +0.99 | -2.20 | +2.74 | -1.52 | -1.39 |
| 6 | -2.37 | +0.94 | -2.75 | +3.07 | -1.81 | -1.93 |
| 7 | -2.81 | +0.88 | -3.30 | +3.25 | -2.07 | -2.53 |

![Terminal charge and vbp landing against code](turn_on.png)

## Full scale against VDDA and temperature

Each corner's process is run in DC on the extracted core with the mirror, output switch and the twelve level shifters set to STIM at code 7, a 10 uA reference whose rail follows VDDA, and the 5 kOhm load. VDDA is swept from 3.0 to 3.6 V in 50 mV steps at the corner's temperature, and the temperature from -20 to 85 C in 5 C steps at the corner's VDDA. The error is the array current at code 7 against 35 times the reference current that enters iref at the same point, which includes the bench source's 50 MOhm, and the span is its full range over the sweep.

| corner | temperature | VDDA 3.0 V | 3.3 V | 3.6 V | span |
|---|---|---|---|---|---|
| tt | 27 C | +0.37 % | +0.54 % | +0.69 % | 0.32 % |
| slow | -20 C | +0.27 % | +0.46 % | +0.62 % | 0.35 % |
| fast | 85 C | +0.49 % | +0.65 % | +0.79 % | 0.30 % |

| corner | VDDA | -20 C | 25 C | 85 C | span |
|---|---|---|---|---|---|
| tt | 3.3 V | +0.50 % | +0.54 % | +0.61 % | 0.11 % |
| slow | 3.0 V | +0.27 % | +0.33 % | +0.41 % | 0.14 % |
| fast | 3.6 V | +0.70 % | +0.73 % | +0.79 % | 0.09 % |

At each corner's own VDDA and temperature, the DC run is compared below with the model's systematic full scale, each against its own reference current. The DC run is also given against the nominal 10 uA.

| corner | DC reference | DC error | DC error against 10 uA | model reference | model error |
|---|---|---|---|---|---|
| tt | 10.045 uA | +0.541 % | +0.994 % | 10.045 uA | +0.541 % |
| slow | 10.038 uA | +0.270 % | +0.650 % | 10.038 uA | +0.270 % |
| fast | 10.052 uA | +0.790 % | +1.316 % | 10.052 uA | +0.790 % |

![Full-scale error against VDDA and temperature](supply_temperature.png)
