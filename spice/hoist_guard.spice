* HOIST-stim clock-present guard, force stays high unless clk_h keeps toggling

.subckt hoist_guard vdda vss ibg clk_h force

* Bias from ibg, six units in the diode, one unit per branch
Xdiode0 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
Xdiode1 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xdiode0, six units set ibg / 6 a branch
Xdiode2 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xdiode1
Xdiode3 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xdiode1
Xdiode4 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xdiode1
Xdiode5 ibg ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xdiode1
Xleaka holda ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibg / 6
Xleakb holdb ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xleaka
Xloada sensea ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, sense load of holda
Xloadb senseb ibg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xloada

* Two hold capacitors to vdda, each reset to vss in its own clock phase
* A clock stopped in either state leaves one of them ramping from vss, so the trip
* time after the last edge is the same both ways and no edge needs a timed pulse.
Xholda holda vdda sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ 1.0 pF, sets the trip time with the leak
Xholdb holdb vdda sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ as Xholda
Xreseta holda clk_h vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the hold capacitor in tens of ns
Xresetb holdb clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xreseta, in the other clock phase

* Clock complement
Xclkn clkb clk_h vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on clk_h
Xclkp clkb clk_h vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x N

* Sense, each trips at an NMOS threshold above vss
Xsensea sensea holda vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near Vt at ibg / 6
Xhysta sensea holda hysta vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubles Xsensea once force is high
Xhystswa hysta force vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
Xsenseb senseb holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xsensea
Xhystb senseb holdb hystb vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xhysta
Xhystswb hystb force vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xhystswa

* Output driver, force high when either sense is low
Xsharpna sharp sensea mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 limits crowbar on the slow inputs
Xsharpnb mid senseb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with Xsharpna, L 1 limits crowbar
Xsharppa sharp sensea vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up, as the old inverter
Xsharppb sharp senseb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xsharppa
Xforcebn forceb sharp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the last stage
Xforcebp forceb sharp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x N
Xforcen force forceb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twelve shifter force pins
Xforcep force forceb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x N

.ends hoist_guard
