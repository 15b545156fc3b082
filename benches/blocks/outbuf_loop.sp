* outbuf_loop.sp    loop gain of the output buffer by Tian's method
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/outbuf.spice
.include $ROOT/build/netlist/biasgen.spice
.include $ROOT/benches/fixture.spice
.param vdd=3.3
.param zlevel={vdd/2+0.05} sense_ac=0 mirror_ac=0

* ---------------------------------------------------------------- bias
vavdd  avdd        0 {vdd}
vbias  avdd_bias   0 {vdd}
xiref  iref        bench_iref
venh   enh_drive   0 {vdd}
renh   enh_drive   enh 1k
venhb  enhb_drive  0 0
renhb  enhb_drive  enhb 1k
vrel   relh_drive  0 {vdd}
rrel   relh_drive  relh 1k
vrelb  relhb_drive 0 0
rrelb  relhb_drive relhb 1k
xbias  avdd_bias 0 iref enh enhb vbn vcn vbp vcp biasgen

* ---------------------------------------------------------------- buffer
* Z sits behind the 16 kOhm source impedance of the core, OUT drives the pin.
vz     zsource 0 {zlevel}
rz     zsource z 16k
xdut   avdd 0 z out vbn vcn vbp vcp relh relhb outbuf
cload  out 0 2p

* ---------------------------------------------------------------- injections
* The loop is broken at the MIRROR end of RBREAK. A current across a resistor
* is a series voltage, so two shunt injections at its ends give both of Tian's
* runs without opening the cell.
isense  0 xdut.sense  dc 0 ac {sense_ac}
imirror 0 xdut.mirror dc 0 ac {mirror_ac}

* ---------------------------------------------------------------- run
.control
set num_threads=1

* injection at SENSE
alterparam sense_ac=1
reset
ac dec 100 100k 10g
let z_ss = v(xdut.sense)
let z_ms = v(xdut.mirror)

* injection at MIRROR
alterparam sense_ac=0
alterparam mirror_ac=1
reset
ac dec 100 100k 10g
let z_sm = v(xdut.sense)
let z_mm = v(xdut.mirror)

* RBREAK and the two Tian ratios
* The two runs are the plots ac1 and ac2 of a fresh ngspice.
setplot ac1
let z_sm = ac2.z_sm
let z_mm = ac2.z_mm
let y_break = z_ms/(z_ss*z_mm - z_sm*z_ms)
let v_series = y_break*(z_mm - z_ms)
let ratio_v = (1 - v_series)/v_series
let i_probe = y_break*(z_mm - z_sm)
let ratio_i = i_probe/(1 - i_probe)
let loop = (ratio_v*ratio_i - 1)/(ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* margin at every fall through 0 dB
* A loop that never reaches 0 dB counts as 180 degrees, one of the wrong sign as 0.
let peak_db = vecmax(loop_db)
let pm_deg = 180
let last = length(loop_db) - 1
let index = 0
while index < last
  if loop_db[index] >= 0
    if loop_db[index+1] < 0
      let fraction = loop_db[index]/(loop_db[index] - loop_db[index+1])
      let crossing = loop_deg[index] + fraction*(loop_deg[index+1] - loop_deg[index])
      if 180 + crossing < pm_deg
        let pm_deg = 180 + crossing
      end
    end
  end
  let index = index + 1
end
if real(loop[0]) <= 0
  let pm_deg = 0
end
if pm_deg < 0
  let pm_deg = 0
end
let dc_db = loop_db[0]

echo "pm_deg = $&pm_deg"
echo "peak_db = $&peak_db"
echo "dc_db = $&dc_db"
.endc
.end
