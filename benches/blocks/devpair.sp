* devpair.sp    threshold and current-factor matching of hv device pairs
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- pairs
* Each pair shares its gate and drain sources, so any difference of the two
* drain currents is mismatch. VDS is 1.5 V, as in the devhv bench.
.param wns=4u lns=2u wnl=20u lnl=5u wps=8u lps=2u wpl=20u lpl=5u
vdn    dn 0 1.5
vgn    gn 0 0.5
vdp    dp 0 -1.5
vgp    gp 0 -0.5
vns1   dn dns1 0
vns2   dn dns2 0
vnl1   dn dnl1 0
vnl2   dn dnl2 0
vps1   dp dps1 0
vps2   dp dps2 0
vpl1   dp dpl1 0
vpl2   dp dpl2 0
xns1   dns1 gn 0 0 sg13_hv_nmos w={wns} l={lns} ng=1
xns2   dns2 gn 0 0 sg13_hv_nmos w={wns} l={lns} ng=1
xnl1   dnl1 gn 0 0 sg13_hv_nmos w={wnl} l={lnl} ng=1
xnl2   dnl2 gn 0 0 sg13_hv_nmos w={wnl} l={lnl} ng=1
xps1   dps1 gp 0 0 sg13_hv_pmos w={wps} l={lps} ng=1
xps2   dps2 gp 0 0 sg13_hv_pmos w={wps} l={lps} ng=1
xpl1   dpl1 gp 0 0 sg13_hv_pmos w={wpl} l={lpl} ng=1
xpl2   dpl2 gp 0 0 sg13_hv_pmos w={wpl} l={lpl} ng=1

* ---------------------------------------------------------------- extraction
* VT is the gate voltage at 100 nA times W/L. The current factor is compared
* at 0.5 V above each device's own VT, where a pure VT shift drops out.
.control
set num_threads=1
dc vgn 0.2 2.0 1m
let ins1 = i(vns1)
let ins2 = i(vns2)
let inl1 = i(vnl1)
let inl2 = i(vnl2)
meas dc vt_ns1 find v(gn) when ins1=200n
meas dc vt_ns2 find v(gn) when ins2=200n
meas dc vt_nl1 find v(gn) when inl1=400n
meas dc vt_nl2 find v(gn) when inl2=400n
let at_ns1 = vt_ns1 + 0.5
let at_ns2 = vt_ns2 + 0.5
let at_nl1 = vt_nl1 + 0.5
let at_nl2 = vt_nl2 + 0.5
meas dc ion_ns1 find ins1 at=$&at_ns1
meas dc ion_ns2 find ins2 at=$&at_ns2
meas dc ion_nl1 find inl1 at=$&at_nl1
meas dc ion_nl2 find inl2 at=$&at_nl2

let nmos_small_dvt_mv   = 1000*(vt_ns1 - vt_ns2)
let nmos_large_dvt_mv   = 1000*(vt_nl1 - vt_nl2)
let nmos_small_dbeta_pct = 100*(ion_ns1/ion_ns2 - 1)
let nmos_large_dbeta_pct = 100*(ion_nl1/ion_nl2 - 1)
echo "nmos_small_dvt_mv = $&nmos_small_dvt_mv"
echo "nmos_large_dvt_mv = $&nmos_large_dvt_mv"
echo "nmos_small_dbeta_pct = $&nmos_small_dbeta_pct"
echo "nmos_large_dbeta_pct = $&nmos_large_dbeta_pct"

dc vgp -2.0 -0.2 1m
let ips1 = -i(vps1)
let ips2 = -i(vps2)
let ipl1 = -i(vpl1)
let ipl2 = -i(vpl2)
let vsg = -v(gp)
meas dc vt_ps1 find vsg when ips1=400n
meas dc vt_ps2 find vsg when ips2=400n
meas dc vt_pl1 find vsg when ipl1=400n
meas dc vt_pl2 find vsg when ipl2=400n
let at_ps1 = -(vt_ps1 + 0.5)
let at_ps2 = -(vt_ps2 + 0.5)
let at_pl1 = -(vt_pl1 + 0.5)
let at_pl2 = -(vt_pl2 + 0.5)
meas dc ion_ps1 find ips1 at=$&at_ps1
meas dc ion_ps2 find ips2 at=$&at_ps2
meas dc ion_pl1 find ipl1 at=$&at_pl1
meas dc ion_pl2 find ipl2 at=$&at_pl2

let pmos_small_dvt_mv   = 1000*(vt_ps1 - vt_ps2)
let pmos_large_dvt_mv   = 1000*(vt_pl1 - vt_pl2)
let pmos_small_dbeta_pct = 100*(ion_ps1/ion_ps2 - 1)
let pmos_large_dbeta_pct = 100*(ion_pl1/ion_pl2 - 1)
echo "pmos_small_dvt_mv = $&pmos_small_dvt_mv"
echo "pmos_large_dvt_mv = $&pmos_large_dvt_mv"
echo "pmos_small_dbeta_pct = $&pmos_small_dbeta_pct"
echo "pmos_large_dbeta_pct = $&pmos_large_dbeta_pct"
.endc
.end
