* outbuf_hd2.sp    distortion, output conductance and input capacitance of the buffer
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/outbuf.spice
.include $ROOT/build/netlist/biasgen.spice
.include $ROOT/benches/fixture.spice
.options method=gear reltol=1e-4 vntol=1e-5
.param vdd=3.3
.param zlevel={vdd/2+0.05} z_ac=0 out_ac=0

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
vz     zsource 0 dc {zlevel} ac {z_ac} sin({zlevel} 0.3 1meg)
rz     zsource z 16k
xdut   avdd 0 z out vbn vcn vbp vcp relh relhb outbuf
cload  out 0 2p
iout   0 out dc 0 ac {out_ac}

* ---------------------------------------------------------------- run
.control
set num_threads=1

* input capacitance and lag at 1 MHz
alterparam z_ac=1
reset
ac lin 1 1meg 1meg
let admittance = (v(zsource) - v(z))/16k/v(z)
let cin_ff = 1e15*imag(admittance)/(2*pi*1meg)
let lag_deg = -180/pi*cph(v(out)/v(z))
echo "cin_ff = $&cin_ff"
echo "lag_deg = $&lag_deg"

* output conductance at 1 MHz
* The load is an ideal capacitor, so the real part is the buffer's alone.
alterparam z_ac=0
alterparam out_ac=1
reset
ac lin 1 1meg 1meg
let gout_ms = 1e3*real(1/v(out))
echo "gout_ms = $&gout_ms"

* tone
alterparam out_ac=0
reset
save v(out) vavdd#branch
tran 0.5n 4u 2u 0.5n
meas tran supply avg i(vavdd) from=2u to=4u
let iq_ua = -1e6*supply
echo "iq_ua = $&iq_ua"

* harmonics over two whole periods
linearize v(out)
let points = length(v(out)) - 1
let tone = v(out)[0,points-1]
let phase = 2*pi*vector(points)/points
let amplitude = vector(10)
let order = 1
while order < 10
  let in_phase = 2*mean(tone*cos(2*order*phase))
  let quadrature = 2*mean(tone*sin(2*order*phase))
  let amplitude[order] = sqrt(in_phase^2 + quadrature^2)
  let order = order + 1
end
let hd2_db = 20*log10(amplitude[2]/amplitude[1])
let hd3_db = 20*log10(amplitude[3]/amplitude[1])
let harmonics = amplitude[2]^2 + amplitude[3]^2 + amplitude[4]^2 + amplitude[5]^2
let harmonics = harmonics + amplitude[6]^2 + amplitude[7]^2 + amplitude[8]^2 + amplitude[9]^2
let thd_db = 10*log10(harmonics/amplitude[1]^2)

echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
echo "thd_db = $&thd_db"
.endc
.end
