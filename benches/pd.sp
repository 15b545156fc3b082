* pd.sp    power-down current, before and after an active spell
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero with EN low and CLK running. The macro then wakes
* until READY, and EN falls again, because a duty-cycled receiver enters
* power-down from the active state every time.
xbench in out en ready irefo iref bench_apf en_rise=4.02u en_fall=6.02u
viref  irefo iref 0

* ---------------------------------------------------------------- run
* Means over whole clock periods: 2 to 4 us after the ramp, 10 to 12 us
* after the active spell.
.control
set num_threads=1
save i(v.xbench.vavdd) i(v.xbench.vdvdd) i(viref) v(ready)
* EN rises 20 ns after a CLK edge. The step is held to 0.5 ns all the same,
* because a 1 ns step still collapsed on later CLK edges at slow.
tran 2n 12u 0 0.5n
meas tran ready_s when v(ready)=0.6 rise=1
meas tran acold avg i(v.xbench.vavdd) from=2u to=4u
meas tran dcold avg i(v.xbench.vdvdd) from=2u to=4u
meas tran rcold avg i(viref) from=2u to=4u
meas tran awarm avg i(v.xbench.vavdd) from=10u to=12u
meas tran dwarm avg i(v.xbench.vdvdd) from=10u to=12u
meas tran rwarm avg i(viref) from=10u to=12u
let ready_us = (ready_s - 4.02e-6)*1e6
let ipd_cold_ua = (-acold - dcold + rcold)*1e6
let ipd_warm_ua = (-awarm - dwarm + rwarm)*1e6
let iavdd_ua = -awarm*1e6
let idvdd_ua = -dwarm*1e6
let iiref_ua = rwarm*1e6
let ipd_ua = ipd_cold_ua
if ipd_warm_ua > ipd_cold_ua
  let ipd_ua = ipd_warm_ua
end
echo "ready_us = $&ready_us"
echo "ipd_cold_ua = $&ipd_cold_ua"
echo "ipd_warm_ua = $&ipd_warm_ua"
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "iiref_ua = $&iiref_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
