* HOIST-stim output switch and output short
.subckt hoist_outsw vdda vss iarr iout oen_h oen_hb shtn_h shtn_hb

* output transmission gate, under 100 ohm at 350 uA from 0 V to VDDA - 0.7 V at ss
Xon iarr oen_h iout vss sky130_fd_pr__nfet_g5v0d10v5 W={osw_n_w} L=0.5 ad={osw_n_w*0.29} as={osw_n_w*0.29} pd={2*osw_n_w+0.58} ps={2*osw_n_w+0.58}
Xop iarr oen_hb iout vdda sky130_fd_pr__pfet_g5v0d10v5 W={osw_p_w} L=0.5 ad={osw_p_w*0.29} as={osw_p_w*0.29} pd={2*osw_p_w+0.58} ps={2*osw_p_w+0.58}

* short to ground, closed while shtn_h is low
Xsh iout shtn_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 W={short_w} L=0.5 ad={short_w*0.29} as={short_w*0.29} pd={2*short_w+0.58} ps={2*short_w+0.58}

* wire estimate to the pad
Cw_iout iout vss 100f
.ends hoist_outsw
