powerdown: supply current in power-down, reference off

* ======================================================================
* powerdown.sp  VDD current with PD high and the reference off
* ======================================================================

.include ip/dibble_ladder.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
VLOAD  LOADS  0 {vdd}
VALOAD ALOADS 0 {vdd}
XREF   IREF 0 reference iref=0

* ---- PD high, code 0, then 63 at 1000 ns ------------------------------------------
VD0    D0S    0 PWL(0 0 1000n 0 1001n {dvdd})
VD1    D1S    0 PWL(0 0 1000n 0 1001n {dvdd})
VD2    D2S    0 PWL(0 0 1000n 0 1001n {dvdd})
VD3    D3S    0 PWL(0 0 1000n 0 1001n {dvdd})
VD4    D4S    0 PWL(0 0 1000n 0 1001n {dvdd})
VD5    D5S    0 PWL(0 0 1000n 0 1001n {dvdd})
VPD    PDS    0 {dvdd}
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
save i(vdd)
tran 0.5n 2000n 0 2n

* ---- VDD current, settled, at each code ---------------------------------------
* Taken from a transient, because an operating point that fails silently becomes one and
* can leave the power-down state undecided.
let idd = -i(vdd)
meas tran idd_zero avg idd from=800n to=1000n
meas tran idd_full avg idd from=1800n to=2000n
let idd_pd_ua = idd_zero*1e6
print idd_pd_ua
let idd_pd_ua = idd_full*1e6
print idd_pd_ua
.endc
