* thd.sp    distortion at OUT for a 0.3 V peak tone
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us, as at power-up, and EN rises at 2.02 us.
* Default trim code, because the harmonics do not depend on it.
xbench in out en ready iref iref bench_apf

* ---------------------------------------------------------------- run
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(in)
* EN rises 20 ns after a CLK edge. The step is held to 0.5 ns all the same,
* because a 1 ns step still collapsed on later CLK edges at slow.
tran 1n 12u 7u 0.5n
wrdata thd.txt v(in) v(out)
.endc
.end
