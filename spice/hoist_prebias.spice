* HOIST-stim pre-bias replica, binary segments of the MD branch
.subckt hoist_prebias vdda vss vbp vbc pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2

* Each share is drawn as its own column, so each has its own X node.

* segment of 1 unit share
Xr_0_0 xr0a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58} $ one share lifts vbp by one unit's kick
Xrc_0_0 vbp gr0 xr0a vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58} $ cascode of the share, switched like a unit
Xsn_0 gr0 pre_h0 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58} $ as the unit switches
Xsp_0 gr0 pre_hb0 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_0 gr0 pre_h0 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* segment of 2 unit shares, share fingers and switches as segment 0
Xr_1_0 xr1a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58}
Xrc_1_0 vbp gr1 xr1a vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58}
Xr_1_1 xr1b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58}
Xrc_1_1 vbp gr1 xr1b vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58}
Xsn_1 gr1 pre_h1 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_1 gr1 pre_hb1 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_1 gr1 pre_h1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* segment of 4 unit shares, share fingers and switches as segment 0
Xr_2_0 xr2a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58}
Xrc_2_0 vbp gr2 xr2a vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58}
Xr_2_1 xr2b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58}
Xrc_2_1 vbp gr2 xr2b vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58}
Xr_2_2 xr2c vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58}
Xrc_2_2 vbp gr2 xr2c vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58}
Xr_2_3 xr2d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58}
Xrc_2_3 vbp gr2 xr2d vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58}
Xsn_2 gr2 pre_h2 vbc vss sky130_fd_pr__nfet_g5v0d10v5 W={sw_n_w} L=0.5 ad={sw_n_w*0.29} as={sw_n_w*0.29} pd={2*sw_n_w+0.58} ps={2*sw_n_w+0.58}
Xsp_2 gr2 pre_hb2 vbc vdda sky130_fd_pr__pfet_g5v0d10v5 W={sw_p_w} L=0.5 ad={sw_p_w*0.29} as={sw_p_w*0.29} pd={2*sw_p_w+0.58} ps={2*sw_p_w+0.58}
Xpu_2 gr2 pre_h2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={pu_w} L=0.5 ad={pu_w*0.29} as={pu_w*0.29} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

* dummy columns at both ends of the band, every terminal on VDDA
Xdr_0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58} $ as a share, so the end shares see the same neighbours
Xdrc_0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58} $ as a share's cascode
Xdr_1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_w} L={share_l} ad={share_w*0.29} as={share_w*0.29} pd={2*share_w+0.58} ps={2*share_w+0.58}
Xdrc_1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={share_c_w} L={share_c_l} ad={share_c_w*0.29} as={share_c_w*0.29} pd={2*share_c_w+0.58} ps={2*share_c_w+0.58}

.ends hoist_prebias
