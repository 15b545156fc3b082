* supply.sp    active supply current of the whole macro
.include $ROOT/spice/apf_analog.spice
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us, as at power-up, and EN rises at 2.02 us.
xbench in out en ready irefo iref bench_apf
viref  irefo iref 0

* ---------------------------------------------------------------- run
* Mean over 4 us after READY, four whole tone periods and 64 clock periods.
.control
set num_threads=1
save i(v.xbench.vavdd) i(v.xbench.vdvdd) i(viref) v(ready)
* EN rises 20 ns after a CLK edge. The step is held to 0.5 ns all the same,
* because a 1 ns step still collapsed on later CLK edges at slow.
tran 2n 10u 0 0.5n
meas tran ready_s when v(ready)=0.6 rise=1
meas tran iavdd avg i(v.xbench.vavdd) from=6u to=10u
meas tran idvdd avg i(v.xbench.vdvdd) from=6u to=10u
meas tran iiref avg i(viref) from=6u to=10u
let ready_us = (ready_s - 2.02e-6)*1e6
let iavdd_ua = -iavdd*1e6
let idvdd_ua = -idvdd*1e6
let iiref_ua = iiref*1e6
let iactive_ua = iavdd_ua + idvdd_ua + iiref_ua
echo "ready_us = $&ready_us"
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "iiref_ua = $&iiref_ua"
echo "iactive_ua = $&iactive_ua"
.endc
.end
