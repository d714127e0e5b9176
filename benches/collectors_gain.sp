collectors_gain: current gain of the output collector, IOUT_INT over BUS_OUT

* ======================================================================
* collectors_gain.sp  output collector gain on the cell's own pins
* ======================================================================

.options method=gear reltol=1e-4

* ---- working levels -----------------------------------------------------
* Levels and bus currents of the whole DAC at tt, code 63 (VTAIL there is 0.789 V). VTAIL
* comes from a copy of the gate bias's VTAIL diode on an ideal 5.5 uA sink, because a fixed
* level starves the tails at ss_cold and overdrives the pedestals at ff_hot.
.param itail    = 5.5u
.param vbus     = 0.194
.param ibus     = 24.6u
.param idump    = 0.39u
.param vg       = 0.536

* ---- supplies and bias ----------------------------------------------------
VDD    VDD    0 {vdd}
ITAIL  VTAIL  0 {itail}
XDIODE VTAIL  VTAIL VDD VDD sg13_lv_pmos w=20u l=1u ng=2
VBUS   VBUS   0 {vbus}
VG     VG     0 {vg}
VPD    PD     0 0

* ---- bus currents from the ladder ------------------------------------------
IOUT   VDD BUS_OUT  {ibus}
IDUMP  VDD BUS_DUMP {idump}

* ---- cell, sensing pins on their buses as in the top cell ----------------------
XCOL   VDD 0 VG VTAIL VBUS BUS_OUT BUS_DUMP BUS_OUT BUS_DUMP TAP TAP IOUT_INT PD collectors
VPIN   IOUT_INT 0 0.45

.control
set num_threads=1
let supply = @vdd[dc]
let pins = vector(2)
let pins[0] = 0.45
let pins[1] = supply - 0.25

* ---- gain at both ends of the output range ----------------------------------
let j = 0
while j lt 2
  alter vpin = pins[j]
  op
  let iout_ua = -i(vpin)*1e6
  let gain = -i(vpin)/@iout[dc]
  let vbus_out = v(bus_out)
  print pins[j] vbus_out iout_ua gain
  destroy
  let j = j + 1
end
.endc
