* ======================================================================
* inbuf.spice  input buffers on DVDD for code, PD and TEST
* ======================================================================

* Test mode overrides power-down, so PDI is PD and not TEST.
.subckt inbuf DVDD VSS D0 D1 D2 D3 D4 D5 PD TEST DI0 DI1 DI2 DI3 DI4 DI5 PDI TESTI

* ---- code -------------------------------------------------------------
XB0 DVDD VSS D0 DI0 inbuf_buffer
XB1 DVDD VSS D1 DI1 inbuf_buffer
XB2 DVDD VSS D2 DI2 inbuf_buffer
XB3 DVDD VSS D3 DI3 inbuf_buffer
XB4 DVDD VSS D4 DI4 inbuf_buffer
XB5 DVDD VSS D5 DI5 inbuf_buffer

* ---- test ---------------------------------------------------------------
XBT DVDD VSS TEST TESTI inbuf_buffer

* ---- power-down, held off in test mode ----------------------------------
XPIN  PDN  PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPIP  PDN  PD   DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
XNRA  PDI  PDN  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XNRB  PDI  TEST VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XNRC  PDI  PDN  NRM  DVDD sg13_lv_pmos w=2u l=0.13u ng=1
XNRD  NRM  TEST DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends inbuf

* ----------------------------------------------------------------------
* Two inverters, the second sized to drive a block's inputs
* ----------------------------------------------------------------------
.subckt inbuf_buffer DVDD VSS A Y
XAN   AB A  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XAP   AB A  DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
XYN   Y  AB VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XYP   Y  AB DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends inbuf_buffer
