* ======================================================================
* drivers.spice  switch gate drivers between VDD and VG
* ======================================================================

.subckt drivers VDD VSS VG D0 D1 D2 D3 D4 D5 PD SWO0 SWO1 SWO2 SWO3 SWO4 SWO5
+ SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 SWT

* ---- power-down complement -----------------------------------------
XPN   PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPP   PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- switch pairs ---------------------------------------------------
XB0 VDD VSS VG D0 PDB SWO0 SWD0 driver_pair
XB1 VDD VSS VG D1 PDB SWO1 SWD1 driver_pair
XB2 VDD VSS VG D2 PDB SWO2 SWD2 driver_pair
XB3 VDD VSS VG D3 PDB SWO3 SWD3 driver_pair
XB4 VDD VSS VG D4 PDB SWO4 SWD4 driver_pair
XB5 VDD VSS VG D5 PDB SWO5 SWD5 driver_pair

* ---- termination switch ---------------------------------------------
* Driven like a switch gate so that its level and edge match the legs
XTI   PDR PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTIP  PDR PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTS VDD VSS VG PDR PDB SWT driver_stage
.ends drivers

* ----------------------------------------------------------------------
* One bit: the output switch conducts for D high, the dump switch for D low
* ----------------------------------------------------------------------
.subckt driver_pair VDD VSS VG D PDB SWO SWD
XDN   DB  D   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDP   DB  D   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* on_out low selects BUS_OUT
XOA   ON_OUT D   NO  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOB   NO     PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOC   ON_OUT D   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOD   ON_OUT PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* on_dump low selects BUS_DUMP
XMA   ON_DUMP DB  ND  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB   ND      PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMC   ON_DUMP DB  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMD   ON_DUMP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

XSO VDD VSS VG ON_OUT  SELO SWO driver_stage
XSD VDD VSS VG ON_DUMP SELD SWD driver_stage
XSON  SELO ON_OUT  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSOP  SELO ON_OUT  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSDN  SELD ON_DUMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSDP  SELD ON_DUMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends driver_pair

* ----------------------------------------------------------------------
* Output stage: VDD when SEL is low, VG when SEL is high (SELB its complement)
* ----------------------------------------------------------------------
* The pull-up is half the pull-down, so a switch turns on before its partner turns off and
* the leg never floats. The pull-down is a transmission gate because VG sits 0.37 to 0.72 V
* above VSS, where a lone nMOS with its body at VSS would leave the gate short of VG.
.subckt driver_stage VDD VSS VG SELB SEL OUT
XUP   OUT SEL  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; pull-up to VDD
XDNN  OUT SEL  VG  VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; pull-down to VG
XDNP  OUT SELB VG  VDD sg13_lv_pmos w=2u l=0.13u ng=1   ; pull-down to VG, low VG corners
.ends driver_stage
