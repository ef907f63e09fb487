# Terminal charge, attempt 3: vbc capacitors on each unit's own gate switch, and a share set on the extracted core

## What was changed

The vbc cancellation capacitors were moved from the three pre_h segments to each unit's on_hb, which falls with that unit's own gate switch, and made 10% larger. After that, on the extracted core, the segment capacitors were sized for its gate lines (4.8 um squares, 40 fF per share) and the pre-bias share for its wire loads.

## Run

The switch-on transient of `make size` with a terminal probe at tt, ss and ff (schematic), then `signoff run signoff/hoist_stim.toml` with the core extracted (capacitance).

## Figures

| case | tt | slow | fast |
|---|---|---|---|
| capacitors on on_hb, transient | -2.04 pC | -3.11 pC | -0.76 pC |
| kept design, same transient | -2.49 pC | -3.63 pC | -1.14 pC |
| extracted core, segment capacitors and share set on it, sign-off run | -3.14 pC | -4.65 pC | -1.45 pC |

The capacitors on on_hb gained about 0.45 pC but grew the vbc step at the fast corner to -46 mV, past its 25 mV budget, so the segment capacitors were kept. Landing vbp 2.2 mV lower at the slow corner would reach -2 pC there, but the share that the corners want spreads from 1.65% to 2.21% of MD, and the fast corner would then land near -7 mV, past the 5 mV row. The charge that is left is the delay from the clock edge to the unit current and the DAC's own output node, which the end of STIM returns: the whole-pulse charge of a 20 us pulse is within 1 pC at codes 1, 4 and 7 at every corner.
