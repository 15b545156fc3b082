* ============================================================================
* fixture.spice    bench sources shared by the apf testbenches
* ============================================================================

* ---------------------------------------------------------------- IREF
* A PMOS mirror on its own supply, so IREF sees a transistor's output
* resistance and compliance to AVDD rather than an ideal source. Its gate is
* decoupled, because the bare gate node stopped the pd transient at ff,
* 3.6 V and -40 C with 'timestep too small' when the bias cell took IREF.
* Only the benches that report the IREF current put a 0 V source in series
* with IREF, since that node stopped the wake and tone transients at slow.
.subckt bench_iref IREF
virefs irefs 0 {vdd}
iref0  irefg 0 10u
xirefd irefg irefg irefs irefs sg13_hv_pmos w=8u l=2u ng=1
xirefo IREF  irefg irefs irefs sg13_hv_pmos w=8u l=2u ng=1
cirefg irefg irefs 1p
.ends bench_iref
