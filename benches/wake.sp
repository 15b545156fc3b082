* wake.sp    wake-up from power-down until READY and a settled tone
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us, as at power-up. Active from 2 us,
* power-down from 6 us for 4 us, EN rising again at 10 us.
vavdd  avdd  0 pwl(0 0 1u {vdd})
vdvdd  dvdd  0 pwl(0 0 1u {dvdd})
xiref  iref  bench_iref
vsig   sig vcm sin(0 0.3 1meg)
rsig   sig in 100
vclk   clk_drive 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclk   clk_drive clk 1k
ven    en_drive 0 pwl(0 0 2u 0 2.001u {dvdd} 6u {dvdd} 6.001u 0 10u 0 10.001u {dvdd})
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
save v(en) v(ready) v(out)
* The step is held to 0.5 ns, because with no limit (tt) and with 1 ns (slow)
* it collapsed at a CLK edge shortly after the second wake.
tran 2n 19u 0 0.5n
wrdata wake.txt v(en) v(ready) v(out)
.endc
.end
