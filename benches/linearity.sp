HOIST-stim linearity bench: DAC held in stimulation, output at 2.3 V, codes 0 to 7 stepped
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
.param settle=8u step=3u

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

* output switch closed, short open, no pre-bias
Voen oen_src 0 pwl(0 0 2u 0 2.005u {vddd})
Roen oen_src oen 1k
Vshtn shtn_src 0 pwl(0 0 2u 0 2.005u {vddd})
Rshtn shtn_src shtn 1k
Rpre0 pre0 0 1k
Rpre1 pre1 0 1k
Rpre2 pre2 0 1k

* thermometer steps, unit k joins at the start of code k + 1
Von0 on0_src 0 pwl(0 0 {settle+1*step} 0 {settle+1*step+5n} {vddd})
Von1 on1_src 0 pwl(0 0 {settle+2*step} 0 {settle+2*step+5n} {vddd})
Von2 on2_src 0 pwl(0 0 {settle+3*step} 0 {settle+3*step+5n} {vddd})
Von3 on3_src 0 pwl(0 0 {settle+4*step} 0 {settle+4*step+5n} {vddd})
Von4 on4_src 0 pwl(0 0 {settle+5*step} 0 {settle+5*step+5n} {vddd})
Von5 on5_src 0 pwl(0 0 {settle+6*step} 0 {settle+6*step+5n} {vddd})
Von6 on6_src 0 pwl(0 0 {settle+7*step} 0 {settle+7*step+5n} {vddd})
Ron0 on0_src on0 1k
Ron1 on1_src on1 1k
Ron2 on2_src on2 1k
Ron3 on3_src on3 1k
Ron4 on4_src on4 1k
Ron5 on5_src on5 1k
Ron6 on6_src on6 1k
Vcode codeval 0 pwl(0 0 {settle+1*step} 0 {settle+1*step+5n} 1 {settle+2*step} 1 {settle+2*step+5n} 2
+ {settle+3*step} 2 {settle+3*step+5n} 3 {settle+4*step} 3 {settle+4*step+5n} 4
+ {settle+5*step} 4 {settle+5*step+5n} 5 {settle+6*step} 5 {settle+6*step+5n} 6
+ {settle+7*step} 6 {settle+7*step+5n} 7)

* DAC into 2.3 V
Xdut vdda vddd 0 iref iout clk on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn hoist_dac
Vmout iout vout 0
Vout vout 0 2.3

.save v(codeval) i(vmout)

.control
tran 10n 32u 0 100n
let iout = i(vmout)
let code = v(codeval)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat iout code
.endc
.end
