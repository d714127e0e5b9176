wake: IOUT at codes 0, 16 and 63 after PD falls

* ======================================================================
* wake.sp  wake-up from standby at three codes, reference on
* ======================================================================

.include ip/dibble_ladder.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* ---- supplies and references ------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
VLOAD0  LOAD0  0 {vdd}
VLOAD16 LOAD16 0 {vdd}
VLOAD63 LOAD63 0 {vdd}
VALOAD  ALOADS 0 {vdd}
XREF0   IREF0  0 reference
XREF16  IREF16 0 reference
XREF63  IREF63 0 reference

* ---- awake, PD high from 300 ns, PD falls at 1000 ns; code pins through 1 kOhm ------------
* The devices start awake, so that standby is entered as it is in use.
VPD    PDS    0 PWL(0 0 300n 0 301n {dvdd} 1000n {dvdd} 1001n 0)
RPD    PDS    PD     1k
RHIGH  DVDD   HIGH   1k
RLOW   LOW    0      1k

* ---- one device at each code, with its loads ----------------------------------
XDUT0  VDD 0 DVDD IREF0  LOW LOW LOW LOW LOW  LOW  PD LOW LOW IOUT0  ATEST0  dibble_ladder
XDUT16 VDD 0 DVDD IREF16 LOW LOW LOW LOW HIGH LOW  PD LOW LOW IOUT16 ATEST16 dibble_ladder
XDUT63 VDD 0 DVDD IREF63 HIGH HIGH HIGH HIGH HIGH HIGH PD LOW LOW IOUT63 ATEST63 dibble_ladder
XLOAD0   IOUT0   LOAD0  0 mirror_load
XLOAD16  IOUT16  LOAD16 0 mirror_load
XLOAD63  IOUT63  LOAD63 0 mirror_load
XALOAD0  ATEST0  ALOADS 0 mirror_load
XALOAD16 ATEST16 ALOADS 0 mirror_load
XALOAD63 ATEST63 ALOADS 0 mirror_load

* ---- operating point from the working state -------------------------------------
.nodeset v(xdut0.vg)={vg_start} v(iref0)={vg_start} v(xdut0.xgb.replica_gate)={vg_start} v(xdut0.xgb.join)={vdd}
.nodeset v(xdut16.vg)={vg_start} v(iref16)={vg_start} v(xdut16.xgb.replica_gate)={vg_start} v(xdut16.xgb.join)={vdd}
.nodeset v(xdut63.vg)={vg_start} v(iref63)={vg_start} v(xdut63.xgb.replica_gate)={vg_start} v(xdut63.xgb.join)={vdd}

.control
set num_threads=1
save i(vload0) i(vload16) i(vload63) i(v.xref0.vmeas) i(v.xref16.vmeas) i(v.xref63.vmeas)
+ v(xdut63.vg) v(iref63) v(xdut0.vg)
tran 0.2n 2500n 0 0.5n

let lsb = 100u/64
let codes = vector(3)
compose codes values 0 16 63
let iout0 = -i(vload0)
let iout16 = -i(vload16)
let iout63 = -i(vload63)
wrdata wake.dat iout0 iout16 iout63 v(xdut63.vg) v(iref63)
let settle_all = vector(3)
let overshoot = vector(3)

let n = 0
while n lt 3
  if n eq 0
    let iout = iout0
    let isink = i(v.xref0.vmeas)
  end
  if n eq 1
    let iout = iout16
    let isink = i(v.xref16.vmeas)
  end
  if n eq 2
    let iout = iout63
    let isink = i(v.xref63.vmeas)
  end

* ---- final current against code/64 of the reference ------------------------------
  meas tran final avg iout from=2400n to=2500n
  meas tran reference avg isink from=2400n to=2500n
  meas tran peak max iout from=1001n to=2500n
  let ideal = reference*codes[n]/64
  let final_ua = final*1e6
  let peak_ua = peak*1e6
  let overshoot[n] = (peak - final)/lsb

* ---- last sample outside 1 LSB of final -------------------------------------
* A device that does not land on its code (3 %, or 1.5 LSB at low codes) or is still moving
* at the end gets ten times the record, so the rows cannot pass on a current that stays off.
  let error = abs(iout - final) - lsb
  let count = length(error)
  let k = count - 1
  while k gt 0
    if error[k] gt 0
      break
    end
    let k = k - 1
  end
  let settle_all[n] = (time[k] - 1000n)*1e9
  if settle_all[n] lt 0
    let settle_all[n] = 0
  end
  let tolerance = 0.03*ideal
  if tolerance lt 1.5*lsb
    let tolerance = 1.5*lsb
  end
  if abs(final - ideal) gt tolerance
    let settle_all[n] = 2000
  end
  if k eq count - 1
    let settle_all[n] = 2000
  end
  let code = codes[n]
  let settle_code_ns = settle_all[n]
  let overshoot_code_lsb = overshoot[n]
  print code final_ua peak_ua settle_code_ns overshoot_code_lsb
  let n = n + 1
end

* ---- figures ------------------------------------------------------------------
let settle_ns = settle_all[2]
print settle_ns
let settle_all_ns = settle_all[0]
print settle_all_ns
let settle_all_ns = settle_all[1]
print settle_all_ns
let settle_all_ns = settle_all[2]
print settle_all_ns
let overshoot_lsb = overshoot[0]
print overshoot_lsb
let overshoot_lsb = overshoot[1]
print overshoot_lsb
let overshoot_lsb = overshoot[2]
print overshoot_lsb
.endc
