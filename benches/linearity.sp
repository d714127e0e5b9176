linearity: DNL and endpoint INL over all 64 codes

* ======================================================================
* linearity.sp  DC transfer over all 64 codes
* ======================================================================

.include ip/dibble_ladder.spice
.include benches/fixture.spice

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
XREF   IREF 0 reference

* ---- code pins, swept by a DC analysis ------------------------------------
* The code is swept in twentieths, and each pin moves between its levels over the middle of the
* step from one code to the next. Every point then starts from a nearby solution, and the
* join latch keeps the state that the first operating point gave it. The whole codes are
* the points at every twentieth step.
.func bit(n, weight) {floor(n/weight) - 2*floor(n/(2*weight))}
.func ramp(f) {min(1, max(0, (f - 0.3)/0.4))}
.func pin(x, weight) {bit(floor(x), weight) + (bit(floor(x) + 1, weight) - bit(floor(x), weight))*ramp(x - floor(x))}
VCODE  CODE   0 0

* ---- first point in the working state --------------------------------------------
.nodeset v(xdut.vg)={vg_start} v(iref)={vg_start}
.nodeset v(xdut.xgb.replica_gate)={vg_start} v(xdut.xgb.join)={vdd}

BD0    D0S    0 V = {dvdd}*pin(v(code), 1)
BD1    D1S    0 V = {dvdd}*pin(v(code), 2)
BD2    D2S    0 V = {dvdd}*pin(v(code), 4)
BD3    D3S    0 V = {dvdd}*pin(v(code), 8)
BD4    D4S    0 V = {dvdd}*pin(v(code), 16)
BD5    D5S    0 V = {dvdd}*pin(v(code), 32)
VPD    PDS    0 0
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

* ---- device, output held at mid-range through 100 Ohm ----------------------
XDUT  VDD 0 DVDD IREF D0 D1 D2 D3 D4 D5 PD TEST STROBE IOUT ATEST dibble_ladder
VOUT  OUTS 0 {vdd/2}
ROUT  OUTS IOUT 100
XALOAD ATEST ALOADS 0 mirror_load
VALOAD ALOADS 0 {vdd}

.control
set num_threads=1
save i(vout) v(xdut.xgb.join) v(vdd) v(code)
* The stop lies a little past 63, so that rounding of the step cannot drop the last code.
dc vcode 0 63.02 0.05
let swept = -i(vout)
let sweep = v(code)
let current = vector(64)
let misplaced = 0
let code = 0
while code lt 64
  let current[code] = swept[20*code]
  if abs(sweep[20*code] - code) gt 0.01
    let misplaced = 1
  end
  let code = code + 1
end

* ---- join latch decided at every code ----------------------------------------
* An operating point that fell back to a transient can leave the latch between its rails,
* and then the transfer is not the DAC's. Such a run, or one whose sweep points do not land on
* the whole codes, prints a DNL and INL of ten LSB.
let join_low = minimum(v(xdut.xgb.join))/v(vdd)[0]
let undecided = misplaced
if join_low lt 0.9
  let undecided = 1
end
print join_low

* ---- endpoint-fitted DNL and INL --------------------------------------------
let lsb = (current[63] - current[0])/63
let dnl_max = -1e9
let dnl_min = 1e9
let inl_max = -1e9
let inl_min = 1e9
let code = 1
while code lt 64
  let dnl = (current[code] - current[code-1])/lsb - 1
  let inl = (current[code] - current[0])/lsb - code
  if dnl gt dnl_max
    let dnl_max = dnl
  end
  if dnl lt dnl_min
    let dnl_min = dnl
  end
  if inl gt inl_max
    let inl_max = inl
  end
  if inl lt inl_min
    let inl_min = inl
  end
  let code = code + 1
end

let dnl_lsb = dnl_max
if undecided gt 0
  let dnl_lsb = 10
end
print dnl_lsb
let dnl_lsb = dnl_min
print dnl_lsb
let inl_lsb = inl_max
if undecided gt 0
  let inl_lsb = 10
end
print inl_lsb
let inl_lsb = inl_min
print inl_lsb
let lsb_ua = lsb*1e6
let zero_ua = current[0]*1e6
let full_ua = current[63]*1e6
print lsb_ua zero_ua full_ua
print current
.endc
