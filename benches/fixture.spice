* ============================================================================
* fixture.spice    bench sources shared by the apf testbenches
* ============================================================================

* ---------------------------------------------------------------- IREF
* A PMOS mirror on its own supply, so IREF sees a transistor's output
* resistance and compliance to AVDD rather than an ideal source. Its gate is
* decoupled, because the bare gate node stopped the pd transient at ff,
* 3.6 V and -40 C with 'timestep too small' when the bias cell took IREF.
.subckt bench_iref IREF
virefs irefs 0 {vdd}
iref0  irefg 0 10u
xirefd irefg irefg irefs irefs sg13_hv_pmos w=8u l=2u ng=1
xirefo IREF  irefg irefs irefs sg13_hv_pmos w=8u l=2u ng=1
cirefg irefg irefs 1p
.ends bench_iref

* ---------------------------------------------------------------- whole macro
* The sources and the load of every whole-macro bench around one apf.
* IREFO is the output of the IREF mirror and IREF the macro's pin. A deck
* gives both ports one node, or puts its own 0 V ammeter between them. Only
* the benches that report the IREF current take the ammeter, since that node
* stopped the wake and tone transients at slow.
*
* AVDD and DVDD ramp up from zero between their start and end times. An end
* of 0 holds the supply up from the start, for a stage that continues from
* the node voltages of an earlier one.
* EN rises at en_rise, falls at en_fall and rises again at en_again, with
* 1 ns edges. The defaults of the last two lie beyond every run. With
* active=1, EN and the sequencer's outputs start high, as after READY.
* CLK runs from clk_start, for clk_pulses periods or to the end with 0.
* The tone has its peak and phase (deg) at the start, and a tone_stop of 0
* keeps it running to the end.
* The logic inputs follow the DVDD supply, as a driver on DVDD would.
* With sequencer=0 the analog part runs alone, and sources give EN_CORE,
* CAP_ON and OUT_ON the sequencer's timing (core_on, cap_on and out_on, all
* low at en_fall). READY is then held low.
* The trim code is t2 t1 t0. A trim_change above 0 moves it to t2_after
* t1_after t0_after at that time, with a 1 ns edge.
.subckt bench_apf IN OUT EN READY IREFO IREF
+ avdd_start=0 avdd_end=1u dvdd_start=0 dvdd_end=1u
+ en_rise=2.02u en_fall=1 en_again=2 active=0
+ t0=1 t1=1 t2=0 trim_change=0 t0_after=1 t1_after=1 t2_after=0
+ clk_start=0 clk_pulses=0
+ tone_peak=0.3 tone_phase=0 tone_stop=0
+ sequencer=1 core_on=2.0625u cap_on=2.5625u out_on=3.5625u

* supplies
.if (avdd_end > 0)
vavdd  avdd  0 pwl(0 0 {max(avdd_start, 1p)} 0 {avdd_end} {vdd})
.else
vavdd  avdd  0 {vdd}
.endif
.if (dvdd_end > 0)
vdvdd  dvdd  0 pwl(0 0 {max(dvdd_start, 1p)} 0 {dvdd_end} {dvdd})
.else
vdvdd  dvdd  0 {dvdd}
.endif
xiref  IREFO bench_iref

* tone through 100 Ohm, return at VCM
.if (tone_stop > 0)
bsig   sig vcm v = {tone_peak}*sin(2*pi*1e6*time + {tone_phase}*pi/180)*u({tone_stop} - time)
.else
vsig   sig vcm sin(0 {tone_peak} 1meg 0 0 {tone_phase})
.endif
rsig   sig IN 100

* CLK and EN through 1 kOhm, with the wire to each pin
* Without the wire, the clock gate's input alone loads CLK (about 7 fF), and
* the transients stopped with 'timestep too small' on CLK edges at every
* corner, at random edges.
vclk   clk_drive 0 pulse(0 {dvdd} {clk_start} 1n 1n 30.25n 62.5n {clk_pulses})
rclk   clk_drive clk 1k
cclk   clk 0 50f
ven    en_drive 0 pwl(0 {active*dvdd} {en_rise} {active*dvdd} {en_rise + 1n} {dvdd}
+                     {en_fall} {dvdd} {en_fall + 1n} 0
+                     {en_again} 0 {en_again + 1n} {dvdd})
ren    en_drive EN 1k
cen    EN 0 50f

* trim code
.if (trim_change > 0)
vchange change_drive 0 pwl(0 0 {trim_change} 0 {trim_change + 1n} 1)
btrim0 trim0_drive 0 v = ({t0} + ({t0_after} - {t0})*v(change_drive))*v(dvdd)
rtrim0 trim0_drive trim0 1k
btrim1 trim1_drive 0 v = ({t1} + ({t1_after} - {t1})*v(change_drive))*v(dvdd)
rtrim1 trim1_drive trim1 1k
btrim2 trim2_drive 0 v = ({t2} + ({t2_after} - {t2})*v(change_drive))*v(dvdd)
rtrim2 trim2_drive trim2 1k
.else
btrim0 trim0_drive 0 v = {t0}*v(dvdd)
rtrim0 trim0_drive trim0 1k
btrim1 trim1_drive 0 v = {t1}*v(dvdd)
rtrim1 trim1_drive trim1 1k
btrim2 trim2_drive 0 v = {t2}*v(dvdd)
rtrim2 trim2_drive trim2 1k
.endif

* load and macro
cout   OUT 0 2p
.if (sequencer == 1)
xdut   avdd dvdd 0 IN OUT vcm IREF EN clk trim0 trim1 trim2 READY apf
.else
vcore  core_drive 0 pwl(0 {active*dvdd} {core_on} {active*dvdd} {core_on + 1n} {dvdd} {en_fall} {dvdd} {en_fall + 1n} 0)
rcore  core_drive en_core 1k
vcap   cap_drive  0 pwl(0 {active*dvdd} {cap_on} {active*dvdd} {cap_on + 1n} {dvdd} {en_fall} {dvdd} {en_fall + 1n} 0)
rcap   cap_drive  cap_on 1k
vout   out_drive  0 pwl(0 {active*dvdd} {out_on} {active*dvdd} {out_on + 1n} {dvdd} {en_fall} {dvdd} {en_fall + 1n} 0)
rout   out_drive  out_on 1k
rready READY 0 1meg
xana   avdd dvdd 0 IN OUT vcm IREF en_core cap_on out_on trim0 trim1 trim2 apf_analog
.endif
.ends bench_apf
