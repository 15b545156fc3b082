* hold.sp    droop of the capacitor node over 100 ms of power-down
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us and CNODE starts discharged.
vavdd  avdd 0 pwl(0 0 1u {vdd})
vdvdd  dvdd 0 pwl(0 0 1u {dvdd})
xiref  iref bench_iref

* The tone ends at its zero crossing at 6 us.
bsig   sig vcm v = 0.3*sin(2*pi*1e6*time)*u(6u - time)
rsig   sig in 100
cout   out 0 2p

* The analog part is driven with the sequencer's timing for EN rising at
* 2.02 us and falling at 6.02 us (en_core at the second CLK edge, cap_on at
* count 8, out_on at count 24, all low at once when EN falls). The sequencer
* is left out, because its CLK edges stopped this run with 'timestep too
* small' under the 50 us step limit, which holds ngspice's least step at
* 6e-17 s.
ven    en_drive  0 pwl(0 0 2.125u 0 2.126u {dvdd} 6.02u {dvdd} 6.021u 0)
rven   en_drive  en_core 1k
vcap   cap_drive 0 pwl(0 0 2.625u 0 2.626u {dvdd} 6.02u {dvdd} 6.021u 0)
rcap   cap_drive cap_on 1k
vout   out_drive 0 pwl(0 0 3.625u 0 3.626u {dvdd} 6.02u {dvdd} 6.021u 0)
rout   out_drive out_on 1k

.param t0=1 t1=1
vtrim0 trim0_drive 0 {t0*dvdd}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {t1*dvdd}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k

xana   avdd dvdd 0 in out vcm iref en_core cap_on out_on trim0 trim1 trim2 apf_analog

* ---------------------------------------------------------------- run
* The step limit is given, because by default ngspice holds the step to the
* 10 ns print step over all 100 ms. Code 3 leaves the 3.2 pF unit's switch
* off, code 0 gives the least capacitance. The worse of the two is the figure.
.control
set num_threads=1
save v(xana.cnode) v(en_core)
let worst = 0
foreach code 3 0
  if $code = 0
    alterparam t0=0
    alterparam t1=0
    reset
  end
  tran 10n 100.006m 0 50u
  meas tran held find v(xana.cnode) when v(en_core)=0.6 fall=1
  meas tran opened find v(xana.cnode) at=7u
  meas tran final find v(xana.cnode) at=100.006m
  let step_mv = 1000*(opened - held)
  let leak_mv = 1000*(final - opened)
  let droop = 1000*abs(final - held)
  echo "step_mv_code$code = $&step_mv"
  echo "leak_mv_code$code = $&leak_mv"
  echo "droop_mv_code$code = $&droop"
  if droop > worst
    let worst = droop
  end
end
echo "droop_mv = $&worst"
.endc
.end
