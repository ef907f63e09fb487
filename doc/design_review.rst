HOIST-stim design review
========================

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below came with a failing case that
was worked through by hand. The fixes are in the architecture, and each line
names the test or run that covers it. A row that is still unmet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - M2 gate switch to vbc as a PMOS with its well at VDDA stalls about
       0.27 V above vbc at ss, 3.0 V, -20 C, so M1 falls into triode and each
       unit starts near 30 uA
     - blocker
     - hoist_array has a vss port and the switch to vbc is a transmission gate
       (NMOS on on_h, PMOS on on_hb), the pull-up to VDDA stays PMOS
     - stim and linearity at the slow corner, settling row
   * - A clock that stops in STIM leaves 350 uA flowing, since stop and the
       timeout both need the clock
     - blocker
     - hoist_guard forces every shifter to the safe state 3 to 8 us after the
       last clock edge, rst_n is asynchronous
     - guard_clock bench at every corner (rows guard_trip, guard_clock_safe,
       guard_clock_errors)
   * - VDD lost in STIM leaves the cross-coupled shifters latched with the units
       on, and VDDA rising with VDD at 0 V leaves them random
     - major
     - every shifter takes force from the guard, low outputs mean safe, the short
       is shifted as shtn, and each shifter powers up with out low
     - guard_supply and guard_powerup benches at every corner
   * - The kick estimate leaves out the channel charge of M1 (Cox W L Vov / 3),
       so a replica sized from Cgd alone cancels a tenth of the kick
     - major
     - the replica share is sized by ``make size`` from switch-on transients
       of the whole DAC at tt, ss and ff (first from a one-unit transient,
       which the second round below showed to overcorrect)
     - overshoot row at every corner, rows vbp_landing and codes_vbp_landing,
       model bench at every corner (rows model_overshoot, model_charge and
       model_landing, planted fault vbp_decoupling_mf)
   * - Full-scale error has no random budget. MD at a fifth of a unit's area and
       the NMOS pair give about 5% one sigma
     - major
     - a random budget of 1.5% one sigma, MD and the NMOS pair sized for it
     - model record of full scale over 10,000 draws at each corner
       (``make records``, doc/records), with sigmas from the model bench's
       mismatch block run. The record gives 1.58 to 1.88% one sigma, above
       the budget, see the design notes (Random full-scale error)
   * - Seven M2 gates falling from VDDA to vbc dump about 0.4 pC into vbc
     - major
     - vbc decoupling of 5.4 pF, and the MD cascode biased from a second replica
       (vbcd) so the vbc step never reaches the vbp diode
     - settling and overshoot rows at the slow corner
   * - The headroom stack had no body-effect term for M2, leaving M1 about 30 mV
       above saturation at ss, -20 C
     - major
     - vbc from a stacked replica, M1 copy in triode under a crowded M2 copy,
       sized by ``make size`` with the body-effect term
     - compliance row at the slow corner
   * - A restart after 100 clocks of SHORT returns only about 31% of the charge,
       a held start repeats pulses, and start with stop on one clock ran to the
       timeout
     - major
     - SHORT lasts the longer of 100 clocks and the STIM before it, start counts
       only after it was seen low, stop wins
     - logic bench (rows logic_bench and logic_reset)
   * - The shifters' worst supply pair (VDDA 3.6 V with VDD 1.62 V at -20 C) was
       never simulated
     - major
     - the shifter and guard block benches run there outside CI, see the
       crossing record in the design notes
     - crossing runs of ``benches/blocks``
   * - With 5 kOhm in parallel with 10 pF the output is at ground 50 ns into GAP,
       so a check of the output voltage in SHORT could not fail
     - minor
     - the short's gate is checked in SHORT instead (check_short_closed)
     - stim bench, balance bench (rows balance_residual and
       balance_gap_current)
   * - Swapping the one-share and four-share segments moves no figure, since
       every bench ran code 7
     - minor
     - a codes bench at codes 1 and 4
     - codes bench (codes rows), planted fault prebias_segments_swapped
   * - The run-time budget had no room for faults or the build
     - minor
     - linearity in one short transient per sample, faults aimed at rows held
       at one corner
     - CI's own time, printed by ``.ci/run``
   * - Kind models has no DRC, LVS or extraction, so rows marked extracted would
       run on a netlist that nothing matched
     - major
     - a configuration of kind analog for the drawn hoist_core
     - ``signoff/hoist_core.toml`` (DRC, LVS, extraction with resistance,
       row unit_match)
   * - The shifter crossing names fs as the case where the PMOS is strongest,
       but with a slow NMOS at 1.62 V against a fast PMOS at 3.6 V the other
       skew is the hard one. The passives were never crossed against the
       transistors.
     - major
     - the crossings run both skews (sf and fs) at -20 C, VDDA 3.6 V and VDD
       1.62 V. In this kit's model files the g5v0d10v5 parameters of ``sf``
       give the NMOS a lower threshold and higher mobility, so ``fs`` is the
       slow-NMOS case here. The guard also runs slow transistors with low
       resistors and capacitors, and fast transistors with high ones.
     - crossing runs of ``benches/blocks``, recorded in the design notes

Second round
------------

The first cut's stim deck was run again with the DAC's terminal current
probed and vbp, vbc and iarr saved, with and without the pre-bias, and the
revised plan and the first cut were read once more against the specification.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - iarr floats near 2 V while the output is off, and the output switch
       dumps it into the load, 2.85 mA at the terminal for about 1 ns at tt
     - major
     - an NMOS clamp holds iarr at ground while the short is closed and opens
       with it, one clock before STIM
     - stim and codes benches, terminal_peak_pct and rows terminal_charge and
       codes_terminal_charge
   * - The seven M2 gates lift vbc by 237 mV against a 25 mV budget, and the
       units start about 30% low
     - major
     - one MIM per unit share from vbc to its pre_h segment pulls the gates'
       charge back out of vbc at the STIM edge
     - vbc_step_mv printed by stim and codes, rows terminal_charge and
       codes_terminal_charge
   * - The pre-bias lands vbp about 20 mV above its bias, as far off as the
       uncompensated kick, and makes the terminal charge worse
     - major
     - ``make size`` takes the share from switch-on transients at three
       corners, centred between the corners
     - rows vbp_landing and codes_vbp_landing at every corner
   * - A balance row of 1% could never be met, since the electrode discharges
       through the tissue resistance (exp(-T/RC) is about 82% after 100 us)
     - blocker
     - the residual is held within 1 point of an ideal short's exp(-T/RC), and
       the terminal current within 1 uA in GAP, at the slow corner. The short
       stays closed in IDLE, so balance completes between pulses.
     - balance bench (rows balance_residual and balance_gap_current)
   * - The core's own row could not fail with capacitance-only extraction, and
       two units' drains crossed give the same netlist
     - major
     - the core is extracted with resistance and its row is the worst unit
       against the mean at 2.3 V; the layout fault is one that LVS shows
     - ``signoff/hoist_core.toml`` (row unit_match, fault
       md_cascode_gate_line)
   * - Stim, codes and balance at every corner, with the model's transients,
       pass 30 minutes of CI
     - major
     - codes end 4.5 us into GAP, balance runs at one corner with a 20 us
       pulse
     - CI's own time, recorded in the design notes
   * - The terminal charge budget left out the DAC's own output node, about
       1 pC whatever the remedies
     - minor
     - a budget line for the output node; the clamp released with the short
     - row terminal_charge, still unmet at tt and slow (see the design notes
       and ``signoff/pending``)
   * - Swapping the one-share and two-share segments adds one share at code 1,
       which a 5 mV row passes
     - minor
     - the one-share and four-share swap is the planted fault, three shares
       at code 1
     - codes bench, planted fault prebias_segments_swapped

Third round
-----------

The model bench and its records were read against the plan once they ran.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Full scale over mismatch: the model record gives 1.72% (tt), 1.88%
       (slow) and 1.58% (fast) one sigma against the 1.5% budget, and the 40
       linearity samples of a whole sign-off run give 2.11%. MD, one unit
       finger, carries about 1.6% alone
     - major
     - MD as three unit fingers at 30 uA and the NMOS pair at L = 12 um (fourth
       round)
     - fullscale bench, row full_scale_spread; model record (``make records``,
       Full scale over mismatch)
   * - Holding the pre inputs low also removes the vbc cancellation, so the
       cases without the pre-bias lift vbc by about 175 mV at code 7 and the
       largest overshoot into 5 kOhm alone is at code 4 (3.5 to 6.1%), not
       code 7
     - minor
     - none needed in the circuit. The model bench compares codes 1, 4 and 7,
       so the worst case is among them
     - model bench at every corner (rows model_overshoot and model_charge)
   * - No transistor bench runs codes 2, 3, 5 or 6, and a pre-bias segment
       with a wrong weight shows only at the codes that use it
     - minor
     - the model bench prints the model's vbp landing at every code
     - row model_landing, planted fault vbp_decoupling_mf

Fourth round
------------

The plan's section on going beyond the specification was read against held-out
runs of the landed design before it was built. Its findings on the two
modes (the biphasic phase and the quarter-scale range) belong to parts that are
not built yet and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A 20 us pulse at code 7 delivers 3.3 pC less than its settled current
       times its length at slow (-1.3 pC tt, +0.2 pC fast). iarr's own charge
       stays on iarr when oen falls with the units, the landing costs charge at
       every corner, and a perfect landing alone would leave about -2 pC
     - major
     - oen falls one clock after the units, on the stop and the timeout path,
       and the short closes at least one clock after oen opens. MD at 30 uA
       recovers vbp three times as fast, which cuts the charge that the landing
       spread costs. The pull-up was measured and already matches the pull-down
       within 0.12 ns, and an oxide-tracking decoupling left the corners'
       shares as far apart as the MIM, so neither was built (design notes,
       Whole-pulse charge)
     - codes bench at codes 1, 4 and 7, row pulse_charge at every corner;
       logic bench (oen tail and short timing on both paths)
   * - Four times MD's area misses the random budget, and the NMOS pair had
       none. Series strings of unit fingers read 6 to 10 points high, and
       longer fingers grow the kick and the landing spread with it
     - major
     - MD as three unit fingers at 30 uA with a 30 uA sink, so MD's area
       triples without a new device or a larger kick, and the NMOS pair at
       L = 12 um. The quiescent current rises to about 53 uA against 60 uA
     - fullscale bench, row full_scale_spread (40 samples, mean plus and minus
       three sigma, every corner); full_scale_stretch
   * - A DC bench of hoist_dac reads zero current, because the guard forces
       every shifter low when no clock edge arrives
     - major
     - the fullscale bench instantiates the mirror, core, output switch and
       guard and holds the shifter outputs with sources
     - fullscale bench, which reads about 352 uA at every corner

Fifth round
-----------

Drawing every block changed four things in the design: a guard without a timed
pulse, a wider output switch with a kick capacitor, a 20 um NMOS bank and a
pre-bias share sized on the extracted blocks. One reviewer read the
specification, the plan and the changed netlists, worked cases through each
change by hand and in short simulations of the extracted blocks, and found no
blocker or major fault. The guard held every case tried (trip from 4.12 us at
ff, 85 C to 6.78 us at ss, -20 C, both stop levels, 10% and 90% duty at
0.5 MHz, power-up with and without ibg), and so did the mirror's start-up from a
reference step (iref within 1% in 0.85 us at ss, -20 C). The kick capacitor was
first drawn as one 80 fF square on iout, which put an 80% spike on code 1 into
5 kOhm alone and moved the model's overshoot error to 2.94 points at slow,
before this round. It is now split between iarr and iout, 30 fF on each.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The 140 um PMOS keeps the switch drop within 35 mV only when cold. At
       ss, 85 C, 3.0 V the extracted switch drops 38.1 mV at VDDA - 0.7 V and
       36.9 mV at 0 V, and sf, 85 C gives 38.3 mV. No row runs hot ss.
     - minor
     - not fixed: the compliance row (1%) holds the whole output range, and
       the headroom table's 85 mV margin covers 3 mV more. Listed as a case,
       with the run that would show it
     - outsw_drop and compliance at ss, 85 C, 3.0 V (not run in CI)
   * - make size takes its secant through trial shares that end 0.04% apart,
       where the landing carries about 0.25 mV of simulation noise, so a slope
       from neighbouring points can be off by a large factor
     - minor
     - not fixed: the share lands within 5 mV at every corner and crossing
       tried (worst -3.28 mV, fs, 85 C, 3.6 V, switch-on deck), and the
       committed share repeats itself on a rerun of make size
     - the codes and stim rows on vbp landing
   * - The header of the sizes file names the extracted guard, but the
       switch-on deck holds ibg with a source, has an ideal 10 uA reference and
       leaves out hoist_dac's wire estimates. With those estimates added the
       landing moved by 0.02 to 0.08 mV
     - minor
     - the header now names only the blocks the deck simulates
     - tools/size.py
   * - The mirror's own bench holds the sink drains at fixed voltages for
       each corner's VDDA, so at the crossings they are not at their real
       voltages. sf, -20 C, 3.6 V reads 0.454% against 0.5%
     - minor
     - not fixed: every crossing tried is within 0.5% (0.24 to 0.45%)
     - mirror_sinks at the crossings (not run in CI)

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - README's 1 pC whole-pulse claim had no conditions; code 7 misses it
       with slow transistors at 85 C, 3.0 V and typical at 85 C, 3.6 V
     - minor
     - names its three corners and both cases
     - documents only, no run
