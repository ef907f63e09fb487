HOIST-stim stim bench: whole DAC with its sequencer, setup, 100 us stimulation, gap and short
.include spice/hoist_sizes.spice
.include spice/hoist_ls.spice
.include spice/hoist_guard.spice
.include spice/hoist_mirror.spice
.include spice/hoist_array.spice
.include spice/hoist_prebias.spice
.include spice/hoist_outsw.spice
.include spice/hoist_core.spice
.include spice/hoist_dac.spice
.include benches/hoist_seq_io.inc
.include benches/hoist_pulse.inc
.option num_threads=1
.option klu
.param code=7

* stop raised for the edge at 122.5 us, 100 clocks of stimulation
Vstop stop_src 0 pwl(0 0 122.3u 0 122.305u {vddd} 125.3u {vddd} 125.305u 0)

.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hoist_seq.vvp"]

* electrode load, 5 kOhm in parallel with 10 pF
Cload term 0 10p
Rload term load_m 5k
Vmload load_m 0 0

.save v(clk_dac) v(start) v(stop) v(vddd) v(vdda) v(xdut.shtn_hb) v(tmo) v(codeval)
.save v(xdut.vbp) v(xdut.vbc)
.save i(vmload) i(vterm) i(vmref) i(vdda) i(vddd)

.control
tran 10n 234u 0 100n
let iload = i(vmload)
let iterm = i(vterm)
let iref = i(vmref)
let clk = v(clk_dac)
let start = v(start)
let stop = v(stop)
let vddd = v(vddd)
let vdda = v(vdda)
let idd = -i(vdda) - i(vddd)
let shortgate = v(xdut.shtn_hb)
let tmo = v(tmo)
let code = v(codeval)
let vbp = v(xdut.vbp)
let vbc = v(xdut.vbc)
set wr_singlescale
set wr_vecnames
wrdata stim.dat iload iterm iref clk start stop vddd vdda idd shortgate tmo code vbp vbc
.endc
.end
