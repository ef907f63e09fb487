* HOIST-stim output switch and output short
.subckt hoist_outsw vdda vss iarr iout oen_h oen_hb shtn_h shtn_hb

* output transmission gate
Xon iarr oen_h iout vss sky130_fd_pr__nfet_g5v0d10v5 W={osw_n_w} L=0.5 ad={osw_n_w*0.29} as={osw_n_w*0.29} pd={2*osw_n_w+0.58} ps={2*osw_n_w+0.58} $ 30 um: under 100 ohm with the PMOS at 0 V out, ss
Xop iarr oen_hb iout vdda sky130_fd_pr__pfet_g5v0d10v5 W={osw_p_w} L=0.5 ad={osw_p_w*0.29} as={osw_p_w*0.29} pd={2*osw_p_w+0.58} ps={2*osw_p_w+0.58} $ 140 um, carries the top of the range alone: 60 um dropped 62 mV at VDDA - 0.7 V, ss

* The PMOS gate falling at the STIM edge pulls about 0.2 pC out of iarr and iout through its
* overlap, which the units must then replace. oen_h rises at the same edge and puts it back on
* both sides, as the overlap takes it. All of it on iout lands a nanosecond early, and into 5 kOhm
* alone that read as an 80% spike at code 1.
Xkick iout oen_h sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 $ 30 fF, with Xkickb +0.15 pC at slow, code 4
Xkickb iarr oen_h sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 $ 30 fF

* iarr clamp, released with the short one clock before STIM
* Released by shtn rather than oen, it is open before the unit switches close, so it takes no share of
* the first nanoseconds of current, and iarr waits at 0 V instead of floating near 2 V.
Xclamp iarr shtn_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds leakage only, smallest drain on iarr

* short to ground, closed while shtn_h is low
Xsh iout shtn_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 W={short_w} L=0.5 ad={short_w*0.29} as={short_w*0.29} pd={2*short_w+0.58} ps={2*short_w+0.58} $ discharges the electrode in SHORT
.ends hoist_outsw
