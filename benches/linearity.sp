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

* ---- code pins, stepped by the control block ----------------------------
VD0    D0S    0 0
VD1    D1S    0 0
VD2    D2S    0 0
VD3    D3S    0 0
VD4    D4S    0 0
VD5    D5S    0 0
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
let high = @vdvdd[dc]
let current = vector(64)

* ---- one operating point per code ------------------------------------------
let code = 0
while code lt 64
  alter vd0 = high*(code - 2*floor(code/2))
  alter vd1 = high*(floor(code/2) - 2*floor(code/4))
  alter vd2 = high*(floor(code/4) - 2*floor(code/8))
  alter vd3 = high*(floor(code/8) - 2*floor(code/16))
  alter vd4 = high*(floor(code/16) - 2*floor(code/32))
  alter vd5 = high*(floor(code/32) - 2*floor(code/64))
  op
  let current[code] = -i(vout)
  let code = code + 1
end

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
print dnl_lsb
let dnl_lsb = dnl_min
print dnl_lsb
let inl_lsb = inl_max
print inl_lsb
let inl_lsb = inl_min
print inl_lsb
let lsb_ua = lsb*1e6
let zero_ua = current[0]*1e6
let full_ua = current[63]*1e6
print lsb_ua zero_ua full_ua
print current
.endc
