* thd.sp    distortion at OUT for a 0.3 V peak tone
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us, as at power-up, and EN rises at 2 us.
* Default trim code, because the harmonics do not depend on it.
vavdd  avdd  0 pwl(0 0 1u {vdd})
vdvdd  dvdd  0 pwl(0 0 1u {dvdd})
xiref  iref  bench_iref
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
