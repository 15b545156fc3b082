* wakeseq_pd.sp    DVDD current of the routed sequencer in power-down
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* DVDD ramps from zero over 1 us with EN low and CLK held low. CLK starts at
* 4.5 us, and EN rises at 8.52 us, 20 ns after a CLK edge as in the
* whole-macro benches. CLK and EN reach the pins as in the bench fixture.
vdvdd  dvdd      0 pwl(0 0 1u {dvdd})
vclk   clk_drive 0 pulse(0 {dvdd} 4.5u 1n 1n 30.25n 62.5n)
rclk   clk_drive clk 1k
cclk   clk       0 50f
ven    en_drive  0 pwl(0 0 8.52u 0 8.521u {dvdd})
ren    en_drive  en 1k
cen    en        0 50f

* ---------------------------------------------------------------- sequencer
* outputs loaded as in the flow's constraints
xdut   clk en en_core cap_on out_on ready dvdd 0 wakeseq
cload1 en_core 0 10f
cload2 cap_on  0 10f
cload3 out_on  0 10f
cload4 ready   0 10f

* ---------------------------------------------------------------- run
* The means run over whole clock periods, from 2 to 4 us with CLK held low
* and from 5.02 to 8.02 us with CLK running, both in power-down, and from
* 10.52 to 11.52 us with READY high.
.control
set num_threads=1
save i(vdvdd) v(ready)
tran 1n 11.6u 0 0.5n
meas tran stopped avg i(vdvdd) from=2u to=4u
meas tran running avg i(vdvdd) from=5.02u to=8.02u
meas tran active avg i(vdvdd) from=10.52u to=11.52u
meas tran ready_s when v(ready)=0.6 rise=1
let idvdd_stopped_na = -stopped*1e9
let idvdd_running_na = -running*1e9
let idvdd_clock_na = idvdd_running_na - idvdd_stopped_na
let idvdd_ready_na = -active*1e9
let ready_us = (ready_s - 8.52e-6)*1e6
echo "idvdd_stopped_na = $&idvdd_stopped_na"
echo "idvdd_running_na = $&idvdd_running_na"
echo "idvdd_clock_na = $&idvdd_clock_na"
echo "idvdd_ready_na = $&idvdd_ready_na"
echo "ready_us = $&ready_us"
.endc
.end
