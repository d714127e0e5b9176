* ======================================================================
* dibble_ladder.spice  6-bit pseudo-resistive R-2R current DAC, top level
* ======================================================================

.subckt dibble_ladder VDD VSS DVDD IREF D0 D1 D2 D3 D4 D5 PD TEST STROBE IOUT ATEST

* ---- input buffers ------------------------------------------------------
* STROBE is reserved for the test-mode sequencer and is not connected in this netlist.
XIN   DVDD VSS D0 D1 D2 D3 D4 D5 PD TEST DI0 DI1 DI2 DI3 DI4 DI5 PDI TESTI inbuf

* ---- gate bias ----------------------------------------------------------
XGB   VDD VSS IREF VG VBUS VTAIL PDI gatebias

* ---- switch drivers and ladder ------------------------------------------
XDRV  VDD VSS VG DI0 DI1 DI2 DI3 DI4 DI5 PDI SWO0 SWO1 SWO2 SWO3 SWO4 SWO5
+     SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 SWT drivers
XLAD  VDD VG SWO0 SWO1 SWO2 SWO3 SWO4 SWO5 SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 SWT
+     BUS_OUT BUS_DUMP ladder

* ---- collectors and test mux --------------------------------------------
XCOL  VDD VSS VG VTAIL VBUS BUS_OUT BUS_DUMP IOUT_INT PDI collectors
XMUX  VDD VSS TESTI IOUT_INT IOUT ATEST testmux

* ---- wire loads -----------------------------------------------------------
* Estimates for the routes between blocks
XCIREF IREF  VSS cparasitic c=50f
XCVG   VG    VDD cparasitic c=100f
XCVBUS VBUS  VSS cparasitic c=30f
.ends dibble_ladder
