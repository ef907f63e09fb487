* HOIST-stim analog top: mirror, core, output switch, guard and level shifters
.subckt hoist_dac vdda vddd vss iref iout clk on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn

Xmirror vdda vss iref vbp vbc vbcd ibg pre_h0 pre_h1 pre_h2 hoist_mirror
Xcore vdda vss vbp vbc vbcd on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6 pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 iarr hoist_core
Xoutsw vdda vss iarr iout oen_h oen_hb shtn_h shtn_hb hoist_outsw
Xguard vdda vss ibg clk_h force hoist_guard

* level shifters, forced safe by the guard
Xls_on0 vdda vddd vss on0 force on_h0 on_hb0 hoist_ls
Xls_on1 vdda vddd vss on1 force on_h1 on_hb1 hoist_ls
Xls_on2 vdda vddd vss on2 force on_h2 on_hb2 hoist_ls
Xls_on3 vdda vddd vss on3 force on_h3 on_hb3 hoist_ls
Xls_on4 vdda vddd vss on4 force on_h4 on_hb4 hoist_ls
Xls_on5 vdda vddd vss on5 force on_h5 on_hb5 hoist_ls
Xls_on6 vdda vddd vss on6 force on_h6 on_hb6 hoist_ls
Xls_pre0 vdda vddd vss pre0 force pre_h0 pre_hb0 hoist_ls
Xls_pre1 vdda vddd vss pre1 force pre_h1 pre_hb1 hoist_ls
Xls_pre2 vdda vddd vss pre2 force pre_h2 pre_hb2 hoist_ls
Xls_oen vdda vddd vss oen force oen_h oen_hb hoist_ls
Xls_shtn vdda vddd vss shtn force shtn_h shtn_hb hoist_ls

* The clock shifter is never forced, so the guard always sees the clock.
Xls_clk vdda vddd vss clk vss clk_h clk_hb hoist_ls

* wire estimates of the routes between the blocks and to the pad
Cw_iout iout vss 100f
Cw_vbp vbp vss 50f
Cw_vbc vbc vss 50f
Cw_force force vss 100f
Cw_on0 on_h0 vss 30f
Cw_on1 on_h1 vss 30f
Cw_on2 on_h2 vss 30f
Cw_on3 on_h3 vss 30f
Cw_on4 on_h4 vss 30f
Cw_on5 on_h5 vss 30f
Cw_on6 on_h6 vss 30f
Cw_pre0 pre_h0 vss 30f
Cw_pre1 pre_h1 vss 30f
Cw_pre2 pre_h2 vss 30f
Cw_oen oen_h vss 50f
Cw_oenb oen_hb vss 50f
Cw_shtn shtn_hb vss 50f
Cw_clk clk_h vss 30f
.ends hoist_dac
