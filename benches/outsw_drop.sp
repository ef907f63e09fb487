HOIST-stim output switch drop: 350 uA from iarr to iout, switch closed, short and clamp open
.include spice/hoist_sizes.spice
.include spice/hoist_outsw.spice
.option num_threads=1

* supply, and the controls as the oen and shtn shifters leave them in STIM
Vdda vdda 0 {vdd}
Von on_src 0 {vdd}
Roen on_src oen_h 1k
Rshtn on_src shtn_h 1k
Roenb oen_hb 0 1k
Rshtnb shtn_hb 0 1k

* full-scale array current into iarr, electrode node held by a source
Vtop top 0 {vdd}
Iarr top iarr 350u
Vout iout 0 0

Xdut vdda 0 iarr iout oen_h oen_hb shtn_h shtn_hb hoist_outsw

.control
* iout at 0 V, then at VDDA - 0.7 V
op
let drop = (v(iarr) - v(iout)) * 1000
set drop_0v = $&drop
let top_level = v(vdda) - 0.7
alter vout dc = $&top_level
op
let drop_0v_mv = $drop_0v
let drop_top_mv = (v(iarr) - v(iout)) * 1000
let drop_mv = drop_0v_mv
if drop_top_mv > drop_mv
  let drop_mv = drop_top_mv
end
echo "drop_0v_mv = $&drop_0v_mv"
echo "drop_top_mv = $&drop_top_mv"
echo "drop_mv = $&drop_mv"
.endc

.end
