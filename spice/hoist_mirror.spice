* HOIST-stim input mirror and cascode bias
.subckt hoist_mirror vdda vss iref vbp vbc ibg

* NMOS input pair, long for matching and output resistance
Xn0 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_w} L={mn_l} ad={mn_w*0.29} as={mn_w*0.29} pd={2*mn_w+0.58} ps={2*mn_w+0.58}
Xn1 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_w} L={mn_l} ad={mn_w*0.29} as={mn_w*0.29} pd={2*mn_w+0.58} ps={2*mn_w+0.58}
Xn2 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_w} L={mn_l} ad={mn_w*0.29} as={mn_w*0.29} pd={2*mn_w+0.58} ps={2*mn_w+0.58}
* 1 uA guard bias, a tenth of the input device
Xn3 ibg iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_w/10} L={mn_l} ad={mn_w*0.029} as={mn_w*0.029} pd={mn_w/5+0.58} ps={mn_w/5+0.58}

* MD branch, a fifth of a unit, diode-connected through its cascode
Xmd xd vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xmdc vbp vbcd xd vdda sky130_fd_pr__pfet_g5v0d10v5 W={mdc_w} L={m2_l} ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}

* vbc replica: wide M1 copy in triode under a narrow M2 copy
Xb1a xb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xb1b xb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xb2 vbc vbc xb vdda sky130_fd_pr__pfet_g5v0d10v5 W={mb2_w} L={m2_l} ad={mb2_w*0.29} as={mb2_w*0.29} pd={2*mb2_w+0.58} ps={2*mb2_w+0.58}

* second vbc replica for the MD cascode alone, so that the charge the unit
* switches dump into vbc at turn-on never reaches the vbp diode
Xn4 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_w} L={mn_l} ad={mn_w*0.29} as={mn_w*0.29} pd={2*mn_w+0.58} ps={2*mn_w+0.58}
Xd1a xbd vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xd1b xbd vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xd2 vbcd vbcd xbd vdda sky130_fd_pr__pfet_g5v0d10v5 W={mb2_w} L={m2_l} ad={mb2_w*0.29} as={mb2_w*0.29} pd={2*mb2_w+0.58} ps={2*mb2_w+0.58}
Xcbcd vbcd vdda sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* decoupling to VDDA, the rail that both gates are referred to
Xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 W={cbp_side} L={cbp_side} MF={cbp_mf}
Xcbc vbc vdda sky130_fd_pr__cap_mim_m3_1 W={cbc_side} L={cbc_side} MF={cbc_mf}

* wire estimates
Cw_vbp vbp vss 50f
Cw_vbc vbc vss 50f
.ends hoist_mirror
