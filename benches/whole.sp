whole: the whole DAC stepping codes, then reading one-hot codes at ATEST

* ======================================================================
* whole.sp  whole circuit, stepped codes and a test-mode read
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

* ---- codes 0 1 2 4 8 16 31 32 63, then TEST with 1 2 4 8 16 32 63 ----------
* Every interval is 250 ns; inputs reach the pins through 1 kOhm with 1 ns edges.
VD0   D0S   0 PWL(0n 0 250n 0 251n {dvdd} 500n {dvdd} 501n 0 1500n 0 1501n {dvdd} 1750n {dvdd} 1751n 0 2000n 0 2001n {dvdd} 2500n {dvdd} 2501n 0 3750n 0 3751n {dvdd})
VD1   D1S   0 PWL(0n 0 500n 0 501n {dvdd} 750n {dvdd} 751n 0 1500n 0 1501n {dvdd} 1750n {dvdd} 1751n 0 2000n 0 2001n {dvdd} 2250n {dvdd} 2251n 0 2500n 0 2501n {dvdd} 2750n {dvdd} 2751n 0 3750n 0 3751n {dvdd})
VD2   D2S   0 PWL(0n 0 750n 0 751n {dvdd} 1000n {dvdd} 1001n 0 1500n 0 1501n {dvdd} 1750n {dvdd} 1751n 0 2000n 0 2001n {dvdd} 2250n {dvdd} 2251n 0 2750n 0 2751n {dvdd} 3000n {dvdd} 3001n 0 3750n 0 3751n {dvdd})
VD3   D3S   0 PWL(0n 0 1000n 0 1001n {dvdd} 1250n {dvdd} 1251n 0 1500n 0 1501n {dvdd} 1750n {dvdd} 1751n 0 2000n 0 2001n {dvdd} 2250n {dvdd} 2251n 0 3000n 0 3001n {dvdd} 3250n {dvdd} 3251n 0 3750n 0 3751n {dvdd})
VD4   D4S   0 PWL(0n 0 1250n 0 1251n {dvdd} 1750n {dvdd} 1751n 0 2000n 0 2001n {dvdd} 2250n {dvdd} 2251n 0 3250n 0 3251n {dvdd} 3500n {dvdd} 3501n 0 3750n 0 3751n {dvdd})
VD5   D5S   0 PWL(0n 0 1750n 0 1751n {dvdd} 2250n {dvdd} 2251n 0 3500n 0 3501n {dvdd})
VTEST TESTS 0 PWL(0n 0 2250n 0 2251n {dvdd})
VPD    PDS    0 0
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
save i(vload) i(vaload)
tran 0.2n 4000n 0 0.5n

* ---- settled current at the end of every interval ---------------------------
let lsb = 100u/64
let codes = vector(16)
compose codes values 0 1 2 4 8 16 31 32 63 1 2 4 8 16 32 63
let iout = -i(vload)
let iatest = -i(vaload)
let k = 0
while k lt 16
  let t1 = 250n*k + 220n
  let t2 = 250n*k + 248n
  meas tran iout_avg avg iout from=$&t1 to=$&t2
  meas tran iatest_avg avg iatest from=$&t1 to=$&t2
  if k lt 9
    let code_error_lsb = iout_avg/lsb - codes[k]
    print codes[k] code_error_lsb
    if k eq 8
      let code_error_lsb = iatest_avg/lsb
      print code_error_lsb
    end
  else
    let code_error_lsb = iatest_avg/lsb - codes[k]
    print codes[k] code_error_lsb
    let code_error_lsb = iout_avg/lsb
    print code_error_lsb
  end
  let k = k + 1
end
.endc
