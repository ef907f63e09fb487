* hoist_guard block bench: power-up, release, glitch, trip times and supply current

.include spice/hoist_guard.spice
.include spice/hoist_ls.spice
.option num_threads=1

* Supplies, the guard on its own source to measure its current
Vvdda vdda_src 0 pwl(0 0 0.1u 0 5.1u {vdd})
Rvdda vdda_src vdda 1
Vguard guard_src 0 pwl(0 0 0.1u 0 5.1u {vdd})
Rguard guard_src vdda_guard 1
Vvddd vddd_src 0 pwl(0 0 6u 0 7u {vddd})
Rvddd vddd_src vddd 1

* Bias sink standing in for the mirror, an NMOS drain so ibg never goes below vss during the ramp
Vref ref_src 0 3.3
Iref ref_src ref 1u
Xrefdiode ref ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink ibg ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rsink ibg 0 20meg

* Clock, 0.5 MHz from 8 us stopping high after the edge at 18 us,
* then 2 MHz from 28 us stopping low after the edge at 32 us
Vclkslow clk_a 0 pulse(0 {vddd} 8u 3n 3n 997n 2u 6)
Vclkhold clk_b clk_a pwl(0 0 19u 0 19.003u {vddd} 28u {vddd} 28.003u 0)
Vclkfast clk_c clk_b pulse(0 {vddd} 28.25u 3n 3n 247n 500n 8)
Rclk clk_c clk_in 1k
Xclkls vdda vddd 0 clk_in 0 clk_h clk_hb hoist_ls

Xdut vdda_guard 0 ibg clk_h force hoist_guard

* Twelve shifters on force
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

.control
* The 4 ns step limit resolves the force edge at the slow trip
tran 20n 41u 0 4n
let vdda_level = v(vdda)[length(v(vdda)) - 1]
let half_level = 0.5 * vdda_level
let low_level = 0.1 * vdda_level
let high_level = 0.9 * vdda_level

* Power-up, from VDDA at 1.5 V until vddd ramps, then until the clock starts
meas tran ramp_time when v(vdda)=1.5 rise=1 > /dev/null
meas tran force_ramp_min min v(force) from=$&ramp_time to=6u > /dev/null
let force_drop = v(vdda) - v(force)
meas tran force_ramp_drop max force_drop from=$&ramp_time to=6u > /dev/null
meas tran force_min_before_clock min v(force) from=$&ramp_time to=8u > /dev/null
meas tran clock_before max v(clk_h) from=$&ramp_time to=8u > /dev/null

* Release at 0.5 MHz, edges at 8 us plus 1 us steps
meas tran release_slow when v(force)=$&half_level fall=1 td=8u > /dev/null
let release_edges_slow = floor((release_slow - 8e-6) / 1e-6) + 1

* Glitch while the 0.5 MHz clock runs
let glitch_from = release_slow + 0.5e-6
meas tran glitch_slow max v(force) from=$&glitch_from to=18u > /dev/null

* Trip after the clock stops high
meas tran last_high when v(clk_h)=$&half_level rise=1 td=17.9u > /dev/null
meas tran trip_high when v(force)=$&half_level rise=1 td=18u > /dev/null
let trip_us_high = (trip_high - last_high) * 1e6

* Release at 2 MHz, edges at 28 us plus 250 ns steps
meas tran release_fast when v(force)=$&half_level fall=1 td=28u > /dev/null
let release_edges_fast = floor((release_fast - 28e-6) / 250e-9) + 1
let glitch_from = release_fast + 0.5e-6
meas tran glitch_fast max v(force) from=$&glitch_from to=32u > /dev/null

* Trip after the clock stops low
meas tran last_low when v(clk_h)=$&half_level fall=1 td=31.9u > /dev/null
meas tran trip_low when v(force)=$&half_level rise=1 td=32u > /dev/null
let trip_us_low = (trip_low - last_low) * 1e6

* Force edges into the twelve shifters
meas tran force_rise trig v(force) val=$&low_level rise=1 td=32u targ v(force) val=$&high_level rise=1 td=32u > /dev/null
meas tran force_fall trig v(force) val=$&high_level fall=1 td=28u targ v(force) val=$&low_level fall=1 td=28u > /dev/null
let force_rise_ns = force_rise * 1e9
let force_fall_ns = force_fall * 1e9

* Guard supply current, clock running and clock stopped with force high
meas tran ibg_min min v(ibg) from=6u to=41u > /dev/null
meas tran iguard_slow avg i(Vguard) from=12u to=18u > /dev/null
meas tran iguard_fast avg i(Vguard) from=29u to=32u > /dev/null
meas tran iguard_idle avg i(Vguard) from=26.5u to=27.8u > /dev/null
let iq_slow_ua = -iguard_slow * 1e6
let iq_fast_ua = -iguard_fast * 1e6
let iq_idle_ua = -iguard_idle * 1e6
let iq_ua = iq_fast_ua
if iq_slow_ua > iq_ua
  let iq_ua = iq_slow_ua
end
if iq_idle_ua > iq_ua
  let iq_ua = iq_idle_ua
end
let release_edges = release_edges_slow
if release_edges_fast > release_edges
  let release_edges = release_edges_fast
end

echo "trip_us_high = $&trip_us_high"
echo "trip_us_low = $&trip_us_low"
echo "release_edges = $&release_edges"
echo "glitch_max_v = $&glitch_slow"
echo "glitch_fast_v = $&glitch_fast"
echo "powerup_force_min_v = $&force_ramp_min"
echo "powerup_force_drop_v = $&force_ramp_drop"
echo "force_min_before_clock_v = $&force_min_before_clock"
echo "clk_h_before_clock_max_v = $&clock_before"
echo "force_rise_ns = $&force_rise_ns"
echo "force_fall_ns = $&force_fall_ns"
echo "ibg_min_v = $&ibg_min"
echo "iq_ua = $&iq_ua"
echo "iq_slow_ua = $&iq_slow_ua"
echo "iq_fast_ua = $&iq_fast_ua"
echo "iq_idle_ua = $&iq_idle_ua"
.endc

.end
