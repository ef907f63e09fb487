HOIST-stim guard bench: VDDA ramped with VDD at 0 V, reference present, no clock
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

* VDDA ramps over 10 us, VDD stays at 0 V
Vdda vdda_src 0 pwl(0 0 10u {vdd})
Rdda vdda_src vdda 1
Vddd vddd_src 0 0
Rddd vddd_src vddd 1

* the reference is already flowing, so vbp is biased as soon as VDDA allows
Vrail rail 0 pwl(0 0 10u {vdd})
Iref rail iref_src 10u
Rref rail iref_src 50Meg
Vmref iref_src iref 0

* every logic input held low by its unpowered driver
Rclk clk 0 1k
Ron0 on0 0 1k
Ron1 on1 0 1k
Ron2 on2 0 1k
Ron3 on3 0 1k
Ron4 on4 0 1k
Ron5 on5 0 1k
Ron6 on6 0 1k
Rpre0 pre0 0 1k
Rpre1 pre1 0 1k
Rpre2 pre2 0 1k
Roen oen 0 1k
Rshtn shtn 0 1k

Xdut vdda vddd 0 iref iout clk on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn hoist_dac
Cload iout 0 10p
Rload iout load_m 5k
Vmload load_m 0 0

.save v(vdda) v(vddd) v(xdut.force) i(vmload)

.control
tran 10n 30u 0 100n
let vdda = v(vdda)
let vddd = v(vddd)
let iload = i(vmload)
let force = v(xdut.force)
set wr_singlescale
set wr_vecnames
wrdata guard_powerup.dat vdda vddd iload force
.endc
.end
