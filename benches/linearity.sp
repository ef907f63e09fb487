HOIST-stim linearity bench: mirror, core and output switch in stimulation, output at 2.3 V, codes 0 to 7 stepped
.include spice/hoist_sizes.spice
.include spice/hoist_mirror.spice
.include spice/hoist_array.spice
.include spice/hoist_prebias.spice
.include spice/hoist_outsw.spice
.include spice/hoist_core.spice
.option num_threads=1
.option klu
.param settle=8u step=3u

* The shifter outputs are driven by sources, as in the full-scale bench: without the clock the
* guard would force them low, and with it every clock edge costs the run about 190 time points.
Vdda vdda 0 {vdd}
Vhi hi 0 {vdd}

* reference as in the stim bench, with the guard's 1 uA sink held at VDDA
Vrail rail 0 {vdd}
Iref rail iref_src pwl(0 0 1u 10u)
Rref rail iref_src 50Meg
Vmref iref_src iref 0
Vbg ibg 0 {vdd}

* output switch closed, short open, no pre-bias
Xmirror vdda 0 iref vbp vbc vbcd ibg 0 0 0 hoist_mirror
Xoutsw vdda 0 iarr iout hi 0 hi 0 hoist_outsw

* thermometer steps with 5 ns edges through 1 kOhm, unit k joins at the start of code k + 1
Von0 on0_src 0 pwl(0 0 {settle+1*step} 0 {settle+1*step+5n} {vdd})
Von1 on1_src 0 pwl(0 0 {settle+2*step} 0 {settle+2*step+5n} {vdd})
Von2 on2_src 0 pwl(0 0 {settle+3*step} 0 {settle+3*step+5n} {vdd})
Von3 on3_src 0 pwl(0 0 {settle+4*step} 0 {settle+4*step+5n} {vdd})
Von4 on4_src 0 pwl(0 0 {settle+5*step} 0 {settle+5*step+5n} {vdd})
Von5 on5_src 0 pwl(0 0 {settle+6*step} 0 {settle+6*step+5n} {vdd})
Von6 on6_src 0 pwl(0 0 {settle+7*step} 0 {settle+7*step+5n} {vdd})
Ron0 on0_src on_h0 1k
Ron1 on1_src on_h1 1k
Ron2 on2_src on_h2 1k
Ron3 on3_src on_h3 1k
Ron4 on4_src on_h4 1k
Ron5 on5_src on_h5 1k
Ron6 on6_src on_h6 1k
Bonb0 onb0_src 0 v = {vdd} - v(on0_src)
Bonb1 onb1_src 0 v = {vdd} - v(on1_src)
Bonb2 onb2_src 0 v = {vdd} - v(on2_src)
Bonb3 onb3_src 0 v = {vdd} - v(on3_src)
Bonb4 onb4_src 0 v = {vdd} - v(on4_src)
Bonb5 onb5_src 0 v = {vdd} - v(on5_src)
Bonb6 onb6_src 0 v = {vdd} - v(on6_src)
Ronb0 onb0_src on_hb0 1k
Ronb1 onb1_src on_hb1 1k
Ronb2 onb2_src on_hb2 1k
Ronb3 onb3_src on_hb3 1k
Ronb4 onb4_src on_hb4 1k
Ronb5 onb5_src on_hb5 1k
Ronb6 onb6_src on_hb6 1k
Vcode codeval 0 pwl(0 0 {settle+1*step} 0 {settle+1*step+5n} 1 {settle+2*step} 1 {settle+2*step+5n} 2
+ {settle+3*step} 2 {settle+3*step+5n} 3 {settle+4*step} 3 {settle+4*step+5n} 4
+ {settle+5*step} 4 {settle+5*step+5n} 5 {settle+6*step} 5 {settle+6*step+5n} 6
+ {settle+7*step} 6 {settle+7*step+5n} 7)

* core into 2.3 V through the output switch
Xcore vdda 0 vbp vbc vbcd on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6
+ 0 0 0 hi hi hi iarr hoist_core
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
