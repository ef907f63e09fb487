* hoist_seq sequencer in Icarus through d_cosim, with hd buffers on every output

* Ports of the d_cosim instance follow the module's declaration order, inputs first and then
* outputs, and a vector port is listed from its MSB down. Use one instance per deck and one
* transient per ngspice process, because libvvp holds a single simulation that cannot restart.
.subckt hoist_seq_io vddd vss clk rst_n start stop code0 code1 code2 on0 on1 on2 on3 on4 on5 on6 pre0 pre1 pre2 oen shtn tmo

* Input bridges
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(stop vss)
+ %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ [d_clk d_rst_n d_start d_stop d_code2 d_code1 d_code0] seq_adc
* Equal in_low and in_high leave no unknown band, so a slow edge never sends x into the flops
.model seq_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10

* Sequencer
aseq [d_clk d_rst_n d_start d_stop d_code2 d_code1 d_code0]
+ [d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_pre2 d_pre1 d_pre0 d_oen d_shtn d_tmo] seq_cosim
* The deck defines the seq_cosim model, since $ROOT is only substituted in the deck itself

* Output bridges
aout [d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_pre2 d_pre1 d_pre0 d_oen d_shtn d_tmo]
+ [%vd(b_on6 vss) %vd(b_on5 vss) %vd(b_on4 vss) %vd(b_on3 vss) %vd(b_on2 vss) %vd(b_on1 vss)
+ %vd(b_on0 vss) %vd(b_pre2 vss) %vd(b_pre1 vss) %vd(b_pre0 vss) %vd(b_oen vss)
+ %vd(b_shtn vss) %vd(b_tmo vss)] seq_dac
* An unknown bit drives the idle level (switch off, short closed) rather than mid-rail
.model seq_dac dac_bridge out_low=0 out_high=1.8 out_undef=0 input_load=1e-12
+ t_rise=1e-9 t_fall=1e-9

* Output buffers
xbuf_on0 b_on0 vss vss vddd vddd on0 sky130_fd_sc_hd__buf_2
xbuf_on1 b_on1 vss vss vddd vddd on1 sky130_fd_sc_hd__buf_2
xbuf_on2 b_on2 vss vss vddd vddd on2 sky130_fd_sc_hd__buf_2
xbuf_on3 b_on3 vss vss vddd vddd on3 sky130_fd_sc_hd__buf_2
xbuf_on4 b_on4 vss vss vddd vddd on4 sky130_fd_sc_hd__buf_2
xbuf_on5 b_on5 vss vss vddd vddd on5 sky130_fd_sc_hd__buf_2
xbuf_on6 b_on6 vss vss vddd vddd on6 sky130_fd_sc_hd__buf_2
xbuf_pre0 b_pre0 vss vss vddd vddd pre0 sky130_fd_sc_hd__buf_2
xbuf_pre1 b_pre1 vss vss vddd vddd pre1 sky130_fd_sc_hd__buf_2
xbuf_pre2 b_pre2 vss vss vddd vddd pre2 sky130_fd_sc_hd__buf_2
xbuf_oen b_oen vss vss vddd vddd oen sky130_fd_sc_hd__buf_2
xbuf_shtn b_shtn vss vss vddd vddd shtn sky130_fd_sc_hd__buf_2
xbuf_tmo b_tmo vss vss vddd vddd tmo sky130_fd_sc_hd__buf_2
.ends hoist_seq_io
