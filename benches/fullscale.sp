HOIST-stim full-scale bench: code 7 against 35 times the reference, output at 2.3 V, controls held
.include spice/hoist_sizes.spice
.include spice/hoist_guard.spice
.include spice/hoist_mirror.spice
.include spice/hoist_array.spice
.include spice/hoist_prebias.spice
.include spice/hoist_outsw.spice
.include spice/hoist_core.spice
.option num_threads=1

* Without clock edges the guard would force every shifter low, so the shifter outputs are held
* by sources here: every unit on, pre-bias off, output switch closed, short open.
Vdda vdda 0 {vdd}
Vhi hi 0 {vdd}

* 10 uA bench reference from its own rail, 50 MOhm source impedance, as in the pulse benches
Vrail rail 0 {vdd}
Iref rail iref_src 10u
Rref rail iref_src 50Meg
Vmref iref_src iref 0

Xmirror vdda 0 iref vbp vbc vbcd ibg 0 0 0 hoist_mirror
Xcore vdda 0 vbp vbc vbcd hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0 hi hi hi iarr hoist_core
Xoutsw vdda 0 iarr iout hi 0 hi 0 hoist_outsw
Xguard vdda 0 ibg 0 force hoist_guard

* output held at VDDA - 0.7 V at the slow corner's 3.0 V
Vmout iout vout 0
Vout vout 0 2.3

.control
op
let i_out_ua = 1e6 * i(vmout)
let i_ref_ua = 1e6 * i(vmref)
let fs_error_pct = 100 * (i(vmout) / (35 * i(vmref)) - 1)
print i_out_ua i_ref_ua fs_error_pct
.endc
.end
