HOIST-stim codes bench: the stim pulse at codes 1, 4 and 7, 20 us of stimulation, ending in the gap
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
.param code=4

* stop raised for the edge at 42.5 us, 20 clocks of stimulation
Vstop stop_src 0 pwl(0 0 42.3u 0 42.305u {vddd} 45.3u {vddd} 45.305u 0)

.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hoist_seq.vvp"]

* electrode load, 5 kOhm in parallel with 10 pF
Cload term 0 10p
Rload term load_m 5k
Vmload load_m 0 0

.save v(clk_dac) v(start) v(stop) v(vddd) v(vdda) v(tmo) v(codeval)
.save v(xdut.vbp) v(xdut.vbc)
.save i(vmload) i(vterm) i(vmref) i(vdda) i(vddd)

* The run ends 4.5 us into the gap, so the short is never reached and is not checked.
.control
tran 10n 47u 0 100n
let iload = i(vmload)
let iterm = i(vterm)
let iref = i(vmref)
let clk = v(clk_dac)
let start = v(start)
let stop = v(stop)
let vddd = v(vddd)
let vdda = v(vdda)
let idd = -i(vdda) - i(vddd)
let tmo = v(tmo)
let code = v(codeval)
let vbp = v(xdut.vbp)
let vbc = v(xdut.vbc)
set wr_singlescale
set wr_vecnames
wrdata codes.dat iload iterm iref clk start stop vddd vdda idd tmo code vbp vbc
.endc
.end
