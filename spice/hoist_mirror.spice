* HOIST-stim input mirror and cascode bias
.subckt hoist_mirror vdda vss iref vbp vbc vbcd ibg pre_h0 pre_h1 pre_h2

* NMOS input diode and sinks, in 1 uA fingers
Xn0_0 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58} $ input diode, L = 20 um: sinks up to 1.4 V higher stay within 0.5% of the ratio
Xn0_1 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_2 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_3 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_4 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_5 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_6 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_7 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_8 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn0_9 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}

Xn1_0 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58} $ MD branch sink, 30 uA
Xn1_1 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_2 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_3 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_4 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_5 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_6 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_7 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_8 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_9 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_10 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_11 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_12 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_13 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_14 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_15 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_16 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_17 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_18 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_19 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_20 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_21 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_22 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_23 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_24 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_25 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_26 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_27 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_28 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn1_29 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}

Xn2_0 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58} $ vbc replica sink
Xn2_1 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_2 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_3 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_4 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_5 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_6 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_7 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_8 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn2_9 vbc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}

Xn4_0 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58} $ vbcd replica sink
Xn4_1 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_2 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_3 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_4 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_5 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_6 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_7 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_8 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}
Xn4_9 vbcd iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}

* guard bias, one finger of the input diode
Xn3 ibg iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W={mn_f} L={mn_l} ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58} $ 1 uA, same finger so the ratio holds at every corner

* vbc replica: two M1 fingers in triode under a crowded M2 copy
Xb1a xb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58} $ two unit fingers at 10 uA, about 60 mV source-drain
Xb1b xb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xb2 vbc vbc xb vdda sky130_fd_pr__pfet_g5v0d10v5 W={mb2_w} L={m2_l} ad={mb2_w*0.29} as={mb2_w*0.29} pd={2*mb2_w+0.58} ps={2*mb2_w+0.58} $ narrow, its extra VSG sets M1's headroom

* The MD cascode takes its gate from a second replica, so the charge that the
* unit switches dump into vbc at turn-on never reaches the vbp diode.
Xd1a xbd vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58} $ as Xb1a
Xd1b xbd vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={md_w} L={m1_l} ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}
Xd2 vbcd vbcd xbd vdda sky130_fd_pr__pfet_g5v0d10v5 W={mb2_w} L={m2_l} ad={mb2_w*0.29} as={mb2_w*0.29} pd={2*mb2_w+0.58} ps={2*mb2_w+0.58} $ as Xb2

* vbc kick cancellation, one capacitor per unit share of the code
* Each pre_h segment falls with the STIM edge, as its units' M2 gates fall from VDDA onto vbc,
* so the charge it pulls from vbc cancels theirs and vbc lands near its bias, not 240 mV above.
Xq0 vbc pre_h0 sky130_fd_pr__cap_mim_m3_1 W={cq_side} L={cq_side} $ 40 fF per share, set on the extracted core's gate lines
Xq1 vbc pre_h1 sky130_fd_pr__cap_mim_m3_1 W={cq_side} L={cq_side} m=2 $ two shares
Xq2 vbc pre_h2 sky130_fd_pr__cap_mim_m3_1 W={cq_side} L={cq_side} m=4 $ four shares

* decoupling to VDDA, the rail both gates are referred to
Xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 W={cbp_side} L={cbp_side} m={cbp_mf} $ 5.4 pF, vbp time constant near 100 ns
Xcbc vbc vdda sky130_fd_pr__cap_mim_m3_1 W={cbc_side} L={cbc_side} m={cbc_mf} $ 5.4 pF against the M2 gate step
Xcbcd vbcd vdda sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, quiet node, filtering only

.ends hoist_mirror
