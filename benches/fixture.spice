* ======================================================================
* fixture.spice  bench reference source and output load
* ======================================================================

* ---- reference ----------------------------------------------------------
* The transceiver's reference: 100 uA with 5 MOhm and 2 pF of source impedance
.subckt reference IREF VSS iref=100u
IREFSRC IREF VSS DC {iref}
RSRC    IREF VSS 5meg
CSRC    IREF VSS 2p
.ends reference

* ---- driver input mirror --------------------------------------------------
* Diode-connected pMOS standing for the VCSEL driver's input, with its 1 pF. At 100 uA it holds
* the pin at 0.49 V at ss_cold, 0.67 V at tt and 0.87 V at ff_hot, inside 0.45 V to VDD - 0.25 V.
.subckt mirror_load OUT SUPPLY VSS
XMIR  OUT OUT SUPPLY SUPPLY sg13_lv_pmos w=40u l=0.5u ng=4
CLOAD OUT VSS 1p
.ends mirror_load
