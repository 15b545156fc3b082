* lvshift.sp    level shifter under both supply orders and DVDD collapse
.options method=gear reltol=1e-4 vntol=1e-5

* ---------------------------------------------------------------- load
* Every copy drives the gates of the hold switch, the one load whose two
* gates must switch together. Their channels sit at half of AVDD, as CAP
* does. The largest trim switch loads OUT more, and is left out.
.subckt bench_load AVDD VSS OUT OUTB
evcm   vcm  VSS AVDD VSS 0.5
xloadn vcm  OUT  vcm VSS  sg13_hv_nmos w=20u l=0.45u ng=4
xloadp vcm  OUTB vcm AVDD sg13_hv_pmos w=40u l=0.45u ng=8
.ends bench_load

vhalf   half  0 {vdd/2}
vdhalf  dhalf 0 {dvdd/2}

* ---------------------------------------------------------------- AVDD first, IN low
* AVDD ramps with DVDD and IN at 0. DVDD comes up late, and IN then toggles
* with 100 ps edges.
vavdd1  avdd1 0 pwl(0 0 1u {vdd})
vdvdd1  dvdd1 0 pwl(0 0 5u 0 6u {dvdd})
vin1    in1   0 pwl(0 0 11u 0 11.0001u {dvdd} 14u {dvdd} 14.0001u 0)
vsense1 avdd1 avdd1_cell 0
xdut1   avdd1_cell dvdd1 0 in1 out1 outb1 lvshift
xload1  avdd1 0 out1 outb1 bench_load

* ---------------------------------------------------------------- AVDD first, IN high
* A trim input follows DVDD through its driver's 1 kOhm. IN tied to DVDD
* directly stopped a transient with 'timestep too small' on INB during the
* DVDD ramp.
vavdd2  avdd2 0 pwl(0 0 1u {vdd})
vdvdd2  dvdd2 0 pwl(0 0 5u 0 6u {dvdd})
vin2    in2_drive 0 pwl(0 0 5u 0 6u {dvdd})
rin2    in2_drive in2 1k
vsense2 avdd2 avdd2_cell 0
xdut2   avdd2_cell dvdd2 0 in2 out2 outb2 lvshift
xload2  avdd2 0 out2 outb2 bench_load

* ---------------------------------------------------------------- DVDD first
vavdd3  avdd3 0 pwl(0 0 2u 0 3u {vdd})
vdvdd3  dvdd3 0 pwl(0 0 1u {dvdd})
vsense3 avdd3 avdd3_cell 0
xdut3   avdd3_cell dvdd3 0 0 out3 outb3 lvshift
xload3  avdd3 0 out3 outb3 bench_load

* ---------------------------------------------------------------- DVDD collapse
* Both supplies ramp with IN high. DVDD then falls over 1 us with AVDD held,
* and IN falls with it.
vavdd4  avdd4 0 pwl(0 0 1u {vdd})
vdvdd4  dvdd4 0 pwl(0 0 1u {dvdd} 5u {dvdd} 6u 0)
vin4    in4_drive 0 pwl(0 0 1u {dvdd} 5u {dvdd} 6u 0)
rin4    in4_drive in4 1k
vsense4 avdd4 avdd4_cell 0
xdut4   avdd4_cell dvdd4 0 in4 out4 outb4 lvshift
xload4  avdd4 0 out4 outb4 bench_load

* ---------------------------------------------------------------- run
* A copy is in power-down when OUT is below half of AVDD and OUTB above it,
* and active the other way round. Currents are means over 2 us, well after
* each step.
.control
set num_threads=1
tran 1n 15u 0 1n
let vh = v(half)[0]
let dh = v(dhalf)[0]

* DVDD absent
meas tran absent_a avg i(vsense1) from=3u to=5u
meas tran absent_out find v(out1) at=5u
meas tran absent_outb find v(outb1) at=5u
let iavdd_absent_na = 1e9*absent_a
let pd_absent = (absent_out lt vh) and (absent_outb gt vh)

* DVDD late
meas tran late_a avg i(vsense1) from=8u to=10u
meas tran late_out find v(out1) at=10u
meas tran late_outb find v(outb1) at=10u
let iavdd_late_na = 1e9*late_a
let pd_late = (late_out lt vh) and (late_outb gt vh)

meas tran trim_a avg i(vsense2) from=8u to=10u
meas tran trim_out find v(out2) at=10u
meas tran trim_outb find v(outb2) at=10u
let iavdd_late_high_na = 1e9*trim_a
let active_late_high = (trim_out gt vh) and (trim_outb lt vh)

* IN high
meas tran high_a avg i(vsense1) from=12u to=14u
let iavdd_in_high_na = 1e9*high_a

* delays from IN at half of DVDD to each output at half of AVDD
meas tran out_rise trig v(in1) val=$&dh rise=1 td=10u targ v(out1) val=$&vh rise=1 td=10u
meas tran outb_fall trig v(in1) val=$&dh rise=1 td=10u targ v(outb1) val=$&vh fall=1 td=10u
meas tran out_fall trig v(in1) val=$&dh fall=1 td=10u targ v(out1) val=$&vh fall=1 td=10u
meas tran outb_rise trig v(in1) val=$&dh fall=1 td=10u targ v(outb1) val=$&vh rise=1 td=10u
let out_rise_ns = 1e9*out_rise
let outb_fall_ns = 1e9*outb_fall
let out_fall_ns = 1e9*out_fall
let outb_rise_ns = 1e9*outb_rise
let skew_rise_ps = 1e12*abs(outb_fall - out_rise)
let skew_fall_ps = 1e12*abs(outb_rise - out_fall)

* DVDD first
meas tran first_a avg i(vsense3) from=5u to=7u
meas tran first_out find v(out3) at=7u
meas tran first_outb find v(outb3) at=7u
let iavdd_first_na = 1e9*first_a
let pd_first = (first_out lt vh) and (first_outb gt vh)

* DVDD collapse
meas tran collapse_a avg i(vsense4) from=12u to=14u
meas tran collapse_out find v(out4) at=14u
meas tran collapse_outb find v(outb4) at=14u
let iavdd_collapse_na = 1e9*collapse_a
let pd_collapse = (collapse_out lt vh) and (collapse_outb gt vh)

echo "iavdd_absent_na = $&iavdd_absent_na"
echo "out_absent_v = $&absent_out"
echo "outb_absent_v = $&absent_outb"
echo "pd_absent = $&pd_absent"
echo "iavdd_late_na = $&iavdd_late_na"
echo "out_late_v = $&late_out"
echo "outb_late_v = $&late_outb"
echo "pd_late = $&pd_late"
echo "iavdd_late_high_na = $&iavdd_late_high_na"
echo "out_late_high_v = $&trim_out"
echo "outb_late_high_v = $&trim_outb"
echo "active_late_high = $&active_late_high"
echo "iavdd_in_high_na = $&iavdd_in_high_na"
echo "out_rise_ns = $&out_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "skew_rise_ps = $&skew_rise_ps"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "skew_fall_ps = $&skew_fall_ps"
echo "iavdd_first_na = $&iavdd_first_na"
echo "out_first_v = $&first_out"
echo "outb_first_v = $&first_outb"
echo "pd_first = $&pd_first"
echo "iavdd_collapse_na = $&iavdd_collapse_na"
echo "out_collapse_v = $&collapse_out"
echo "outb_collapse_v = $&collapse_outb"
echo "pd_collapse = $&pd_collapse"
.endc
.end
