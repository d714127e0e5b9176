ladder_weights: one-hot bit weights of the ladder with both buses at VBUS

* ======================================================================
* ladder_weights.sp  one-hot bit weights of the ladder alone
* ======================================================================

.include ip/ladder.spice
.options method=gear reltol=1e-4
.param vbus = 0.2

* ---- supply and buses ----------------------------------------------------
VDD    VDD      0 {vdd}
VOUT   BUS_OUT  0 {vbus}
VDUMP  BUS_DUMP 0 {vbus}

* ---- gate bias ---------------------------------------------------------------
* One ladder equivalent (two 2R legs in parallel) as a diode carrying a quarter of the reference
IBIAS  VG   0   25u
XRU0   RA0  VG  VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XRL0   VG   VG  RA0 VDD sg13_lv_pmos w=12u l=2.04u ng=2
XRU1   RA1  VG  VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XRL1   VG   VG  RA1 VDD sg13_lv_pmos w=12u l=2.04u ng=2

* ---- switch gates --------------------------------------------------------------
* A select source at 1 steers its bit to BUS_OUT: SWO goes to VG and SWD to VDD.
VSEL0  SEL0 0 0
VSEL1  SEL1 0 0
VSEL2  SEL2 0 0
VSEL3  SEL3 0 0
VSEL4  SEL4 0 0
VSEL5  SEL5 0 0
BSWO0  SWO0 0 V = v(VG) + (1 - v(SEL0))*(v(VDD) - v(VG))
BSWO1  SWO1 0 V = v(VG) + (1 - v(SEL1))*(v(VDD) - v(VG))
BSWO2  SWO2 0 V = v(VG) + (1 - v(SEL2))*(v(VDD) - v(VG))
BSWO3  SWO3 0 V = v(VG) + (1 - v(SEL3))*(v(VDD) - v(VG))
BSWO4  SWO4 0 V = v(VG) + (1 - v(SEL4))*(v(VDD) - v(VG))
BSWO5  SWO5 0 V = v(VG) + (1 - v(SEL5))*(v(VDD) - v(VG))
BSWD0  SWD0 0 V = v(VG) + v(SEL0)*(v(VDD) - v(VG))
BSWD1  SWD1 0 V = v(VG) + v(SEL1)*(v(VDD) - v(VG))
BSWD2  SWD2 0 V = v(VG) + v(SEL2)*(v(VDD) - v(VG))
BSWD3  SWD3 0 V = v(VG) + v(SEL3)*(v(VDD) - v(VG))
BSWD4  SWD4 0 V = v(VG) + v(SEL4)*(v(VDD) - v(VG))
BSWD5  SWD5 0 V = v(VG) + v(SEL5)*(v(VDD) - v(VG))

XDUT   VDD VG SWO0 SWO1 SWO2 SWO3 SWO4 SWO5 SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 VG
+      BUS_OUT BUS_DUMP ladder

.control
set num_threads=1
let weight = vector(6)
let total = vector(6)

* ---- one operating point per bit -------------------------------------------------
let bit = 0
while bit lt 6
  alter vsel0 = 0
  alter vsel1 = 0
  alter vsel2 = 0
  alter vsel3 = 0
  alter vsel4 = 0
  alter vsel5 = 0
  if bit eq 0
    alter vsel0 = 1
  end
  if bit eq 1
    alter vsel1 = 1
  end
  if bit eq 2
    alter vsel2 = 1
  end
  if bit eq 3
    alter vsel3 = 1
  end
  if bit eq 4
    alter vsel4 = 1
  end
  if bit eq 5
    alter vsel5 = 1
  end
  op
  let total[bit] = i(vout) + i(vdump)
  let weight[bit] = i(vout)/total[bit]
  let bit = bit + 1
end

* ---- worst weight against 2^k/64 of the total -------------------------------------
let error_max = -1e9
let error_min = 1e9
let bit = 0
while bit lt 6
  let error = 64*weight[bit] - 2^bit
  if error gt error_max
    let error_max = error
  end
  if error lt error_min
    let error_min = error
  end
  let bit = bit + 1
end

let weight_error_lsb = error_max
print weight_error_lsb
let weight_error_lsb = error_min
print weight_error_lsb
let weights_lsb = 64*weight
let total_ua = total*1e6
print weights_lsb total_ua
.endc
