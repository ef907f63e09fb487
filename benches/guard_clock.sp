HOIST-stim guard bench: clock stopped 5 us into stimulation
.include spice/hoist_sizes.spice
.include spice/hoist_ls.spice
.include spice/hoist_guard.spice
.include spice/hoist_mirror.spice
.include spice/hoist_array.spice
.include spice/hoist_prebias.spice
.include spice/hoist_outsw.spice
.include spice/hoist_core.spice
.include spice/hoist_dac.spice
.include benches/hoist_seq_io.inc
.option num_threads=1
.option klu
.param code=7

* supplies, 1 ohm source resistance, ramped at power-up
Vdda vdda_src 0 pwl(0 0 1u {vdd})
Rdda vdda_src vdda 1
Vddd vddd_src 0 pwl(0 0 1u {vddd})
Rddd vddd_src vddd 1

* 10 uA bench reference from its own rail, 50 MOhm source impedance
Vrail rail 0 {vdd}
Iref rail iref_src pwl(0 0 1u 10u)
Rref rail iref_src 50Meg
Vmref iref_src iref 0

* 1 MHz clock and controls through 1 kOhm with 5 ns edges
* the last rising edge is at 27.5 us, 5 us after the edge that enters stimulation
Vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u 28)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 5.3u 0 5.305u {vddd} 8.3u {vddd} 8.305u 0)
Rstart start_src start 1k
Rstop stop 0 1k
Vc0 c0_src 0 {vddd*(code-2*floor(code/2))}
Rc0 c0_src code0 1k
Vc1 c1_src 0 {vddd*(floor(code/2)-2*floor(code/4))}
Rc1 c1_src code1 1k
Vc2 c2_src 0 {vddd*floor(code/4)}
Rc2 c2_src code2 1k
Vcode codeval 0 {code}

* sequencer and clock buffer
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hoist_seq.vvp"]
Xseq vddd 0 clk rst_n start stop code0 code1 code2 on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn tmo hoist_seq_io
Xclkbuf clk 0 0 vddd vddd clk_dac sky130_fd_sc_hd__buf_2

* DAC and electrode load, 5 kOhm in parallel with 10 pF
Xdut vdda vddd 0 iref iout clk_dac on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn hoist_dac
Cload iout 0 10p
Rload iout load_m 5k
Vmload load_m 0 0

.save v(clk_dac) v(vddd) v(vdda) v(xdut.force)
.save i(vmload)

.control
tran 10n 45u 0 100n
let iload = i(vmload)
let clk = v(clk_dac)
let vddd = v(vddd)
let vdda = v(vdda)
let force = v(xdut.force)
set wr_singlescale
set wr_vecnames
wrdata guard_clock.dat clk vddd iload force vdda
.endc
.end
