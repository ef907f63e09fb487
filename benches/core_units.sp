HOIST-stim core units bench: each unit's current against the mean of the seven, output at 2.3 V
.include spice/hoist_sizes.spice
.include spice/hoist_mirror.spice
.include spice/hoist_array.spice
.include spice/hoist_prebias.spice
.include spice/hoist_core.spice
.option num_threads=1

* supply and 10 uA reference, both entering at the blocks' own ports
Vdda vdda 0 {vdd}
Vrail rail 0 {vdd}
Iref rail iref 10u
Vbg ibg 0 {vdd}

* bias from the mirror's schematic, pre-bias off
Xmirror vdda 0 iref vbp vbc vbcd ibg pre_h0 pre_h1 pre_h2 hoist_mirror
Vpre0 pre_h0 0 0
Vpre1 pre_h1 0 0
Vpre2 pre_h2 0 0
Vpreb0 pre_hb0 0 {vdd}
Vpreb1 pre_hb1 0 {vdd}
Vpreb2 pre_hb2 0 {vdd}

* unit controls: sel k = 1 turns unit k on, with on_hb the complement
Vsel0 sel0 0 1
Vsel1 sel1 0 1
Vsel2 sel2 0 1
Vsel3 sel3 0 1
Vsel4 sel4 0 1
Vsel5 sel5 0 1
Vsel6 sel6 0 1
Bon0 on_h0 0 v = {vdd} * v(sel0)
Bon1 on_h1 0 v = {vdd} * v(sel1)
Bon2 on_h2 0 v = {vdd} * v(sel2)
Bon3 on_h3 0 v = {vdd} * v(sel3)
Bon4 on_h4 0 v = {vdd} * v(sel4)
Bon5 on_h5 0 v = {vdd} * v(sel5)
Bon6 on_h6 0 v = {vdd} * v(sel6)
Bonb0 on_hb0 0 v = {vdd} * (1 - v(sel0))
Bonb1 on_hb1 0 v = {vdd} * (1 - v(sel1))
Bonb2 on_hb2 0 v = {vdd} * (1 - v(sel2))
Bonb3 on_hb3 0 v = {vdd} * (1 - v(sel3))
Bonb4 on_hb4 0 v = {vdd} * (1 - v(sel4))
Bonb5 on_hb5 0 v = {vdd} * (1 - v(sel5))
Bonb6 on_hb6 0 v = {vdd} * (1 - v(sel6))

* core, output held at 2.3 V
Xcore vdda 0 vbp vbc vbcd on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6
+ pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 iarr hoist_core
Viarr iarr 0 2.3

* With every unit on the same nets, a unit's current is read as the drop of the total
* when that unit alone is turned off. Plots op1 (all on) to op8 (unit 6 off) are kept.
.control
op
foreach k 0 1 2 3 4 5 6
  alter vsel$k dc = 0
  op
  alter vsel$k dc = 1
end
let units = vector(7)
let units[0] = op1.viarr#branch - op2.viarr#branch
let units[1] = op1.viarr#branch - op3.viarr#branch
let units[2] = op1.viarr#branch - op4.viarr#branch
let units[3] = op1.viarr#branch - op5.viarr#branch
let units[4] = op1.viarr#branch - op6.viarr#branch
let units[5] = op1.viarr#branch - op7.viarr#branch
let units[6] = op1.viarr#branch - op8.viarr#branch
let unit_mean = mean(units)
let worst = vecmax(abs(units - unit_mean)) / unit_mean * 100
let mean_ua = unit_mean * 1e6
let total_ua = op1.viarr#branch * 1e6
echo "unit_mismatch_pct = $&worst"
echo "unit_mean_ua = $&mean_ua"
echo "total_ua = $&total_ua"
.endc
.end
