* HOIST-stim pulse bench body: supplies, reference, controls, sequencer and DAC

* Each deck adds the stop source, the load on term and the run, and defines seq_cosim itself
* because $ROOT is substituted in the deck only.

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
Vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 5.3u 0 5.305u {vddd} 8.3u {vddd} 8.305u 0)
Rstart start_src start 1k
Rstop stop_src stop 1k
Vc0 c0_src 0 {vddd*(code-2*floor(code/2))}
Rc0 c0_src code0 1k
Vc1 c1_src 0 {vddd*(floor(code/2)-2*floor(code/4))}
Rc1 c1_src code1 1k
Vc2 c2_src 0 {vddd*floor(code/4)}
Rc2 c2_src code2 1k
Vcode codeval 0 {code}

* sequencer and clock buffer
Xseq vddd 0 clk rst_n start stop code0 code1 code2 on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn tmo hoist_seq_io
Xclkbuf clk 0 0 vddd vddd clk_dac sky130_fd_sc_hd__buf_2

* DAC, its output probed by a 0 V source ahead of the load
Xdut vdda vddd 0 iref iout clk_dac on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn hoist_dac
Vterm iout term 0
