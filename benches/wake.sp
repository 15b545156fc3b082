* wake.sp    wake-up from power-down until READY and a settled tone
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us, as at power-up. Active from 2 us,
* power-down from 6 us for 4 us, EN rising again at 10 us.
xbench in out en ready iref iref bench_apf en_rise=2u en_fall=6u en_again=10u

* ---------------------------------------------------------------- run
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(en) v(ready) v(out)
* The step is held to 0.5 ns, because with no limit (tt) and with 1 ns (slow)
* it collapsed at a CLK edge shortly after the second wake.
tran 2n 19u 0 0.5n
wrdata wake.txt v(en) v(ready) v(out)
.endc
.end
