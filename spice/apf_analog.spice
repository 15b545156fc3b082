* ============================================================================
* apf_analog.spice    analog part of the apf macro
* ============================================================================
* Hand-written. The leaf cells come from xschem. The macro above it is in
* apf.spice, and a deck includes both.

* ---------------------------------------------------------------- analog part
* Everything on AVDD, with the sequencer's DVDD-level outputs as inputs.
.subckt apf_analog AVDD DVDD VSS IN OUT VCM IREF EN_CORE CAP_ON OUT_ON TRIM0 TRIM1 TRIM2

* level shifters
xlsen   AVDD DVDD VSS EN_CORE ENH  ENHB  lvshift
xlscap  AVDD DVDD VSS CAP_ON  ONH  ONHB  lvshift
xlsout  AVDD DVDD VSS OUT_ON  RELH RELHB lvshift
xlst0   AVDD DVDD VSS TRIM0   T0H  T0HB  lvshift
xlst1   AVDD DVDD VSS TRIM1   T1H  T1HB  lvshift
xlst2   AVDD DVDD VSS TRIM2   T2H  T2HB  lvshift

* bias and reference
xbias   AVDD VSS IREF ENH ENHB VBN VCN VBP VCP        biasgen
xvcm    AVDD VSS ENHB VBN VCN RELH VCM                vcmref

* signal path
xcore   AVDD VSS IN XN XP CAP Z VBN VBP VCP ENH ENHB      dccii
xhold   AVDD VSS CAP CNODE ONH ONHB                   holdsw
xtrim   VSS CNODE T0H T1H T2H                         captrim
xbuf    AVDD VSS Z OUT VBN VCN VBP VCP RELH RELHB     outbuf
.ends apf_analog
