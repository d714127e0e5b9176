stability: loop gain of every feedback amplifier

* ======================================================================
* stability.sp  loop gain and phase margin of the four loops
* ======================================================================

.include ip/dibble_ladder.spice
.include benches/fixture.spice

* ---- supplies and reference -------------------------------------------
VDD    VDD    0 {vdd}
VDVDD  DVDD   0 {dvdd}
XREF   IREF 0 reference

* ---- code pins, set by the control block ---------------------------------------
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

* ---- device, output forced through 100 Ohm and 1 pF of driver input ------------
XDUT  VDD 0 DVDD IREF D0 D1 D2 D3 D4 D5 PD TEST STROBE IOUT ATEST dibble_ladder
VOUT  OUTS 0 0.45
ROUT  OUTS IOUT 100
CIOUT IOUT 0 1p
XALOAD ATEST ALOADS 0 mirror_load
VALOAD ALOADS 0 {vdd}

.control
set num_threads=1
let high = @vdvdd[dc]
let supply = @vdd[dc]
let codes = vector(3)
compose codes values 0 32 63
let pins = vector(2)
let pins[0] = 0.45
let pins[1] = supply - 0.25

* ---- every loop at codes 0, 32 and 63 and both output ends ------------------------
* Each loop is read through its own 0 V probe: T = -v(return)/v(sense), so a negative
* feedback loop starts at 0 degrees and the margin is 180 degrees plus its phase where |T| = 1.
let k = 0
while k lt 3
  let code = codes[k]
  alter vd0 = high*(code - 2*floor(code/2))
  alter vd1 = high*(floor(code/2) - 2*floor(code/4))
  alter vd2 = high*(floor(code/4) - 2*floor(code/8))
  alter vd3 = high*(floor(code/8) - 2*floor(code/16))
  alter vd4 = high*(floor(code/16) - 2*floor(code/32))
  alter vd5 = high*(floor(code/32) - 2*floor(code/64))
  let j = 0
  while j lt 2
    alter vout = pins[j]
    let loop = 0
    while loop lt 4
      alter @v.xdut.xgb.vloop_ref[acmag] = 0
      alter @v.xdut.xcol.vloop_out[acmag] = 0
      alter @v.xdut.xcol.vloop_dump[acmag] = 0
      alter @v.xdut.xcol.vloop_cas[acmag] = 0
      if loop eq 0
        alter @v.xdut.xgb.vloop_ref[acmag] = 1
      end
      if loop eq 1
        alter @v.xdut.xcol.vloop_out[acmag] = 1
      end
      if loop eq 2
        alter @v.xdut.xcol.vloop_dump[acmag] = 1
      end
      if loop eq 3
        alter @v.xdut.xcol.vloop_cas[acmag] = 1
      end
      ac dec 20 1k 2g
      if loop eq 0
        let gain = -v(iref)/v(xdut.xgb.ref_sense)
      end
      if loop eq 1
        let gain = -v(xdut.bus_out)/v(xdut.xcol.out_sense)
      end
      if loop eq 2
        let gain = -v(xdut.bus_dump)/v(xdut.xcol.dump_sense)
      end
      if loop eq 3
        let gain = -v(xdut.xcol.tap)/v(xdut.xcol.cas_sense)
      end
      let gain_db = db(gain)
      let phase = cph(gain)*180/pi
      meas ac crossover when gain_db=0 fall=1
      meas ac phase_at find phase at=crossover
      let dc_gain_db = gain_db[0]
      let phase_margin_deg = 180 + phase_at - phase[0]
      if abs(phase[0]) gt 90
        let phase_margin_deg = -180
      end
      let crossover_mhz = crossover/1e6
      print loop code pins[j] dc_gain_db crossover_mhz phase_margin_deg
      destroy
      let loop = loop + 1
    end
    let j = j + 1
  end
  let k = k + 1
end

* ---- auxamp tail saturation margins, VSD less VSDsat ---------------------------
op
let tail_margin_out = v(xdut.xcol.xamp_out.tails) - v(xdut.xcol.xamp_out.tail) - @n.xdut.xcol.xamp_out.xtail.nsg13_lv_pmos[vdss]
let tail_margin_dump = v(xdut.xcol.xamp_dump.tails) - v(xdut.xcol.xamp_dump.tail) - @n.xdut.xcol.xamp_dump.xtail.nsg13_lv_pmos[vdss]
let tail_margin_cas = v(xdut.xcol.xamp_cas.tails) - v(xdut.xcol.xamp_cas.tail) - @n.xdut.xcol.xamp_cas.xtail.nsg13_lv_pmos[vdss]
print tail_margin_out tail_margin_dump tail_margin_cas
.endc
