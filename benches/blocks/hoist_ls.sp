* hoist_ls block bench: follow, force, edges and quiescent current

.include spice/hoist_ls.spice
.option num_threads=1

* Supplies
Vvdda vdda_src 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rvdda vdda_src vdda 1
Vvddd vddd_src 0 pwl(0 0 1.5u 0 2.5u {vddd})
Rvddd vddd_src vddd 1
Vbuf vbuf_src 0 pwl(0 0 1.5u 0 2.5u {vddd})
Rbuf vbuf_src vbuf 1

* Input clock through an hd buffer, 2 MHz from 2 us to 9 us
Vclk clk_src 0 pulse(0 {vddd} 2u 3n 3n 247n 500n 14)
Rclk clk_src clk 1k
Xbuf clk 0 0 vbuf vbuf in sky130_fd_sc_hd__buf_2

* Force, high through the supply ramps, low from 4.9 us to 8.65 us and from 9.6 us on
Vforce force_src 0 pwl(0 0 0.1u 0 1.1u {vdd} 4.9u {vdd} 4.903u 0 8.65u 0 8.653u {vdd} 9.6u {vdd} 9.603u 0)
Rforce force_src force 1k

Xdut vdda vddd 0 in force out outb hoist_ls

* Unforced shifter with in low on its own supplies, must come up with out low
Vfreea free_a_src 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rfreea free_a_src free_a 1
Vfreed free_d_src 0 pwl(0 0 1.5u 0 2.5u {vddd})
Rfreed free_d_src free_d 1
Xfree free_a free_d 0 0 0 free freeb hoist_ls

* Loads, 0.3 pF of switch gates each
Xloadout out 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
Xloadoutb outb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1

.control
tran 1n 11.6u
let vdda_level = v(vdda)[length(v(vdda)) - 1]
let vddd_level = v(vddd)[length(v(vddd)) - 1]
let high_level = 0.9 * vdda_level
let low_level = 0.1 * vdda_level
let half_level = 0.5 * vdda_level
let in_level = 0.5 * vddd_level

* Edges of out and outb, first full clock after force falls
meas tran out_rise trig v(out) val=$&low_level rise=1 td=5.9u targ v(out) val=$&high_level rise=1 td=5.9u > /dev/null
meas tran out_fall trig v(out) val=$&high_level fall=1 td=5.9u targ v(out) val=$&low_level fall=1 td=5.9u > /dev/null
meas tran outb_rise trig v(outb) val=$&low_level rise=1 td=5.9u targ v(outb) val=$&high_level rise=1 td=5.9u > /dev/null
meas tran outb_fall trig v(outb) val=$&high_level fall=1 td=5.9u targ v(outb) val=$&low_level fall=1 td=5.9u > /dev/null
meas tran delay_rise trig v(in) val=$&in_level rise=1 td=5.9u targ v(out) val=$&half_level rise=1 td=5.9u > /dev/null
meas tran delay_fall trig v(in) val=$&in_level fall=1 td=5.9u targ v(out) val=$&half_level fall=1 td=5.9u > /dev/null
let out_rise_ns = out_rise * 1e9
let out_fall_ns = out_fall * 1e9
let outb_rise_ns = outb_rise * 1e9
let outb_fall_ns = outb_fall * 1e9
let delay_ns = delay_rise * 1e9
if delay_fall > delay_rise
  let delay_ns = delay_fall * 1e9
end

* Follow check, 100 ns after every clock edge while force is low
let flips = 1
let edge = 5.0e-6
while edge < 8.56e-6
  let check = edge + 100e-9
  let level_high = -1
  let levelb_high = 99
  meas tran level_high find v(out) at=$&check > /dev/null
  meas tran levelb_high find v(outb) at=$&check > /dev/null
  if level_high < high_level
    let flips = 0
  end
  if levelb_high > low_level
    let flips = 0
  end
  let check = edge + 350e-9
  let level_low = 99
  let levelb_low = -1
  meas tran level_low find v(out) at=$&check > /dev/null
  meas tran levelb_low find v(outb) at=$&check > /dev/null
  if edge < 8.4e-6
    if level_low > low_level
      let flips = 0
    end
    if levelb_low < high_level
      let flips = 0
    end
  end
  let edge = edge + 500e-9
end

* Force check from VDDA at 1.5 V through the vddd ramp and the clock, and from 100 ns after force rises
meas tran ramp_time when v(vdda)=1.5 rise=1 > /dev/null
meas tran out_max_ramp max v(out) from=$&ramp_time to=4.9u > /dev/null
meas tran out_max_forced max v(out) from=8.75u to=9.6u > /dev/null
meas tran free_max max v(free) from=$&ramp_time to=11.6u > /dev/null
meas tran outb_min_forced min v(outb) from=8.75u to=9.6u > /dev/null
let forced_max = out_max_ramp
if out_max_forced > forced_max
  let forced_max = out_max_forced
end
let forced_ok = 1
if forced_max > 0.3
  let forced_ok = 0
end
if outb_min_forced < high_level
  let forced_ok = 0
end

* Quiescent current, force low and in low
meas tran ivdda avg i(Vvdda) from=10.5u to=11.5u > /dev/null
meas tran ivddd avg i(Vvddd) from=10.5u to=11.5u > /dev/null
let iq_na = -(ivdda + ivddd) * 1e9

echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_ns = $&delay_ns"
echo "flips = $&flips"
echo "forced_ok = $&forced_ok"
echo "forced_out_max_v = $&forced_max"
echo "iq_na = $&iq_na"
echo "unforced_out_max_v = $&free_max"
.endc

.end
