# Terminal charge, attempt 1: clamp, vbc cancellation and a share sized from the whole switch-on

## What was changed

Three remedies of the turn-on went in together. An NMOS clamp in hoist_outsw holds iarr at ground while the short is closed and opens with it, one clock before STIM. One MIM square per unit share runs from vbc to each pre_h segment, so the charge that the falling M2 gates put into vbc is pulled back out at the same edge. The pre-bias share is sized from switch-on transients of code 7 at tt, ss and ff (`make size`) instead of from a one-unit transient with vbp held.

## Run

`signoff sim signoff/hoist_stim.toml stim` at tt, slow and fast, code 7, on the schematic, and again with the drawn core extracted (capacitance).

## Figures

| netlist | tt | slow | fast |
|---|---|---|---|
| first cut, before the remedies | -9.1 pC | -9.2 pC | -6.0 pC |
| schematic | -2.67 pC | -4.06 pC | -1.05 pC |
| extracted core | -3.74 pC | -5.27 pC | -2.07 pC |

The limit is 2 pC. Codes 1 and 4 met it at every corner on the schematic (worst -1.88 pC, slow, code 4). The extracted core is worse because each unit's M2 gate line joins five columns across the array and carries about 40 fF of wire, which swings with the gates into vbc.
