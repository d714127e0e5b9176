* ======================================================================
* ladder.spice  pseudo-resistive R-2R ladder with switch pairs
* ======================================================================

.subckt ladder VDD VG SWO0 SWO1 SWO2 SWO3 SWO4 SWO5 SWD0 SWD1 SWD2 SWD3 SWD4 SWD5 SWT
+ BUS_OUT BUS_DUMP

* Every unit is w=12u l=2u in two 6 um fingers: 24 um2 keeps the unit mismatch near 0.3 %,
* W/L of 6 gives 0.54 V on VG at 25 uA (0.37 V at ss_cold), and each finger stays inside
* the 10 um that the kit's models hold to. Every unit is its own instance so that it draws
* its own mismatch.
*
* The lower units (switches and the termination's lower unit) are 40 nm longer. They are the
* only saturated units, and their channel-length modulation otherwise makes every 2R leg
* conduct more than twice an R, which gave +0.17 LSB of systematic DNL at 31 to 32. At 2.04 um
* the residue is within -0.09 to +0.04 LSB over tt, ss_cold and ff_hot.

* ---- leg 5 ----------------------------------------------------------
XU5  A5      VG    VDD  VDD sg13_lv_pmos w=12u l=2u ng=2   ; upper unit of 2R
XSO5 BUS_OUT SWO5  A5   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to output
XSD5 BUS_DUMP SWD5 A5   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to dump
XR5  N4      VG    VDD  VDD sg13_lv_pmos w=12u l=2u ng=2   ; series R

* ---- leg 4 ----------------------------------------------------------
XU4  A4      VG    N4   VDD sg13_lv_pmos w=12u l=2u ng=2   ; upper unit of 2R
XSO4 BUS_OUT SWO4  A4   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to output
XSD4 BUS_DUMP SWD4 A4   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to dump
XR4  N3      VG    N4   VDD sg13_lv_pmos w=12u l=2u ng=2   ; series R

* ---- leg 3 ----------------------------------------------------------
XU3  A3      VG    N3   VDD sg13_lv_pmos w=12u l=2u ng=2   ; upper unit of 2R
XSO3 BUS_OUT SWO3  A3   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to output
XSD3 BUS_DUMP SWD3 A3   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to dump
XR3  N2      VG    N3   VDD sg13_lv_pmos w=12u l=2u ng=2   ; series R

* ---- leg 2 ----------------------------------------------------------
XU2  A2      VG    N2   VDD sg13_lv_pmos w=12u l=2u ng=2   ; upper unit of 2R
XSO2 BUS_OUT SWO2  A2   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to output
XSD2 BUS_DUMP SWD2 A2   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to dump
XR2  N1      VG    N2   VDD sg13_lv_pmos w=12u l=2u ng=2   ; series R

* ---- leg 1 ----------------------------------------------------------
XU1  A1      VG    N1   VDD sg13_lv_pmos w=12u l=2u ng=2   ; upper unit of 2R
XSO1 BUS_OUT SWO1  A1   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to output
XSD1 BUS_DUMP SWD1 A1   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to dump
XR1  N0      VG    N1   VDD sg13_lv_pmos w=12u l=2u ng=2   ; series R

* ---- leg 0 ----------------------------------------------------------
XU0  A0      VG    N0   VDD sg13_lv_pmos w=12u l=2u ng=2   ; upper unit of 2R
XSO0 BUS_OUT SWO0  A0   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to output
XSD0 BUS_DUMP SWD0 A0   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, to dump

* ---- termination ----------------------------------------------------
XTU   AT      VG    N0   VDD sg13_lv_pmos w=12u l=2u ng=2   ; upper unit of 2R
XTL   BUS_DUMP SWT  AT   VDD sg13_lv_pmos w=12u l=2.04u ng=2   ; lower unit, always on

* ---- dummies -------------------------------------------------------
* The ring of 24 edge units around the array, every terminal on VDD
XDUM0  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM1  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM2  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM3  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM4  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM5  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM6  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM7  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM8  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM9  VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM10 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM11 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM12 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM13 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM14 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM15 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM16 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM17 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM18 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM19 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM20 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM21 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM22 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
XDUM23 VDD VDD VDD VDD sg13_lv_pmos w=12u l=2u ng=2
.ends ladder
