* HOIST-stim clock-present guard, force stays high unless clk_h keeps toggling

.subckt hoist_guard vdda vss ibg clk_h force

* Bias from ibg, two units in the diode, one unit per branch
Xdiode0 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
Xdiode1 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
Xleak hold ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 0.5 uA leak
Xload sense ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, sense load

* Hold capacitor to vdda, pulled to vss by every clock edge and recharged by the leak
Xhold hold vdda sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 $ 3 pF, sets the trip time with the leak

* Clock complement
Xclkn clkb clk_h vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on clk_h
Xclkp clkb clk_h vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x N

* Rising-edge pulse, clk_h and a delayed clkb
* The delay capacitors go to vdda so that both pumps come up off while VDDA ramps.
Xsrcr srcr ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit starves the rise
Xslowrp slowr clkb srcr vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
Xslowrn slowr clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
Xslowrc slowr vdda sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 $ 9 fF for a pulse of about 80 ns
Xgaterp gater slowr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L limits crowbar on the slow input
Xgatern gater slowr vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xgaterp
Xpumpr1 hold clk_h pumpr vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties 3 pF within one pulse
Xpumpr2 pumpr gater vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xpumpr1

* Falling-edge pulse, clkb and a delayed clk_h
Xsrcf srcf ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xsrcr
Xslowfp slowf clk_h srcf vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xslowrp
Xslowfn slowf clk_h vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xslowrn
Xslowfc slowf vdda sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 $ as Xslowrc
Xgatefp gatef slowf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xgaterp
Xgatefn gatef slowf vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xgatern
Xpumpf1 hold clkb pumpf vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xpumpr1
Xpumpf2 pumpf gatef vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xpumpr1

* Sense, trips at an NMOS threshold above vss
Xsense sense hold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near Vt at 0.5 uA
Xhyst sense hold hyst vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubles Xsense once force is high
Xhystsw hyst force vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* Output driver
Xsharpn sharp sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 limits crowbar on the slow input
Xsharpp sharp sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xsharpn
Xforcebn forceb sharp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the last stage
Xforcebp forceb sharp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x N
Xforcen force forceb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twelve shifter force pins
Xforcep force forceb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x N

.ends hoist_guard
