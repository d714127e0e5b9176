wake: IOUT at code 63 after PD falls

* ======================================================================
* wake.sp  wake-up from power-down at code 63, reference on
* ======================================================================

.include ip/dibble_ladder.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
VLOAD  LOADS  0 {vdd}
VALOAD ALOADS 0 {vdd}
XREF   IREF 0 reference

* ---- code 63, PD falls at 200 ns ---------------------------------------------
VD0    D0S    0 {dvdd}
VD1    D1S    0 {dvdd}
VD2    D2S    0 {dvdd}
VD3    D3S    0 {dvdd}
VD4    D4S    0 {dvdd}
VD5    D5S    0 {dvdd}
VPD    PDS    0 PWL(0 {dvdd} 200n {dvdd} 201n 0)
VTEST  TESTS  0 0
VSTB   STBS   0 0
RD0  D0S   D0     1k
RD1  D1S   D1     1k
RD2  D2S   D2     1k
RD3  D3S   D3     1k
RD4  D4S   D4     1k
RD5  D5S   D5     1k
RPD  PDS   PD     1k
RTST TESTS TEST   1k
RSTB STBS  STROBE 1k

* ---- device and loads -----------------------------------------------------
XDUT  VDD 0 DVDD IREF D0 D1 D2 D3 D4 D5 PD TEST STROBE IOUT ATEST dibble_ladder
XLOAD  IOUT  LOADS  0 mirror_load
XALOAD ATEST ALOADS 0 mirror_load

.control
set num_threads=1
save i(vload) i(v.xref.vmeas) v(xdut.vg) v(iref)
tran 0.2n 1700n 0 0.5n

* ---- final current, which must be the reference's 63/64 within 3 % ----------
let lsb = 100u/64
let iout = -i(vload)
let isink = i(v.xref.vmeas)
meas tran reference avg isink from=1600n to=1700n
let ideal = reference*63/64
wrdata wake.dat iout v(xdut.vg) v(iref)
meas tran final avg iout from=1600n to=1700n
meas tran iout_peak max iout from=201n to=1700n
let iout_peak_ua = iout_peak*1e6
let final_ua = final*1e6
print final_ua iout_peak_ua

* ---- last sample outside 1 LSB of final -------------------------------------
* A DAC that never reaches 63/64 of the reference gets ten times the record, so the
* row cannot pass on a current that stays off.
let error = abs(iout - final) - lsb
let count = length(error)
let k = count - 1
while k gt 0
  if error[k] gt 0
    break
  end
  let k = k - 1
end
let settle_ns = (time[k] - 200n)*1e9
if abs(final/ideal - 1) gt 0.03
  let settle_ns = 17000
end
if k eq count - 1
  let settle_ns = 17000
end
print settle_ns
.endc
