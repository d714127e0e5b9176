fullscale: IOUT at code 63 over the output range

* ======================================================================
* fullscale.sp  full-scale error at three output voltages
* ======================================================================

.include ip/dibble_core.spice
.include benches/fixture.spice

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
XREF   IREF 0 reference

* ---- code 63 ----------------------------------------------------------------
VD0    D0S    0 {dvdd}
VD1    D1S    0 {dvdd}
VD2    D2S    0 {dvdd}
VD3    D3S    0 {dvdd}
VD4    D4S    0 {dvdd}
VD5    D5S    0 {dvdd}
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

* ---- device, output pin forced ----------------------------------------------
XDUT  VDD 0 DVDD IREF D0 D1 D2 D3 D4 D5 PD TEST IOUT ATEST core_as_top
VOUT  IOUT 0 0.45
XALOAD ATEST ALOADS 0 mirror_load
VALOAD ALOADS 0 {vdd}

* ---- operating point from the working state -------------------------------------
.include benches/start63.spice

.control
set num_threads=1
let supply = @vdd[dc]

* ---- 0.45 V, 0.55 V and VDD - 0.25 V at the pin -----------------------------
* One DC sweep of the pin in 10 mV steps, each point started from the one before, hits all
* three voltages at every corner. Full scale is 63/64 of the current that the reference sink
* really takes at each point.
let stop = supply - 0.25
dc vout 0.45 $&stop 0.01
let pins = vector(3)
let pins[0] = 0.45
let pins[1] = 0.55
let pins[2] = stop
let k = 0
while k lt 3
  let index = floor((pins[k] - 0.45)/0.01 + 0.5)
  let pin = v(iout)[index]
  let reference_ua = i(v.xref.vmeas)[index]*1e6
  let fs_error_pct = 100*(-i(vout)[index]/(i(v.xref.vmeas)[index]*63/64) - 1)
  print pin reference_ua fs_error_pct
  let k = k + 1
end
.endc
