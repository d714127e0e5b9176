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

5. Slow wake-up after power-down
--------------------------------

The wake bench gave 465 ns at ss_cold against 200 ns, although VG settled within about
50 ns. In power-down every collector amplifier output and its Miller capacitor sat at 0 V.
At wake the bus loops had to recharge those capacitors to their working level, and the
capacitor current was copied four times into IOUT, which overshot to 120 uA before a slow
tail. A slew boost in the amplifier and smaller Miller capacitors reached only 282 ns and
left 33 to 56 degrees of phase margin, so both were dropped.

Fix: the bus loops keep running in power-down whenever the reference is on. VTAIL and VBUS
hang on the replica gate, which stays live in power-down, and a standby current from VTAIL
copies (about 22 uA into BUS_OUT and 5 uA into BUS_DUMP) holds every gate near its code-63
level. The cascode gate is held at VSS in power-down while its amplifier charges the 1.2 pF
capacitor, which is shared onto the gate at wake. Wake at ss_cold is now 153 ns.

6. Current spike at wake-up
---------------------------

With the standby fix of entry 5, IOUT at code 63 jumps to about 149 uA at ss_cold and
222 uA at ff_hot for 10 to 15 ns after PD falls, then dips while VG settles. The cascode
turns on at once with the output mirror set for the standby current, and the standby current
stops at the PD edge before the ladder current arrives. No row limits the peak, which the
wake bench prints, and it is not fixed yet. Fading the standby current out as VG settles and
softening the cascode turn-on are the next steps.

7. Power-down current margin
----------------------------

The standby bias of entry 5 raised the power-down current at ff_hot with the reference off
from 0.80 uA to 1.90 uA, against 2 uA. The extra is leakage through the bias branches that
now have no power-down switch. A weak pull-down on the bias line recovered 0.2 uA but slowed
wake to 259 ns, so it was left out.
