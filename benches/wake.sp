wake: IOUT at codes 0, 16 and 63 after PD falls

* ======================================================================
* wake.sp  wake-up from standby at three codes, reference on
* ======================================================================

.include ip/dibble_core.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
VLOAD  LOADS  0 {vdd}
VALOAD ALOADS 0 {vdd}
XREF   IREF   0 reference

* ---- three wakes of one device, at codes 0, 16 and 63 --------------------------------
* Each period of 2500 ns sets its code at 10 ns while awake, enters standby at 300 ns and
* wakes when PD falls at 1000 ns, so that standby is entered as it is in use. The device
* starts at code 0, whose operating point converges from the nodesets of benches/start.spice;
* three devices at codes 0, 16 and 63 in one operating point did not converge on some seeds
* (doc/failures.rst, entry 21). Code pins and PD through 1 kOhm.
VPD    PDS    0 PWL(0 0 300n 0 301n {dvdd} 1000n {dvdd} 1001n 0
+                   2800n 0 2801n {dvdd} 3500n {dvdd} 3501n 0
+                   5300n 0 5301n {dvdd} 6000n {dvdd} 6001n 0)
VD4    D4S    0 PWL(0 0 2510n 0 2511n {dvdd})
VDX    DXS    0 PWL(0 0 5010n 0 5011n {dvdd})
RPD    PDS    PD     1k
RD4    D4S    D4     1k
RDX    DXS    DX     1k
RLOW   LOW    0      1k

XDUT  VDD 0 DVDD IREF DX DX DX DX D4 DX PD LOW IOUT ATEST core_as_top
XLOAD  IOUT  LOADS  0 mirror_load
XALOAD ATEST ALOADS 0 mirror_load

* ---- operating point from the working state -------------------------------------
.include benches/start.spice

.control
set num_threads=1
save i(vload) i(v.xref.vmeas) v(xdut.xcore.vg) v(iref)
tran 0.5n 7500n 0 2n

let lsb = 100u/64
let codes = vector(3)
compose codes values 0 16 63
let iout = -i(vload)
let isink = i(v.xref.vmeas)
wrdata wake.dat iout v(xdut.xcore.vg) v(iref)
let settle_all = vector(3)
let overshoot = vector(3)
let count = length(time)

let n = 0
while n lt 3
  let t0 = n*2500n
  let t_fall = t0 + 1000n
  let t_wake = t0 + 1001n
  let t_final = t0 + 2400n
  let t_end = t0 + 2500n

* ---- final current against code/64 of the reference ------------------------------
  meas tran final avg iout from=$&t_final to=$&t_end
  meas tran reference avg isink from=$&t_final to=$&t_end
  meas tran peak max iout from=$&t_wake to=$&t_end
  let ideal = reference*codes[n]/64
  let final_ua = final*1e6
  let peak_ua = peak*1e6
  let overshoot[n] = (peak - final)/lsb

* ---- last crossing into 1 LSB of final -----------------------------------------
* A device that does not land on its code (3 %, or 1.5 LSB at low codes) or is still moving
* at the end of its period gets ten times the record, so the rows cannot pass on a current
* that stays off.
  let error = abs(iout - final) - lsb
  let last = count - 1
  while time[last] gt t_end
    let last = last - 1
  end
  let k = last
  while k gt 0
    if error[k] gt 0
      break
    end
    if time[k] lt t_fall
      break
    end
    let k = k - 1
  end
* The band is crossed between samples k and k + 1; the crossing is interpolated, so the figure
* does not depend on the time step. A current that never leaves the band after PD falls, as
* at code 0, settles at once. The search stops at the fall, because the interpolation across
* two samples inside the band gave figures from 0 to 15 us at code 0.
  let t_cross = t_fall
  if error[k] gt 0
    let t_cross = time[k]
    if k lt last
      let t_cross = time[k] + (time[k+1] - time[k])*error[k]/(error[k] - error[k+1])
    end
  end
  let settle_all[n] = (t_cross - t_fall)*1e9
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
  if k eq last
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
