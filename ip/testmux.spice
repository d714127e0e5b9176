* ======================================================================
* testmux.spice  transmission-gate steering to IOUT or ATEST
* ======================================================================

.subckt testmux VDD VSS TEST IOUT_INT IOUT ATEST

* ---- select complement ----------------------------------------------
XTN   TESTB TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTP   TESTB TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- gates ------------------------------------------------------------
* 20 um halves drop 35 mV at 100 uA with the pin at 0.45 V and VDD at 1.08 V, which the
* collector stack absorbs. Near mid-supply at 1.08 V both halves are weak and the drop reaches
* 0.15 V, but there the stack has more than 0.3 V to spare.
XION  IOUT_INT  TESTB IOUT  VSS sg13_lv_nmos w=20u l=0.13u ng=2   ; IOUT, nMOS half
XIOP  IOUT_INT  TEST  IOUT  VDD sg13_lv_pmos w=20u l=0.13u ng=2   ; IOUT, pMOS half
XATN  IOUT_INT  TEST  ATEST VSS sg13_lv_nmos w=20u l=0.13u ng=2   ; ATEST, nMOS half
XATP  IOUT_INT  TESTB ATEST VDD sg13_lv_pmos w=20u l=0.13u ng=2   ; ATEST, pMOS half

* ---- wire load --------------------------------------------------------
XCIO  IOUT_INT  VSS cparasitic c=50f
.ends testmux
