# ============================================================================
# pdn.tcl    supply grid of the sequencer, DVDD and VSS
# ============================================================================
# The block sits inside the macro and has no ring. Cell rails on Metal1 meet
# upright TopMetal1 straps, which are the block's supply pins.

# ---------------------------------------------------------------- nets
add_global_connection -net DVDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS  -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power DVDD -ground VSS

# ---------------------------------------------------------------- grid
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe  -grid grid -layer Metal1    -width 0.44 -followpins
add_pdn_stripe  -grid grid -layer TopMetal1 -width 1.80 -pitch 12.0 -offset 3.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
