* HOIST-stim unit array, seven 50 uA cascode units with their gate switches
.subckt hoist_array vdda vss vbp vbc on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6 iarr

* Each M1 finger has its own M2 finger above it in the drawn column, so every finger
* pair has its own X node.

* unit 0
Xm1_0a x0a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58} $ five MD fingers, 50 uA at 0.2 V overdrive
Xm2_0a iarr g0 x0a vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58} $ five MD cascode fingers, L = 1 um for output resistance
Xm1_0b x0b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_0b iarr g0 x0b vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_0c x0c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_0c iarr g0 x0c vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_0d x0d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_0d iarr g0 x0d vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_0e x0e vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_0e iarr g0 x0e vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xsn_0 g0 on_h0 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58} $ passes vbc near 1.35 V at ss
Xsp_0 g0 on_hb0 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58} $ passes vbc near 2.15 V at ff
Xpu_0 g0 on_h0 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58} $ turns off before the NMOS turns on

* unit 1, sized as unit 0
Xm1_1a x1a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_1a iarr g1 x1a vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_1b x1b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_1b iarr g1 x1b vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_1c x1c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_1c iarr g1 x1c vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_1d x1d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_1d iarr g1 x1d vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_1e x1e vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_1e iarr g1 x1e vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xsn_1 g1 on_h1 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_1 g1 on_hb1 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_1 g1 on_h1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* unit 2, sized as unit 0
Xm1_2a x2a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_2a iarr g2 x2a vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_2b x2b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_2b iarr g2 x2b vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_2c x2c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_2c iarr g2 x2c vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_2d x2d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_2d iarr g2 x2d vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_2e x2e vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_2e iarr g2 x2e vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xsn_2 g2 on_h2 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_2 g2 on_hb2 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_2 g2 on_h2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* unit 3, sized as unit 0
Xm1_3a x3a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_3a iarr g3 x3a vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_3b x3b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_3b iarr g3 x3b vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_3c x3c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_3c iarr g3 x3c vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_3d x3d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_3d iarr g3 x3d vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_3e x3e vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_3e iarr g3 x3e vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xsn_3 g3 on_h3 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_3 g3 on_hb3 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_3 g3 on_h3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* unit 4, sized as unit 0
Xm1_4a x4a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_4a iarr g4 x4a vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_4b x4b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_4b iarr g4 x4b vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_4c x4c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_4c iarr g4 x4c vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_4d x4d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_4d iarr g4 x4d vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_4e x4e vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_4e iarr g4 x4e vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xsn_4 g4 on_h4 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_4 g4 on_hb4 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_4 g4 on_h4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* unit 5, sized as unit 0
Xm1_5a x5a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_5a iarr g5 x5a vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_5b x5b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_5b iarr g5 x5b vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_5c x5c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_5c iarr g5 x5c vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_5d x5d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_5d iarr g5 x5d vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_5e x5e vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_5e iarr g5 x5e vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xsn_5 g5 on_h5 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_5 g5 on_hb5 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_5 g5 on_h5 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* unit 6, sized as unit 0
Xm1_6a x6a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_6a iarr g6 x6a vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_6b x6b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_6b iarr g6 x6b vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_6c x6c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_6c iarr g6 x6c vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_6d x6d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_6d iarr g6 x6d vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xm1_6e x6e vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xm2_6e iarr g6 x6e vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xsn_6 g6 on_h6 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_6 g6 on_hb6 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_6 g6 on_h6 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* dummy columns, every terminal on VDDA: both row ends and the three columns that
* keep the row symmetric about MD
Xdm1_0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58} $ as a unit finger, so the edge fingers see the same neighbours
Xdm2_0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58} $ as a cascode finger
Xdm1_1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xdm2_1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xdm1_2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xdm2_2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xdm1_3 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xdm2_3 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
Xdm1_4 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xdm2_4 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}
.ends hoist_array
