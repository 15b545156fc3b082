* thd.sp    distortion at OUT for a 0.3 V peak tone
.include $ROOT/spice/apf_analog.spice
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us, as at power-up, and EN rises at 2.02 us.
* Default trim code, because the harmonics do not depend on it. The analog
* part runs alone with the sequencer's timing for that EN, because the
* sequencer is static once OUT is released and only its CLK edges held the
* step to 0.5 ns. One CLK pulse at the start stands for the stopped clock.
.param peak=0.3
xbench in out en ready iref iref bench_apf clk_pulses=1 sequencer=0 tone_peak={peak}

* ---------------------------------------------------------------- run
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(in)
tran 1n 12u 7u 1n
wrdata thd.txt v(in) v(out)
.endc
.end
