HOIST-stim compliance bench: code 7, output swept from 0 V to VDDA - 0.7 V through the output switch
.include spice/hoist_sizes.spice
.include spice/hoist_ls.spice
.include spice/hoist_guard.spice
.include spice/hoist_mirror.spice
.include spice/hoist_array.spice
.include spice/hoist_prebias.spice
.include spice/hoist_outsw.spice
.include spice/hoist_core.spice
.include spice/hoist_dac.spice
.option num_threads=1
.option klu
.param ramp_start=10u ramp_end=50u

* supplies and reference as in the stim bench
Vdda vdda_src 0 pwl(0 0 1u {vdd})
Rdda vdda_src vdda 1
Vddd vddd_src 0 pwl(0 0 1u {vddd})
Rddd vddd_src vddd 1
Vrail rail 0 {vdd}
Iref rail iref_src pwl(0 0 1u 10u)
Rref rail iref_src 50Meg
Vmref iref_src iref 0

* running clock keeps the guard released
Vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k

* every unit on, output switch closed, short open
Von on_src 0 pwl(0 0 2u 0 2.005u {vddd})
Ron0 on_src on0 1k
Ron1 on_src on1 1k
Ron2 on_src on2 1k
Ron3 on_src on3 1k
Ron4 on_src on4 1k
Ron5 on_src on5 1k
Ron6 on_src on6 1k
Roen on_src oen 1k
Rshtn on_src shtn 1k
Rpre0 pre0 0 1k
Rpre1 pre1 0 1k
Rpre2 pre2 0 1k

* output held at 0 V, then ramped slowly past VDDA - 0.7 V
Vout vout 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd-0.65})
Vramp ramp 0 pwl(0 0 {ramp_start} 0 {ramp_start+1n} 1)

Xdut vdda vddd 0 iref iout clk on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn hoist_dac
Vmout iout vout 0

.save v(vout) i(vmout) v(vdda) v(ramp)

.control
tran 10n 50u 0 100n
let vout = v(vout)
let iout = i(vmout)
let vdda = v(vdda)
let ramp = v(ramp)
set wr_singlescale
set wr_vecnames
wrdata compliance.dat vout iout vdda ramp
.endc
.end
