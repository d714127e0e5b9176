* ============================================================================
* collectors.spice : bus collectors and times-four output mirror
* ============================================================================

.subckt collectors VDD VSS VG VTAIL VBUS BUS_OUT BUS_DUMP IOUT_INT PD

* ----------------------------------------------------------------------------
* Output bus collector
* ----------------------------------------------------------------------------

* Each loop probe is a 0 V source in series with an amplifier's sensing input, where the
* loop has its one high-impedance point. The stability bench sets its AC amplitude to read
* the loop gain; it is a short otherwise.
vloop_out  BUS_OUT  OUT_SENSE DC 0 AC 0
xamp_out   VDD      VSS      VTAIL    OUT_SENSE VBUS GATE_OUT  PD  auxamp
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
vloop_cas  TAP      CAS_SENSE DC 0 AC 0
xamp_cas   VDD      VSS      VTAIL    VBUS     CAS_SENSE GATE_CAS PD auxamp
xcas       IOUT_INT GATE_CAS TAP      VSS  sg13_lv_nmos w=80u l=0.5u ng=8 $ 0.13 V VDSsat at 98 uA
xcg        GATE_CAS VSS      cap_cmim w=28u l=28u                       $ 1.2 pF, dominant pole ahead of the amplifier mirror poles

* ----------------------------------------------------------------------------
* Dump bus collector
* ----------------------------------------------------------------------------

vloop_dump BUS_DUMP DUMP_SENSE DC 0 AC 0
xamp_dump  VDD      VSS      VTAIL    DUMP_SENSE VBUS GATE_DUMP PD auxamp
xin_dump   BUS_DUMP GATE_DUMP VSS     VSS  sg13_lv_nmos w=20u l=2u  ng=4  $ same as xin_out so both buses track
xped_dump  BUS_DUMP VG       VDD      VDD  sg13_lv_pmos w=3u  l=4u  ng=1  $ copy of xped_out

* Miller compensation
xcc_dump   GATE_DUMP ZC_DUMP cap_cmim w=48u l=48u                       $ same as xcc_out
xrz_dump   ZC_DUMP  BUS_DUMP VSS      rppd w=0.5u l=40u                 $ same as xrz_out

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xwire_out  BUS_OUT  VSS      cparasitic c=100f
xwire_dump BUS_DUMP VSS      cparasitic c=100f
xwire_iout IOUT_INT VSS      cparasitic c=50f

.ends collectors
