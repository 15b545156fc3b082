* ============================================================================
* apf.spice    90-degree all-pass macro, top level
* ============================================================================
* Hand-written. The analog part is in apf_analog.spice, which the decks
* include beside this file, so that a drawn apf_analog can take its place.
* wakeseq comes from synthesis.

* ---------------------------------------------------------------- macro
.subckt apf AVDD DVDD VSS IN OUT VCM IREF EN CLK TRIM0 TRIM1 TRIM2 READY
xseq    CLK EN EN_CORE CAP_ON OUT_ON READY DVDD VSS   wakeseq
xana    AVDD DVDD VSS IN OUT VCM IREF EN_CORE CAP_ON OUT_ON TRIM0 TRIM1 TRIM2  apf_analog
.ends apf
