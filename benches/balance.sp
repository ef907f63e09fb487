HOIST-stim balance bench: 20 us of stimulation into 100 nF in series with the load, to the end of the short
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

* stop raised for the edge at 42.5 us, 20 clocks of stimulation, short from 52.5 us to 152.5 us
Vstop stop_src 0 pwl(0 0 42.3u 0 42.305u {vddd} 45.3u {vddd} 45.305u 0)

.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hoist_seq.vvp"]

* electrode, 100 nF in series with 5 kOhm in parallel with 10 pF
* The run starts with every supply at 0 V, so the 100 nF starts empty and its charge is
* the integral of the terminal current.
Cblock term electrode 100n
Cload electrode 0 10p
Rload electrode 0 5k

.save v(clk_dac) v(start) v(stop) v(vddd)
.save i(vterm)

.control
tran 10n 153u 0 100n
let iterm = i(vterm)
let clk = v(clk_dac)
let start = v(start)
let stop = v(stop)
let vddd = v(vddd)
set wr_singlescale
set wr_vecnames
wrdata balance.dat iterm clk start stop vddd
.endc
.end
