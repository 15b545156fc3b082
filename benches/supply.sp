* supply.sp    active supply current of the whole macro
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us, as at power-up, and EN rises at 2 us.
vavdd  avdd  0 pwl(0 0 1u {vdd})
vdvdd  dvdd  0 pwl(0 0 1u {dvdd})
xiref  irefo bench_iref
viref  irefo iref 0
vsig   sig vcm sin(0 0.3 1meg)
rsig   sig in 100
vclk   clk_drive 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclk   clk_drive clk 1k
ven    en_drive 0 pwl(0 0 2.02u 0 2.021u {dvdd})
ren    en_drive en 1k
vtrim0 trim0_drive 0 {dvdd}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {dvdd}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
cout   out 0 2p

xdut avdd dvdd 0 in out vcm iref en clk trim0 trim1 trim2 ready apf

* ---------------------------------------------------------------- run
* Mean over 4 us after READY, four whole tone periods and 64 clock periods.
.control
set num_threads=1
save i(vavdd) i(vdvdd) i(viref) v(ready)
* EN rises 20 ns after a CLK edge. The step is held to 0.5 ns all the same,
* because a 1 ns step still collapsed on later CLK edges at slow.
tran 2n 10u 0 0.5n
meas tran ready_s when v(ready)=0.6 rise=1
meas tran iavdd avg i(vavdd) from=6u to=10u
meas tran idvdd avg i(vdvdd) from=6u to=10u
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
