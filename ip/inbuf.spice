* ======================================================================
* inbuf.spice  input buffers on DVDD, level shifters into VDD
* ======================================================================

* Test mode overrides power-down, so PDI is PD and not TEST.
.subckt inbuf DVDD VDD VSS D0 D1 D2 D3 D4 D5 PD TEST DI0 DI1 DI2 DI3 DI4 DI5 PDI TESTI

* ---- code -------------------------------------------------------------
XB0 DVDD VDD VSS D0 DI0 inbuf_shifter
XB1 DVDD VDD VSS D1 DI1 inbuf_shifter
XB2 DVDD VDD VSS D2 DI2 inbuf_shifter
XB3 DVDD VDD VSS D3 DI3 inbuf_shifter
XB4 DVDD VDD VSS D4 DI4 inbuf_shifter
XB5 DVDD VDD VSS D5 DI5 inbuf_shifter

* ---- test, low without DVDD ------------------------------------------------
XBT DVDD VDD VSS TEST TESTI inbuf_shifter_low

* ---- power-down, held off in test mode, high without DVDD -------------------
XPIN  PDN  PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPIP  PDN  PD   DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
XNRA  PDL  PDN  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XNRB  PDL  TEST VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XNRC  PDL  PDN  NRM  DVDD sg13_lv_pmos w=2u l=0.13u ng=1
XNRD  NRM  TEST DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
XBP DVDD VDD VSS PDL PDI inbuf_shifter_high
.ends inbuf

* ----------------------------------------------------------------------
* Level shifter from DVDD to VDD, with a VDD buffer
* ----------------------------------------------------------------------
* The cross-coupled pull-ups are long and narrow so that a DVDD of 1.08 V overrides them at
* a VDD of 1.32 V. Every gate in the VDD domain swings rail to rail, so a DVDD below VDD
* leaves no pMOS half on.
.subckt inbuf_shifter DVDD VDD VSS A Y
XAN   AB  A   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XAP   AB  A   DVDD DVDD sg13_lv_pmos w=1u    l=0.13u ng=1
XSN   LB  A   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   ; input side
XSNB  L   AB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   ; complement side
XSP   LB  L   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1   ; weak cross-coupled pull-up
XSPB  L   LB  VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1   ; weak cross-coupled pull-up
XYN   Y   LB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XYP   Y   LB  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
.ends inbuf_shifter

* ----------------------------------------------------------------------
* The same shifter, resolved low or high when DVDD is missing
* ----------------------------------------------------------------------
* With DVDD at zero neither input device conducts and the latch would keep whatever state it
* powered up in. A long leaker, weaker than the pull-ups, sets the safe state instead. It
* fights a pull-up only in the other state, for under 1 uA.
.subckt inbuf_shifter_low DVDD VDD VSS A Y
XAN   AB  A   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XAP   AB  A   DVDD DVDD sg13_lv_pmos w=1u    l=0.13u ng=1
XSN   LB  A   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   ; input side
XSNB  L   AB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   ; complement side
XSP   LB  L   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1   ; weak cross-coupled pull-up
XSPB  L   LB  VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1   ; weak cross-coupled pull-up
XLEAK L   VDD VSS  VSS  sg13_lv_nmos w=0.15u l=10u   ng=1   ; Y low without DVDD
XYN   Y   LB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XYP   Y   LB  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
.ends inbuf_shifter_low

.subckt inbuf_shifter_high DVDD VDD VSS A Y
XAN   AB  A   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XAP   AB  A   DVDD DVDD sg13_lv_pmos w=1u    l=0.13u ng=1
XSN   LB  A   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   ; input side
XSNB  L   AB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1   ; complement side
XSP   LB  L   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1   ; weak cross-coupled pull-up
XSPB  L   LB  VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1   ; weak cross-coupled pull-up
XLEAK LB  VDD VSS  VSS  sg13_lv_nmos w=0.15u l=10u   ng=1   ; Y high without DVDD
XYN   Y   LB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XYP   Y   LB  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
.ends inbuf_shifter_high
