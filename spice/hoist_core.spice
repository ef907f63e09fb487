* HOIST-stim drawn core: MD branch, unit array and pre-bias replica
.subckt hoist_core vdda vss vbp vbc vbcd on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6 pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 iarr

* MD branch, diode-connected through its cascodes
* MD's fingers take the centre of the array's centroid, since full scale is set by MD against
* the units.
Xmd_a xda vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58} $ three unit fingers at 30 uA, three times the area of one for matching
Xmdc_a vbp vbcd xda vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58} $ one cascode finger each, holds each MD drain at the units' X
Xmd_b xdb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xmdc_b vbp vbcd xdb vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xmd_c xdc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xmdc_c vbp vbcd xdc vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}

Xarray vdda vss vbp vbc on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6 iarr hoist_array
Xprebias vdda vss vbp vbc pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 hoist_prebias
.ends hoist_core
