* hold.sp    droop of the capacitor node over 100 ms of power-down
.include $ROOT/spice/apf_analog.spice
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- sources
* Supplies ramp from zero over 1 us and CNODE starts discharged. EN rises at
* 2.02 us and falls at 6.02 us, and the tone ends at its zero crossing at 6 us.
* The analog part runs alone with the sequencer's timing for that EN, because
* the CLK edges stopped this run with 'timestep too small' under the 50 us
* step limit, which holds ngspice's least step at 6e-17 s.
.param t0=1 t1=1
xbench in out en ready iref iref bench_apf en_rise=2.02u en_fall=6.02u
+ t0={t0} t1={t1} clk_pulses=96 tone_stop=6u sequencer=0

* ---------------------------------------------------------------- run
* The step limit is given, because by default ngspice holds the step to the
* 10 ns print step over all 100 ms. Code 3 leaves the 3.2 pF unit's switch
* off, code 0 gives the least capacitance. The worse of the two is the figure.
.control
set num_threads=1
save v(xbench.xana.cnode) v(en)
let worst = 0
foreach code 3 0
  if $code = 0
    alterparam t0=0
    alterparam t1=0
    reset
  end
  tran 10n 100.006m 0 50u
  meas tran held find v(xbench.xana.cnode) when v(en)=0.6 fall=1
  meas tran opened find v(xbench.xana.cnode) at=7u
  meas tran final find v(xbench.xana.cnode) at=100.006m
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
