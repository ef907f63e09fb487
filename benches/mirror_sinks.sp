HOIST-stim mirror sinks: each NMOS sink against the reference, drains held at their operating voltages
.include spice/hoist_sizes.spice
.include spice/hoist_mirror.spice
.option num_threads=1

* Operating voltages of the whole DAC at each corner (schematic mirror, core, output switch
* and guard, every unit on, output at 2.3 V), picked by the corner's VDDA: slow 3.0 V,
* tt 3.3 V, fast 3.6 V.
.param vbp_op = {vdd < 3.15 ? 1.66 : vdd < 3.45 ? 2.07 : 2.49}
.param vbc_op = {vdd < 3.15 ? 1.35 : vdd < 3.45 ? 1.74 : 2.14}
.param vbcd_op = {vdd < 3.15 ? 1.35 : vdd < 3.45 ? 1.74 : 2.14}
.param ibg_op = {vdd < 3.15 ? 1.79 : vdd < 3.45 ? 2.20 : 2.63}

Vdda vdda 0 {vdd}

* one 10 uA reference for each copy, from the VDDA rail through 50 MOhm
Vrail rail 0 {vdd}
Iref_md rail ref_md 10u
Rref_md rail ref_md 50Meg
Vmref_md ref_md iref_md 0
Iref_rep rail ref_rep 10u
Rref_rep rail ref_rep 50Meg
Vmref_rep ref_rep iref_rep 0

* copy with vbp at its bias: MD's sink
Xmd vdda 0 iref_md vbp_md vbc_md vbcd_md ibg_md 0 0 0 hoist_mirror
Vbp_md vbp_md 0 {vbp_op}
Vbg_md ibg_md 0 {ibg_op}

* copy with vbp at VDDA, so both replicas are off: the vbc, vbcd and guard sinks
Xrep vdda 0 iref_rep vdda vbc_rep vbcd_rep ibg_rep 0 0 0 hoist_mirror
Vbc_rep vbc_rep 0 {vbc_op}
Vbcd_rep vbcd_rep 0 {vbcd_op}
Vbg_rep ibg_rep 0 {ibg_op}

.control
op
let errors = vector(4)
let errors[0] = 100 * (-i(vbp_md) / (3 * i(vmref_md)) - 1)
let errors[1] = 100 * (-i(vbc_rep) / i(vmref_rep) - 1)
let errors[2] = 100 * (-i(vbcd_rep) / i(vmref_rep) - 1)
let errors[3] = 100 * (-i(vbg_rep) / (0.1 * i(vmref_rep)) - 1)
let md_error = errors[0]
let vbc_error = errors[1]
let vbcd_error = errors[2]
let ibg_error = errors[3]
let worst = vecmax(abs(errors))
let iref_ua = 1e6 * i(vmref_md)
let iref_v = v(iref_md)
echo "md_error_pct = $&md_error"
echo "vbc_error_pct = $&vbc_error"
echo "vbcd_error_pct = $&vbcd_error"
echo "ibg_error_pct = $&ibg_error"
echo "sink_error_pct = $&worst"
echo "iref_ua = $&iref_ua"
echo "iref_v = $&iref_v"
.endc
.end
