* dccii_ports.sp    port gains, X resistances and balance of the DCCII
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- bias
vavdd  avdd 0 {vdd}
venh   enh  0 {vdd}
venhb  enhb 0 0
xiref  iref bench_iref
xbias  avdd 0 iref enh enhb vbn vcn vbp vcp biasgen
xvcm   avdd 0 enhb vbn vcn avdd vcm vcmref

* ---------------------------------------------------------------- ports
* CAP and Z sit on 1 F to an AC source, open at DC and shorted at 1 MHz, so
* the cell keeps its own operating point while each port is driven in turn.
.param ay=0 an=0 ap=0 acap=0 az=0
vsig   sig vcm dc 0 ac {ay}
rsig   sig in 100
xdut   avdd 0 in xn xp cap z vbn vbp vcp enh enhb dccii
cbcap  cap capac 1
vcap   capac 0 dc 0 ac {acap}
cbz    z zac 1
vz     zac 0 dc 0 ac {az}
iinjn  0 xn dc 0 ac {an}
iinjp  0 xp dc 0 ac {ap}

.control
set num_threads=1

* beta from IN
alterparam ay=1
reset
ac lin 1 1meg 1meg
let bn = v(xn)/v(in)
let bp = v(xp)/v(in)

* R1' = R1 + rXN from CAP
alterparam ay=0
alterparam acap=1
reset
ac lin 1 1meg 1meg
let r1p = 1/(-i(vcap))
let zcap = i(vz)

* (1 + aP)/R2' from Z
alterparam acap=0
alterparam az=1
reset
ac lin 1 1meg 1meg
let gz = -i(vz)

* XN and XP injections
alterparam az=0
alterparam an=1
reset
ac lin 1 1meg 1meg
let termn = 1 - v(xn)/ac2.r1p
let rxn = 1/(1/v(xn) - 1/ac2.r1p)
let an_gain = i(vz)/termn

alterparam an=0
alterparam ap=1
reset
ac lin 1 1meg 1meg
let termp = 1 - v(xp)*ac3.gz/2
let rxp = v(xp)
let ap_gain = -i(vz)/termp

* figures
let bn_mag = mag(ac1.bn)
let bp_mag = mag(ac1.bp)
let an_mag = mag(ac4.an_gain)
let ap_mag = mag(ap_gain)
let an_deg = 180/pi*ph(ac4.an_gain)
let ap_deg = 180/pi*ph(ap_gain)
let rxn_ohm = real(ac4.rxn)
let rxp_ohm = real(rxp)
let xxn_ohm = imag(ac4.rxn)
let xxp_ohm = imag(rxp)
let r1p_ohm = real(ac2.r1p)
let balance = mag(ac2.zcap)/real(ac3.gz)
let e_pct = 100*(balance/2 - 1)
echo "bn = $&bn_mag"
echo "bp = $&bp_mag"
echo "an = $&an_mag"
echo "ap = $&ap_mag"
echo "an_deg = $&an_deg"
echo "ap_deg = $&ap_deg"
echo "rxn_ohm = $&rxn_ohm"
echo "rxp_ohm = $&rxp_ohm"
echo "xxn_ohm = $&xxn_ohm"
echo "xxp_ohm = $&xxp_ohm"
echo "r1p_ohm = $&r1p_ohm"
echo "e_pct = $&e_pct"
.endc
.end
