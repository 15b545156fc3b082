* vcmref.sp    VCM against AVDD/2, loaded by the bench source
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- bias
vavdd  avdd  0 {vdd}
venh   enh   0 {vdd}
venhb  enhb  0 0
xiref  iref  bench_iref
xbias  avdd  0 iref enh enhb vbn vcn vbp vcp biasgen
vsense avdd  avdd_vcm 0
xvcm   avdd_vcm 0 enhb vbn vcn avdd vcm vcmref

* ---------------------------------------------------------------- load
* The tone source returns its 100 Ohm to VCM and drives the DCCII's gate,
* so VCM carries no DC load beyond this leakage path.
rload  vcm in 100
cin    in  0 100f
iprobe 0   vcm dc 0 ac 1

* ---------------------------------------------------------------- wake copy
* A second reference is switched on at 1 us with its output at 0 V, as after
* a long power-down. The bias lines stay on, so only the cell itself settles.
* Its tap filter goes in 1.5 us later, at release.
venhbw  enhbw 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vrelhw  relhw 0 pwl(0 0 2.5u 0 2.51u {vdd})
vsensew avdd  avdd_wake 0
xvcmw   avdd_wake 0 enhbw vbn vcn relhw vcmw vcmref
rloadw  vcmw  inw 100
cinw    inw   0 100f
* The copy's VCM floats in power-down, and without this path the operating
* point failed at slow and settled the first copy's filtered tap wrongly.
rleakw  vcmw  0 1g
.ic v(vcmw)=0

* ---------------------------------------------------------------- run
.control
set num_threads=1
op
let error_mv = 1000*(v(vcm) - v(avdd)/2)
let vcm_v = v(vcm)
let current_ua = 1e6*i(vsense)
echo "vcm_v = $&vcm_v"
echo "vcm_error_mv = $&error_mv"
echo "vcmref_current_ua = $&current_ua"

* the wake copy is still in power-down at the operating point
let pd_current_na = 1e9*i(vsensew)
echo "vcmref_pd_na = $&pd_current_na"

* output resistance, below the pole of the decoupling capacitor
ac dec 10 100 10meg
meas ac vcm_rout_ohm find vm(vcm) at=1k

* settling of the wake copy to within 1 mV of its final level, and the step
* that the filter switch leaves at release
tran 1n 40u 0 2n
let final = v(vcmw)[length(v(vcmw))-1]
let outside = time*(abs(v(vcmw) - final) gt 1m)
let settle_ns = 1e9*(vecmax(outside) - 1u)
echo "vcm_settle_ns = $&settle_ns"
meas tran before_release find v(vcmw) at=2.5u
meas tran after_release find v(vcmw) at=2.7u
let release_step_mv = 1000*(after_release - before_release)
let release_error_mv = 1000*(after_release - final)
echo "vcm_release_step_mv = $&release_step_mv"
echo "vcm_release_error_mv = $&release_error_mv"
.endc
.end
