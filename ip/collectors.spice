* ======================================================================
* collectors.spice  bus collectors and times-four output mirror
* ======================================================================

.subckt collectors VDD VSS VG VTAIL VBUS BUS_OUT BUS_DUMP OUT_SENSE DUMP_SENSE TAP CAS_SENSE
+ IOUT_INT PD

* ----------------------------------------------------------------------------
* Output bus collector
* ----------------------------------------------------------------------------

* Each amplifier senses its bus on a pin of its own (OUT_SENSE, DUMP_SENSE, CAS_SENSE), where
* the loop has its one high-impedance point. The top cell joins each to its bus, and the
* stability bench opens the loop there.
* The amplifiers are never powered down. Their tails follow VTAIL, which
* is live in PD only while the reference is on and falls to zero with it.
xamp_out   VDD      VSS      VTAIL    OUT_SENSE VBUS GATE_OUT  auxamp
xin_out    BUS_OUT  GATE_OUT VSS      VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ saturated at 0.2 V up to 28 uA, 40 um2 for matching
xped_out   BUS_OUT  VG       VDD      VDD  sg13_lv_pmos w=3u  l=4u  ng=1  $ ladder unit scaled to 3 uA

* Miller compensation
* The series resistor moves the right-half-plane zero into the left half plane
* at the 3 uA pedestal, where the input device has its lowest transconductance.
xcc_out    GATE_OUT ZC_OUT   cap_cmim w=48u l=48u                       $ 3.5 pF, 60 degrees at the 3 uA pedestal
xrz_out    ZC_OUT   BUS_OUT  VSS      rppd w=0.5u l=40u                 $ 21 kOhm, about 1.5/gm of xin_out at 3 uA

* ----------------------------------------------------------------------------
* Times-four output mirror
* ----------------------------------------------------------------------------

* gate filter
* The output gates are isolated from GATE_OUT so that the Miller loop sees only
* the input device, and the ringing of the fast local loop never reaches IOUT_INT.
xriso      GATE_OUT GATE_MIR VSS      rppd w=0.5u l=30u                 $ 16 kOhm, 23 ns with the four output gates

* output devices
xmir1      TAP      GATE_MIR VSS      VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out
xmir2      TAP      GATE_MIR VSS      VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out
xmir3      TAP      GATE_MIR VSS      VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out
xmir4      TAP      GATE_MIR VSS      VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out

* pedestal return
xret1      TAP      VG       VDD      VDD  sg13_lv_pmos w=3u  l=4u  ng=1  $ copy of xped_out
xret2      TAP      VG       VDD      VDD  sg13_lv_pmos w=3u  l=4u  ng=1  $ copy of xped_out
xret3      TAP      VG       VDD      VDD  sg13_lv_pmos w=3u  l=4u  ng=1  $ copy of xped_out
xret4      TAP      VG       VDD      VDD  sg13_lv_pmos w=3u  l=4u  ng=1  $ copy of xped_out

* regulated cascode
xamp_cas   VDD      VSS      VTAIL    VBUS     CAS_SENSE GATE_CAS auxamp
xcas       IOUT_INT CAS_GATE TAP      VSS  sg13_lv_nmos w=80u l=0.5u ng=8 $ 0.13 V VDSsat at 98 uA
xcg        GATE_CAS VSS      cap_cmim w=28u l=28u                       $ 1.2 pF, dominant pole ahead of the amplifier mirror poles

* ----------------------------------------------------------------------------
* Dump bus collector
* ----------------------------------------------------------------------------

xamp_dump  VDD      VSS      VTAIL    DUMP_SENSE VBUS GATE_DUMP auxamp
xin_dump   BUS_DUMP GATE_DUMP VSS     VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ same as xin_out so both buses track
xped_dump  BUS_DUMP VG       VDD      VDD  sg13_lv_pmos w=3u  l=4u  ng=1  $ copy of xped_out

* Miller compensation
xcc_dump   GATE_DUMP ZC_DUMP cap_cmim w=48u l=48u                       $ same as xcc_out
xrz_dump   ZC_DUMP  BUS_DUMP VSS      rppd w=0.5u l=40u                 $ same as xrz_out

* ----------------------------------------------------------------------------
* Standby
* ----------------------------------------------------------------------------

* In PD the ladder is off, so the bus loops run on a standby current from VTAIL
* instead and hold every gate near its code-63 level. Only the cascode is off.

xpd_inv_p  PDB      PD       VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic only
xpd_inv_n  PDB      PD       VSS      VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only

* standby current
xpre_out1  PRE_OUT1 VTAIL    VDD      VDD  sg13_lv_pmos w=20u l=1u  ng=2 $ 1:1 copy of the VTAIL diode
xpre_out2  PRE_OUT2 VTAIL    VDD      VDD  sg13_lv_pmos w=20u l=1u  ng=2 $ four copies, about 22 uA
xpre_out3  PRE_OUT3 VTAIL    VDD      VDD  sg13_lv_pmos w=20u l=1u  ng=2 $ copy of xpre_out1
xpre_out4  PRE_OUT4 VTAIL    VDD      VDD  sg13_lv_pmos w=20u l=1u  ng=2 $ copy of xpre_out1
xpre_sw1   BUS_OUT  PDB      PRE_OUT1 VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ on in PD only
xpre_sw2   BUS_OUT  PDB      PRE_OUT2 VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ on in PD only
xpre_sw3   BUS_OUT  PDB      PRE_OUT3 VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ on in PD only
xpre_sw4   BUS_OUT  PDB      PRE_OUT4 VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ on in PD only
xpre_dump  PRE_DUMP VTAIL    VDD      VDD  sg13_lv_pmos w=20u l=1u  ng=2 $ near the code-63 dump current
xpre_swd   BUS_DUMP PDB      PRE_DUMP VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ on in PD only

* cascode gate switch
* In PD the output mirror pulls TAP to VSS, so the cascode amplifier drives
* xcg to its top rail. At wake xcg shares that charge with the cascode gate,
* which turns it on at once instead of slewing it up at 2 uA.
xcas_sw_n  GATE_CAS PDB      CAS_GATE VSS  sg13_lv_nmos w=2u  l=0.13u ng=1 $ transmission gate with xcas_sw_p
xcas_sw_p  GATE_CAS PD       CAS_GATE VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ covers the gate near VDD
xcas_off   CAS_GATE PD       VSS      VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 $ keeps IOUT at zero in PD

.ends collectors
