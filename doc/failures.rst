Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from schematic runs of the
named bench.

1. Systematic DNL at the major carry
------------------------------------

With every unit at w=12u l=2u the ladder alone, driven by ideal gate and bus sources at tt,
gave +0.17 LSB of DNL at 31 to 32 before any mismatch (+0.10 LSB at ff_hot). The lower
units are the only saturated units, and their channel-length modulation makes each 2R leg
conduct slightly more than twice an R, so the MSB leg takes more than half.

Fix: the switches and the termination's lower unit are 40 nm longer (l=2.04u). A sweep of
0, 40, 80 and 120 nm at tt, ss_cold and ff_hot put the residue within -0.09 to +0.04 LSB
at 40 nm.

2. Auxamp tails at 1.7 times their current
------------------------------------------

The auxamp tail was drawn as a 1:1 copy of a w=20u l=1u diode, while the VTAIL diode in
the gate-bias block was w=12u l=1u. Every tail then ran at about 1.7 times its 5 uA.

Fix: the VTAIL diode is now w=20u l=1u ng=2, so the ratio is exactly 1.

3. Output ringing through the times-four mirror
-----------------------------------------------

With the four output gates tied straight to the input device's gate, the Miller-compensated
bus loop saw the whole mirror capacitance and IOUT_INT rang at about 15 MHz in the
collector bench.

Fix: a 16 kOhm rppd isolates the output gates (GATE_MIR) from the loop's gate (GATE_OUT).

4. Noise deck aborted
---------------------

The first noise bench stopped with "ac input not found" because its input source had no
AC value, and .noise needs one even though the output noise does not depend on it.

Fix: the forcing source is given AC 1.
