* HOIST-stim level shifter, vddd logic to VDDA, forced to the safe state by a VDDA-domain force

.subckt hoist_ls vdda vddd vss in force out outb

* Input complement on vddd
Xinvn inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate only
Xinvp inb in vddd vddd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x N, little overdrive at 1.62 V

* Force complement
Xforcen forceb force vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, twelve load the guard
Xforcep forceb force vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x N for equal edges

* Cross-coupled latch
Xloadx x y vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, loses to 1.62 V pull-down
Xloady y x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xloadx
Xpulldownx x in enable vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, gate only at vddd
Xenable enable forceb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full VDDA drive, small drop
Xpulldownb y inb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xpulldownx

* Power-up state
* The latch must come up with out low even when force is tied low and vddd is 0 V.
Xupx x vdda sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ 20 fF, pulls x up with VDDA
Xdowny y vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ 20 fF, holds y at vss

* Force to the safe state
Xforcedown y force vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full VDDA drive beats Xloady
Xforceup x forceb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unopposed once Xenable is off

* Output drivers
Xoutn out x vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 ns into 0.3 pF at tt
Xoutp out x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5x N for equal edges
Xoutbn outb y vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as out
Xoutbp outb y vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as out

.ends hoist_ls
