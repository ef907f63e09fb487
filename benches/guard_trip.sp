HOIST-stim guard trip bench: force after the 1 MHz clock stops high, then low
.include spice/hoist_guard.spice
.include spice/hoist_ls.spice
.option num_threads=1

* Supplies, the guard on its own source for its current
Vvdda vdda_src 0 pwl(0 0 0.1u 0 2.1u {vdd})
Rvdda vdda_src vdda 1
Vguard guard_src 0 pwl(0 0 0.1u 0 2.1u {vdd})
Rguard guard_src vdda_guard 1
Vvddd vddd_src 0 pwl(0 0 2u 0 3u {vddd})
Rvddd vddd_src vddd 1

* 1 uA bias sink standing in for the mirror finger
Vref ref_src 0 3.3
Iref ref_src ref 1u
Xrefdiode ref ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink ibg ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rsink ibg 0 20meg

* Clock at 1 MHz, stopping high after the rising edge at 9 us, back at 18.5 us,
* then stopping low after the falling edge at 22.5 us
Vclkfirst clk_a 0 pulse(0 {vddd} 4u 3n 3n 497n 1u 6)
Vclkhold clk_b clk_a pwl(0 0 9.5u 0 9.503u {vddd} 18.5u {vddd} 18.503u 0)
Vclksecond clk_c clk_b pulse(0 {vddd} 19u 3n 3n 497n 1u 4)
Rclk clk_c clk_in 1k
Xclkls vdda vddd 0 clk_in 0 clk_h clk_hb hoist_ls
Cw_clk clk_h 0 30f

Xdut vdda_guard 0 ibg clk_h force hoist_guard

* Twelve shifters and the wire to them
Xload1 vdda vddd 0 vddd force out1 outb1 hoist_ls
Xload2 vdda vddd 0 vddd force out2 outb2 hoist_ls
Xload3 vdda vddd 0 vddd force out3 outb3 hoist_ls
Xload4 vdda vddd 0 vddd force out4 outb4 hoist_ls
Xload5 vdda vddd 0 vddd force out5 outb5 hoist_ls
Xload6 vdda vddd 0 vddd force out6 outb6 hoist_ls
Xload7 vdda vddd 0 vddd force out7 outb7 hoist_ls
Xload8 vdda vddd 0 vddd force out8 outb8 hoist_ls
Xload9 vdda vddd 0 vddd force out9 outb9 hoist_ls
Xload10 vdda vddd 0 vddd force out10 outb10 hoist_ls
Xload11 vdda vddd 0 vddd force out11 outb11 hoist_ls
Xload12 vdda vddd 0 vddd force out12 outb12 hoist_ls
Cw_force force 0 100f

.save v(vdda) v(clk_h) v(force) i(vguard)

.control
tran 10n 31u
let half_level = 0.5 * v(vdda)[length(v(vdda)) - 1]

* A measure that fails keeps the value set here, so a missing trip reads as the
* whole stopped window and fails the row.
let last_high = 0
let trip_high = 18.5e-6
let last_low = 0
let trip_low = 31e-6
let run_force = 0
let iguard_run = 0
let iguard_stop = 0
meas tran last_high when v(clk_h)=$&half_level rise=1 td=8.9u > /dev/null
meas tran trip_high when v(force)=$&half_level rise=1 td=9.1u > /dev/null
meas tran last_low when v(clk_h)=$&half_level fall=1 td=22.4u > /dev/null
meas tran trip_low when v(force)=$&half_level rise=1 td=22.6u > /dev/null
meas tran run_force max v(force) from=20u to=22.6u > /dev/null
let trip_us_high = (trip_high - last_high) * 1e6
let trip_us_low = (trip_low - last_low) * 1e6

* Guard current at 1 MHz, and stopped once force is high
let idle_from = trip_high + 0.5e-6
meas tran iguard_run avg i(vguard) from=5u to=9u > /dev/null
meas tran iguard_stop avg i(vguard) from=$&idle_from to=18.4u > /dev/null
let iq_run_ua = -iguard_run * 1e6
let iq_stop_ua = -iguard_stop * 1e6

echo "trip_us = $&trip_us_high"
echo "trip_us = $&trip_us_low"
echo "force_running_max_v = $&run_force"
echo "iq_run_ua = $&iq_run_ua"
echo "iq_stop_ua = $&iq_stop_ua"
.endc

.end
