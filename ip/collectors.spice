* ======================================================================
* collectors.spice  bus collectors and times-four output mirror
* ======================================================================

.subckt collectors VDD VSS VG VTAIL VBUS BUS_OUT BUS_DUMP OUT_SENSE DUMP_SENSE TAP CAS_SENSE
+ IOUT_INT PD

* Each amplifier senses its bus on a pin of its own (OUT_SENSE, DUMP_SENSE, CAS_SENSE), where
* the loop has its one high-impedance point. The top cell joins each to its bus, and the
* stability bench opens the loop there.

* ----------------------------------------------------------------------------
* Output bus collector
* ----------------------------------------------------------------------------

* The pedestals hang on VTAIL, which stays live in PD while the reference is on. The bus
* loops then rest at their code-0 level in standby and need no standby current of their own.
xamp_out   VDD      VSS      VTAIL    OUT_SENSE VBUS GATE_OUT  auxamp
xin_out    BUS_OUT  GATE_OUT SRC_IN   VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ saturated at 0.2 V up to 28 uA, 40 um2 for matching
xsw_in     SRC_IN   VDD      VSS      VSS  sg13_lv_nmos w=10u l=0.13u ng=2 $ copy of the output source switches, always on
xped_out   BUS_OUT  VTAIL    VDD      VDD  sg13_lv_pmos w=30u l=2u  ng=3  $ 0.75 of the VTAIL diode, about 4 uA

* buffered Miller compensation
* The capacitor returns to a follower of the bus, not to the bus. When the whole current
* leaves a bus, the follower carries the gate down at once, and the bus no longer has to
* charge the capacitor from its 4 uA pedestal, which took the loop into slew for 150 ns.
xfol_out   VSS      BUS_OUT  FOL_OUT  FOL_OUT sg13_lv_pmos w=10u l=0.5u ng=2 $ own well, 1/gm below the pair's so no zero under crossover
xfb_out    FOL_OUT  VTAIL    VDD      VDD  sg13_lv_pmos w=30u l=1u  ng=4  $ 1.5 times the VTAIL diode, 8 uA
xcc_out    GATE_OUT FOL_OUT  cap_cmim w=37u l=37u                       $ 2 pF, 6 to 9 MHz crossover with the 11 uA tail

* ----------------------------------------------------------------------------
* Times-four output mirror
* ----------------------------------------------------------------------------

* gate filter and power-down switch
* In PD the output gates are parted from GATE_OUT and held at VSS, so the mirror stacks off
* under the cascode, and the cascode's leakage to VSS meets a device at negative VGS.
xriso      GATE_OUT GATE_FLT VSS      rppd w=0.5u l=8u                  $ 4 kOhm, with the switch about 6 ns on the output gates
xmir_sw_n  GATE_FLT PDB      GATE_MIR VSS  sg13_lv_nmos w=2u  l=0.13u ng=1 $ passes the gate level
xmir_sw_p  GATE_FLT PD       GATE_MIR VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ transmission gate with xmir_sw_n
xmir_off   GATE_MIR PD       VSS      VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 $ output devices off in PD

* output devices
xmir1      TAP      GATE_MIR SRC1     VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out
xmir2      TAP      GATE_MIR SRC2     VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out
xmir3      TAP      GATE_MIR SRC3     VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out
xmir4      TAP      GATE_MIR SRC4     VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ copy of xin_out

* dummies
* The ends of the output row and both sides of xin_dump, every terminal on VSS
xdum1      VSS      VSS      VSS      VSS  sg13_lv_nmos w=10u l=2u  ng=2
xdum2      VSS      VSS      VSS      VSS  sg13_lv_nmos w=10u l=2u  ng=2
xdum3      VSS      VSS      VSS      VSS  sg13_lv_nmos w=10u l=2u  ng=2
xdum4      VSS      VSS      VSS      VSS  sg13_lv_nmos w=10u l=2u  ng=2

* source switches
* With the gate at VSS an output device still leaks about 0.2 uA at 105 C, and the cascode
* above it as much again, all of it drawn from IOUT. In PD each source is opened, so the
* device sits at a negative VGS, and TAP is lifted (by the returns in standby, by xtap_up in
* deep power-down), which turns the cascode off as well.
xsw1       SRC1     PDB      VSS      VSS  sg13_lv_nmos w=10u l=0.13u ng=2 $ 2 mV at 25 uA, the halo keeps it tight
xsw2       SRC2     PDB      VSS      VSS  sg13_lv_nmos w=10u l=0.13u ng=2 $ copy of xsw1
xsw3       SRC3     PDB      VSS      VSS  sg13_lv_nmos w=10u l=0.13u ng=2 $ copy of xsw1
xsw4       SRC4     PDB      VSS      VSS  sg13_lv_nmos w=10u l=0.13u ng=2 $ copy of xsw1
xtap_up    TAP      LIVE     VDD      VDD  sg13_lv_pmos w=0.15u l=20u ng=1 $ weak, only the leakage of the open stack

* pedestal return
xret1      TAP      VTAIL    VDD      VDD  sg13_lv_pmos w=22u l=2u  ng=3  $ 22/30 of xped_out, four leave 4.4 uA in the cascode
xret2      TAP      VTAIL    VDD      VDD  sg13_lv_pmos w=22u l=2u  ng=3  $ copy of xret1
xret3      TAP      VTAIL    VDD      VDD  sg13_lv_pmos w=22u l=2u  ng=3  $ copy of xret1
xret4      TAP      VTAIL    VDD      VDD  sg13_lv_pmos w=22u l=2u  ng=3  $ copy of xret1

* keep-alive
* The returns at TAP leave about 4.4 uA in the cascode at code 0, so its source pole stays
* above the cascode loop. The rest is taken back at IOUT_INT, 0.5 uA short so that the
* cascode never starves on mismatch.
xkeep      KEEP     VTAIL    VDD      VDD  sg13_lv_pmos w=28u l=2u  ng=4  $ 3.8 uA
xkeep_sw   IOUT_INT PD       KEEP     VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 $ off in PD, so the keep-alive current stays off IOUT

* ----------------------------------------------------------------------------
* Regulated cascode
* ----------------------------------------------------------------------------

* The cascode amplifier runs only when awake. In PD its tail line is lifted to VDD, and the
* gate is held at GATE_DUMP, which rests at the code-0 level of a mirror gate. At wake the
* amplifier starts from there instead of from a rail.
xtail_sw_p VTAIL    PD       TAIL_CAS VDD  sg13_lv_pmos w=1u  l=0.13u ng=1 $ bias line only
xtail_sw_n VTAIL    PDB      TAIL_CAS VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 $ bias line only
xtail_off  TAIL_CAS PDB      VDD      VDD  sg13_lv_pmos w=1u  l=0.13u ng=1 $ amplifier tail off in PD

xamp_cas   VDD      VSS      TAIL_CAS VBUS     CAS_SENSE GATE_CAS auxamp
xcas       IOUT_INT GATE_CAS TAP      VSS  sg13_lv_nmos w=80u l=0.5u ng=8 $ 0.13 V VDSsat at 98 uA
xcg        GATE_CAS VSS      cap_cmim w=31u l=31u                       $ 1.4 pF, dominant pole, scaled with the 11 uA tail

xpre_sw_n  GATE_CAS PD       GATE_DUMP VSS sg13_lv_nmos w=1u  l=0.13u ng=1 $ preset in PD only
xpre_sw_p  GATE_CAS PDB      GATE_DUMP VDD sg13_lv_pmos w=1u  l=0.13u ng=1 $ transmission gate with xpre_sw_n

* In deep power-down GATE_DUMP has no tail behind it and rests near 0.13 V, where the wide
* cascode leaks into IOUT at 105 C. Both gates are then pulled to VSS.
xdeep      GATE_CAS LIVEB    VSS      VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ gate charge only

* ----------------------------------------------------------------------------
* Dump bus collector
* ----------------------------------------------------------------------------

xamp_dump  VDD      VSS      VTAIL    DUMP_SENSE VBUS GATE_DUMP auxamp
xin_dump   BUS_DUMP GATE_DUMP VSS     VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ same as xin_out so both buses track
xped_dump  BUS_DUMP VTAIL    VDD      VDD  sg13_lv_pmos w=30u l=2u  ng=3  $ copy of xped_out

* buffered Miller compensation
xfol_dump  VSS      BUS_DUMP FOL_DUMP FOL_DUMP sg13_lv_pmos w=10u l=0.5u ng=2 $ copy of xfol_out
xfb_dump   FOL_DUMP VTAIL    VDD      VDD  sg13_lv_pmos w=30u l=1u  ng=4  $ copy of xfb_out
xcc_dump   GATE_DUMP FOL_DUMP cap_cmim w=37u l=37u                       $ same as xcc_out

* ----------------------------------------------------------------------------
* Power-down complement
* ----------------------------------------------------------------------------

xpd_inv_p  PDB      PD       VDD      VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 $ drives the four source switches in about 1 ns
xpd_inv_n  PDB      PD       VSS      VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ pairs with xpd_inv_p

* ----------------------------------------------------------------------------
* VTAIL keeper
* ----------------------------------------------------------------------------

* With the reference off nothing drives VTAIL, which then floats about 0.15 V below VDD and
* leaves every tail, pedestal and return leaking. LIVE stays high while the VTAIL diode
* carries current. When it falls, a weak pull-up holds VTAIL at VDD, and the VTAIL sink
* overrides it as soon as the reference returns.
xlive      LIVE     VTAIL    VDD      VDD  sg13_lv_pmos w=4u    l=1u  ng=1 $ 1/10 of the VTAIL diode, twice the load
xlive_ld   LIVE     VDD      VSS      VSS  sg13_lv_nmos w=0.15u l=40u ng=1 $ 0.4 to 0.6 uA over the corners
xkeeper    VTAIL    LIVE     VDD      VDD  sg13_lv_pmos w=0.15u l=3u  ng=1 $ 2 uA at most, below the 5.5 uA VTAIL sink
xlive_inv_p LIVEB   LIVE     VDD      VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ logic only
xlive_inv_n LIVEB   LIVE     VSS      VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ logic only

.ends collectors
