linearity: DNL and endpoint INL over all 64 codes

* ======================================================================
* linearity.sp  transfer over all 64 codes, stepped in time
* ======================================================================

.include ip/dibble_core.spice
.include benches/fixture.spice

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
XREF   IREF 0 reference

* ---- code pins, stepped as a tester steps them ------------------------------
* A DC sweep from one code to the next fails Newton iteration wherever two or more bits flip
* (doc/failures.rst, entry 21), so the code climbs from 0 to 63 in time, 400 ns a code with a
* 1 ns edge, and each code is read as the mean over the last 50 ns of its slot. The slowest
* single-code step (63 at tt) comes within 0.2 nA (0.0001 LSB) of its DC value in 400 ns.
.func bit(n, weight) {floor(n/weight) - 2*floor(n/(2*weight))}
.func ramp(f) {min(1, max(0, (f - 0.3)/0.4))}
.func pin(x, weight) {bit(floor(x), weight) + (bit(floor(x) + 1, weight) - bit(floor(x), weight))*ramp(x - floor(x))}
VCODE  CODE   0 PWL(0 0
+ 400n 0 401n 1  800n 1 801n 2  1200n 2 1201n 3  1600n 3 1601n 4
+ 2000n 4 2001n 5  2400n 5 2401n 6  2800n 6 2801n 7  3200n 7 3201n 8
+ 3600n 8 3601n 9  4000n 9 4001n 10  4400n 10 4401n 11  4800n 11 4801n 12
+ 5200n 12 5201n 13  5600n 13 5601n 14  6000n 14 6001n 15  6400n 15 6401n 16
+ 6800n 16 6801n 17  7200n 17 7201n 18  7600n 18 7601n 19  8000n 19 8001n 20
+ 8400n 20 8401n 21  8800n 21 8801n 22  9200n 22 9201n 23  9600n 23 9601n 24
+ 10000n 24 10001n 25  10400n 25 10401n 26  10800n 26 10801n 27  11200n 27 11201n 28
+ 11600n 28 11601n 29  12000n 29 12001n 30  12400n 30 12401n 31  12800n 31 12801n 32
+ 13200n 32 13201n 33  13600n 33 13601n 34  14000n 34 14001n 35  14400n 35 14401n 36
+ 14800n 36 14801n 37  15200n 37 15201n 38  15600n 38 15601n 39  16000n 39 16001n 40
+ 16400n 40 16401n 41  16800n 41 16801n 42  17200n 42 17201n 43  17600n 43 17601n 44
+ 18000n 44 18001n 45  18400n 45 18401n 46  18800n 46 18801n 47  19200n 47 19201n 48
+ 19600n 48 19601n 49  20000n 49 20001n 50  20400n 50 20401n 51  20800n 51 20801n 52
+ 21200n 52 21201n 53  21600n 53 21601n 54  22000n 54 22001n 55  22400n 55 22401n 56
+ 22800n 56 22801n 57  23200n 57 23201n 58  23600n 58 23601n 59  24000n 59 24001n 60
+ 24400n 60 24401n 61  24800n 61 24801n 62  25200n 62 25201n 63
+ )

* ---- operating point from the working state -------------------------------------
.include benches/start.spice

* A truncation-error tolerance of 20 in place of 7 takes a fifth fewer Newton iterations on the
* code edges. Each code is read after it has landed, and the DNL and INL moved by less than
* 1e-5 LSB at tt, ss_cold and ff_hot (doc/failures.rst, entry 25, attempt 8). KLU solved this
* run a sixth faster but took the first operating point into the transient fallback at ff_hot
* sample 1, which the default solver finds by gmin stepping (entry 21, attempt 6).
.options trtol=20

BD0    D0S    0 V = {dvdd}*pin(v(code), 1)
BD1    D1S    0 V = {dvdd}*pin(v(code), 2)
BD2    D2S    0 V = {dvdd}*pin(v(code), 4)
BD3    D3S    0 V = {dvdd}*pin(v(code), 8)
BD4    D4S    0 V = {dvdd}*pin(v(code), 16)
BD5    D5S    0 V = {dvdd}*pin(v(code), 32)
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

* ---- device, output held at mid-range through 100 Ohm ----------------------
XDUT  VDD 0 DVDD IREF D0 D1 D2 D3 D4 D5 PD TEST IOUT ATEST core_as_top
VOUT  OUTS 0 {vdd/2}
ROUT  OUTS IOUT 100
XALOAD ATEST ALOADS 0 mirror_load
VALOAD ALOADS 0 {vdd}

.control
set num_threads=1
save i(vout) v(xdut.xcore.xgb.join) v(vdd) v(code)
tran 1n 25600n 0 20n
* one point a nanosecond, so that a slice of 50 points is a 50 ns mean
linearize i(vout) v(code) v(xdut.xcore.xgb.join) v(vdd)
let iout = -i(vout)
let code_in = v(code)

* ---- each code read once it has landed -------------------------------------------
* The late mean (last 50 ns of the slot) is the code's current. The early mean (the 50 ns
* before) shows whether it still moves: a code whose two means differ by more than 0.01 LSB,
* or whose code input is not the whole code over both windows, has not landed.
let current = vector(64)
let early = vector(64)
let misplaced = 0
let k = 0
while k lt 64
  let n0 = k*400 + 300
  let n1 = k*400 + 350
  let n2 = k*400 + 399
  let current[k] = mean(iout[n1,n2])
  let early[k] = mean(iout[n0,n1 - 1])
  if abs(minimum(code_in[n0,n2]) - k) gt 0.01 or abs(maximum(code_in[n0,n2]) - k) gt 0.01
    let misplaced = 1
  end
  let k = k + 1
end
let lsb = (current[63] - current[0])/63
let drift = maximum(abs(current - early))
let landing_lsb = drift/lsb
print landing_lsb
if landing_lsb gt 0.01
  let misplaced = 1
end

* ---- join latch decided at every code ----------------------------------------
* A latch left between its rails, or a code that has not landed, makes the transfer not the
* DAC's; such a run prints a DNL and INL of ten LSB.
let join_low = minimum(v(xdut.xcore.xgb.join))/v(vdd)[0]
let undecided = misplaced
if join_low lt 0.9
  let undecided = 1
end
print join_low

* ---- endpoint-fitted DNL and INL --------------------------------------------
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
