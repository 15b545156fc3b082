* offset.sp    DC level of OUT against IN, one mismatch sample a run
.include $ROOT/spice/apf_analog.spice
.include $ROOT/spice/apf.spice
.include $ROOT/benches/fixture.spice

* ---------------------------------------------------------------- sources
* The sequencer's outputs are held high through 1 kOhm, the state they reach
* after READY. The row takes the sigma over samples, so the buffer's nominal
* VSG drops out of the figure.
vavdd     avdd  0 {vdd}
vdvdd     dvdd  0 {dvdd}
xiref     iref  bench_iref
vsig      sig vcm 0
rsig      sig in 100
ven_core  en_core_drive 0 {dvdd}
ren_core  en_core_drive en_core 1k
vcap_on   cap_on_drive 0 {dvdd}
rcap_on   cap_on_drive cap_on 1k
vout_on   out_on_drive 0 {dvdd}
rout_on   out_on_drive out_on 1k
vtrim0    trim0_drive 0 {dvdd}
rtrim0    trim0_drive trim0 1k
vtrim1    trim1_drive 0 {dvdd}
rtrim1    trim1_drive trim1 1k
vtrim2    trim2_drive 0 0
rtrim2    trim2_drive trim2 1k
cout      out 0 2p

xdut avdd dvdd 0 in out vcm iref en_core cap_on out_on trim0 trim1 trim2 apf_analog

* ---------------------------------------------------------------- run
.control
set num_threads=1
op
let vos_mv = 1000*(v(out) - v(in))
let vz_mv = 1000*(v(xdut.z) - v(in))
let vcm_err_mv = 1000*(v(vcm) - 0.5*v(avdd))
echo "vos_mv = $&vos_mv"
echo "vz_mv = $&vz_mv"
echo "vcm_err_mv = $&vcm_err_mv"
.endc
.end
