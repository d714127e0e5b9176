* ======================================================================
* stability.spice  the circuit of the stability bench, wired from the leaf cells
* ======================================================================
* Included by the decks that benches/stability.sh writes, after the sign-off's header and
* netlist, benches/fixture.spice and the stage's .param code_from and code_to.

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
XREF   IREF 0 reference

* ---- code pins, from the stage's codes ---------------------------------------------
* The pins hold code_from in DC and AC, and step to code_to at 10 ns with a 1 ns edge in a
* transient. VCODE and VNEXT hold the two codes for the control block to read.
.func bit(n, weight) {floor(n/weight) - 2*floor(n/(2*weight))}
VCODE  STAGE_CODE 0 {code_from}
VNEXT  STAGE_NEXT 0 {code_to}
VD0    D0S    0 PWL(0 {dvdd*bit(code_from, 1)} 10n {dvdd*bit(code_from, 1)} 11n {dvdd*bit(code_to, 1)})
VD1    D1S    0 PWL(0 {dvdd*bit(code_from, 2)} 10n {dvdd*bit(code_from, 2)} 11n {dvdd*bit(code_to, 2)})
VD2    D2S    0 PWL(0 {dvdd*bit(code_from, 4)} 10n {dvdd*bit(code_from, 4)} 11n {dvdd*bit(code_to, 4)})
VD3    D3S    0 PWL(0 {dvdd*bit(code_from, 8)} 10n {dvdd*bit(code_from, 8)} 11n {dvdd*bit(code_to, 8)})
VD4    D4S    0 PWL(0 {dvdd*bit(code_from, 16)} 10n {dvdd*bit(code_from, 16)} 11n {dvdd*bit(code_to, 16)})
VD5    D5S    0 PWL(0 {dvdd*bit(code_from, 32)} 10n {dvdd*bit(code_from, 32)} 11n {dvdd*bit(code_to, 32)})
VPD    PDS    0 0
VTEST  TESTS  0 0
RD0  D0S   D0     1k
RD1  D1S   D1     1k
RD2  D2S   D2     1k
RD3  D3S   D3     1k
RD4  D4S   D4     1k
RD5  D5S   D5     1k
RPD  PDS   PD     1k
RTST TESTS TEST   1k

* ---- device, output forced through 100 Ohm and 1 pF of driver input ------------
* The top cell is wired here from its leaf cells, so that a 0 V probe can stand between each
* loop's sensing pin and the node it senses. Keep it equal to ip/dibble_core.spice.
XIN   DVDD VDD 0 D0 D1 D2 D3 D4 D5 PD TEST DI0 DI1 DI2 DI3 DI4 DI5 PDI TESTI inbuf
XGB   VDD 0 IREF REF_SENSE VG VBUS VTAIL PDI READY gatebias
XDRV  VDD 0 VG DI0 DI1 DI2 DI3 DI4 DI5 PDI SWO0 SWO1 SWO2 SWO3 SWO4 SWO5
+     SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 SWT drivers
XLAD  VDD VG SWO0 SWO1 SWO2 SWO3 SWO4 SWO5 SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 SWT
+     BUS_OUT BUS_DUMP ladder
XCOL  VDD 0 VG VTAIL VBUS BUS_OUT BUS_DUMP OUT_SENSE DUMP_SENSE TAP CAS_SENSE IOUT_INT PDI collectors
XMUX  VDD 0 TESTI IOUT_INT IOUT ATEST testmux
XCIREF  IREF     0   cparasitic c=50f
XCVG    VG       VDD cparasitic c=300f
XCVBUS  VBUS     0   cparasitic c=30f
XCBO    BUS_OUT  0   cparasitic c=200f
XCBD    BUS_DUMP 0   cparasitic c=200f
XCIO    IOUT_INT 0   cparasitic c=50f
XCSO0   SWO0     VDD cparasitic c=15f
XCSO1   SWO1     VDD cparasitic c=15f
XCSO2   SWO2     VDD cparasitic c=15f
XCSO3   SWO3     VDD cparasitic c=15f
XCSO4   SWO4     VDD cparasitic c=15f
XCSO5   SWO5     VDD cparasitic c=15f
XCSD0   SWD0     VDD cparasitic c=15f
XCSD1   SWD1     VDD cparasitic c=15f
XCSD2   SWD2     VDD cparasitic c=15f
XCSD3   SWD3     VDD cparasitic c=15f
XCSD4   SWD4     VDD cparasitic c=15f
XCSD5   SWD5     VDD cparasitic c=15f
XCST    SWT      VDD cparasitic c=15f

* ---- loop probes ------------------------------------------------------------------
* A short in DC; the control block gives one of them an AC amplitude at a time.
VLREF   IREF     REF_SENSE  DC 0 AC 0
VLOUT   BUS_OUT  OUT_SENSE  DC 0 AC 0
VLDUMP  BUS_DUMP DUMP_SENSE DC 0 AC 0
VLCAS   TAP      CAS_SENSE  DC 0 AC 0

VOUT  OUTS 0 0.45
ROUT  OUTS IOUT 100
CIOUT IOUT 0 1p
XALOAD ATEST ALOADS 0 mirror_load
VALOAD ALOADS 0 {vdd}

