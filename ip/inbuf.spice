* ======================================================================
* inbuf.spice  input level shifters from DVDD into VDD
* ======================================================================

* Test mode overrides power-down, so PDI is PD and not TEST.
.subckt inbuf DVDD VDD VSS D0 D1 D2 D3 D4 D5 PD TEST DI0 DI1 DI2 DI3 DI4 DI5 PDI TESTI

* ---- code and test, low without DVDD --------------------------------------------
XB0 VDD VSS D0   DI0   inbuf_shifter
XB1 VDD VSS D1   DI1   inbuf_shifter
XB2 VDD VSS D2   DI2   inbuf_shifter
XB3 VDD VSS D3   DI3   inbuf_shifter
XB4 VDD VSS D4   DI4   inbuf_shifter
XB5 VDD VSS D5   DI5   inbuf_shifter
XBT VDD VSS TEST TESTI inbuf_shifter

* ---- power-down, held off in test mode, high without DVDD -------------------
* PDB is low for power-down, so a DVDD that is missing reads as power-down.
XPIN  PDN  PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPIP  PDN  PD   DVDD DVDD sg13_lv_pmos w=1u   l=0.13u ng=1
XNRA  PDL  PDN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XNRB  PDL  TEST VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XNRC  PDL  PDN  NRM  DVDD sg13_lv_pmos w=2u   l=0.13u ng=1
XNRD  NRM  TEST DVDD DVDD sg13_lv_pmos w=2u   l=0.13u ng=1
XPBN  PDB  PDL  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPBP  PDB  PDL  DVDD DVDD sg13_lv_pmos w=1u   l=0.13u ng=1
XBP VDD VSS PDB PDS inbuf_shifter
XPN   PDI  PDS  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPP   PDI  PDS  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
.ends inbuf

* ----------------------------------------------------------------------
* Level shifter from DVDD into VDD, Y follows A
* ----------------------------------------------------------------------
* A at DVDD can sit up to 0.24 V below VDD, so the first stage's pull-up is one narrow pMOS
* that leaks little with its gate there, and the second stage sees a rail-to-rail input.
* The pull-down is as weak as the pull-up, so rise and fall delays agree within 0.15 ns at
* every corner and the six bits switch together. A 1 ns skew between them gave a 2 LSB
* glitch at 31 to 32 that the bus loops took 45 ns to recover. A stack of two pull-ups left a
* floating node that the DC solver could not resolve at 0 C, and a latch made the whole
* DAC's operating point fail to converge, so the stage is a plain ratioed inverter. A missing
* DVDD leaves A low and Y low.
.subckt inbuf_shifter VDD VSS A Y
XUP   X    A   VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u  ng=1   ; weak pull-up
XDN   X    A   VSS  VSS  sg13_lv_nmos w=0.3u l=2u    ng=1   ; matches the pull-up's delay
XYN   Y    X   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XYP   Y    X   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
.ends inbuf_shifter
