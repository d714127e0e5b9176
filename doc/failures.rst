Design failures
===============

Each entry gives what failed, its cause and its fix. Figures come from the named bench run on
the schematics, except where an entry names the extracted ladder or collectors.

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

8. Bench reference far from 100 uA
----------------------------------

The first transistor reference sink was a w=80u l=2u mirror, which runs in weak inversion at
100 uA. Drain-induced barrier lowering made its output follow IREF, and it sank 109 uA at
tt and 116 uA at ff_hot (step and wake benches, schematic). Every bench that takes 1 LSB as
100 uA/64 then failed its 3 % check.

Fix: a w=40u l=8u mirror, whose input diode sits near 0.5 V in the middle of IREF's range.
It sinks 97.7 to 102.3 uA over the corners, and the step, wake, start-up and full-scale
benches judge the DAC against the current that the sink really takes.

9. Operating point lost to the level shifters
---------------------------------------------

Cross-coupled level shifters from DVDD into VDD made the whole DAC's operating point fail to
converge (dynamic and true gmin stepping, source stepping and the transient fallback all
failed at tt). A stack of two pull-ups in a ratioed shifter then left a node that floated at
0 C and stopped the DC sweep at ss_cold.

Fix: each shifter is a ratioed inverter on VDD with one narrow pull-up, driven straight from
the DVDD-level input, followed by a plain VDD inverter.

10. Skew between the bits at 31 to 32
-------------------------------------

The first ratioed shifter had a strong pull-down and a weak pull-up, so a falling bit left
about 1.1 ns after a rising one. At 31 to 32 the MSB joined BUS_OUT before the five lower
bits left it, IOUT jumped by 2 LSB and the step settled in 49 ns at tt and 54 ns at ff_hot
(step bench, schematic collectors, extracted ladder).

Fix: the pull-down is made as weak as the pull-up (w=0.3u, l=2u against w=0.3u, l=0.5u),
which matches the delays within 0.15 ns. The step settles in 4.1 ns at tt and 17.8 ns at
ff_hot.

11. Power-down inverted in the shifted path
-------------------------------------------

When PD moved behind a shifter, the DVDD gate in front of it kept its NOR form while the
stage after the shifter inverted once more, so the DAC sat in power-down with PD low. The
linearity sweep caught it, printing a full scale of 1.3 nA at every sample.

Fix: an inverter on DVDD makes PDB low for power-down, and a missing DVDD reads as
power-down as intended.

12. A second DC solution with a transistor reference
----------------------------------------------------

With an ideal reference, VG at VDD could not solve the DC equations. A transistor sink can
rest near VSS, and VG at VDD with IREF low became a second solution that the start-up
device only leaves in a transient. The linearity sweep found it on some seeds.

Fix: the linearity bench starts its first point from nodesets near the working VG and with
the join latch set, and it prints ten LSB whenever the latch ends up anywhere but set. The
later runs of entry 18 showed that the gate bias has one operating point, so the trouble was
Newton's convergence rather than a second solution.

13. Metal2 islands at the ladder's tie vias
-------------------------------------------

The Metal1-to-Metal3 via stacks on the n-well tie strips of the drawn ladder left Metal2
islands of 0.058 um2 against the 0.144 um2 minimum area (M2.d, eight hits in the kit's DRC).

Fix: a 0.6 by 0.3 um Metal2 pad at each stack.

14. Unequal bus loads in the drawn ladder
-----------------------------------------

In two rows a neighbouring track ran beside BUS_OUT but not beside BUS_DUMP, which gave
BUS_OUT 1.39 fF more to node A2 (extraction of the drawn ladder).

Fix: VDD tracks on both sides of every bus piece. The remaining difference, 17.3 fF on
BUS_OUT against 18.2 fF on BUS_DUMP, is the termination unit's drain, which sits on
BUS_DUMP alone.

15. VG driver idle at the mercy of mismatch
-------------------------------------------

The fixed sinks of the VG driver took 93 % of the half-tail, so each load diode kept 1.6 uA.
On ten fixed seeds at ss_cold the class-AB idle fell to 9 uA and the wake detector output
rested at 1.0 V on one seed. Sinks at two thirds of the half-tail cost output conductance
(3.4 mS) and left VG 2.4 mV off 40 ns after the step. A boost built as a second sink on the
sink gate slowed that node and made VG undershoot by 16 to 30 mV at wake, and a wider
driver front end made it undershoot by 4 to 11 mV.

Fix: sinks at about three quarters of the half-tail, an 88-finger class-AB output, two bias
fingers that hold the source at about 75 uA, a boosted tail that runs until the join latch
sets, a join delayed by about 10 ns, and a detector threshold of 0.65 uA. The lowest
load-diode current over the ten seeds rose to 1.29 uA.

16. Leakage in deep power-down through VTAIL
--------------------------------------------

With the pedestals moved to VTAIL, the reference off left VTAIL floating about 0.15 V below
VDD, and every VTAIL copy leaked. Power-down at ff_hot rose to 5.7 to 8 uA. The output
devices also leaked about 0.2 uA each into IOUT at 105 C with their gates at VSS.

Fix: a detector holds VTAIL at VDD while it carries no current, the four output devices get
source switches that open in power-down, and the cascode gate is pulled to VSS in deep
power-down. Power-down at ff_hot is 1.24 uA, and IOUT sinks 2.0 nA.

17. Wake and start-up overshoot, first attempts
-----------------------------------------------

The standby currents of entry 5 are gone, so IOUT no longer starts from a code-63 level at
wake, but it still passes its final value by up to 12.9 LSB at ss_cold and by 21.6 LSB at
start-up at ff_hot, against 3 LSB. The cascode amplifier starts while TAP is high and drives
its gate down, then must slew it back by 0.4 V. The arriving ladder current also lifts
BUS_OUT by up to 0.2 V, and removing that charge through xin_out is copied four times into
IOUT through the output loop's Miller zero.

Attempt 1: tripled auxamp tails and a 2 pF Miller capacitor with 16 kOhm. The full-scale
step improved from 350 ns to 239 ns at worst, and the wake overshoot at code 63 fell to 2.0
LSB at ff_hot but not at ss_cold. A larger pedestal with a smaller zero resistor settled
faster but overshot by 9 to 14 LSB, raised the supply to 472 uA and left the output loop
56 degrees at ff_hot, so it was reverted.

Attempt 2: the cascode gate held at a replica full-scale level, the cascode amplifier and
the output mirror released about 45 ns after PD falls, and a 12 kOhm zero resistor. At
ss_cold without mismatch code 63 woke in 183 ns with 4.6 LSB of overshoot. With the release
taken from READY the stability bench's operating point stopped converging at ss_cold, so
the change was not kept. A 4 pF capacitor on VBUS against a 30 mV kick cut the dump loop's
margin at code 0 to 57.8 degrees and was dropped as well.

Attempt 3: a wake hold taken from READY. The drivers derive HOLD from READY through a delay
of about 20 ns that rises slowly and falls at once. Until HOLD falls, the cascode amplifier's
tail is off, its gate is preset to a replica of the cascode's code-0 level (a diode standing
on BUS_DUMP with 0.28 uA), and a follower on the same level beside the cascode holds TAP up. In PD
the output gates rest at GATE_DUMP instead of VSS, which removes a 60 ns dip of GATE_OUT at
wake at ss_cold. The amplifier no longer rails its gate while TAP is lifted, and the mirror's
first current at wake passes a cascode with a fixed gate. The wake bench then gave the
following figures at code 63.

==========  ==================  ==================  ================  ================
Corner      Overshoot before    Overshoot after     Settling before   Settling after
==========  ==================  ==================  ================  ================
tt          not recorded        1.9 LSB             not recorded      185 ns
ss_cold     12.9 LSB            0.86 LSB            198 ns            119 ns
ff_hot      not recorded        1.4 LSB             not recorded      148 ns
==========  ==================  ==================  ================  ================

At code 16 the overshoot stays at 5.2 LSB at ss_cold (5.0 LSB before) and 5.5 LSB at tt, and
it is 1.4 LSB at ff_hot. At the slower corners the preset cascode does not limit that current,
and the ladder's wake charge and the bus loop's step reach IOUT. The replica first stood on
VBUS, where its current slowed the return of IOUT to its code-0 value at ff_hot (step from code
63 to 0 in 300 ns against 239 ns), and the stability bench found no operating point at tt. In
that version start-up at ff_hot fell from 21.6 to 12.9 LSB. The mismatch samples were not run
on the final version.

Three variants were measured and dropped. Holding the code itself at 0 until READY plus 10 to
40 ns, with every leg steered to BUS_DUMP, kept the ladder's wake charge out of BUS_OUT and
gave 4.6 to 5.4 LSB at code 63, but moved the settling at ss_cold to 225 to 283 ns. The bus
loops then meet the whole code step after READY, and the step from code 0 to 63 needs about
170 ns at ss_cold to come within 1 LSB. Slower switch gate edges, which spread the transfer
over about 40 ns, did not keep the bus loops out of slew at a full-scale step and made the 31
to 32 step at ff_hot settle in 102 ns. A follower from the replica level into BUS_DUMP kept
that bus from collapsing to VSS when the whole current leaves it, and shortened the step from
code 0 to 63 at ss_cold from 227 to 188 ns, but it broke the operating point on mismatch
samples.

This version is not kept. At tt the stability bench finds no operating point at code 63 with
the output at VDD minus 0.25 V, where it converged before, so the row stability would be lost.
Its schematic is in commit b3b3ff3 for the next attempt, which must make that operating point
converge first.

The full-scale step is not helped by the hold. When the whole current leaves a bus, its loop
pulls the bus to VSS and recovers on its 4 uA pedestal alone, which takes 150 to 200 ns. The
rows wake_overshoot, startup_overshoot and step_fullscale stay listed.

Attempt 4: the version of attempt 3 on the drawn collectors (commits bdb33ab and 964d8ad),
now that the operating points of entry 18 converge. The collectors passed DRC, LVS and their
gain row, and the stability bench at tt kept 61.8 degrees on three seeds. A sign-off run of
that version gave the following wake figures, every code and seed included.

==========  ================  ================  ===================
Corner      Wake, worst       Overshoot, worst  Code of the overshoot
==========  ================  ================  ===================
tt          192.8 ns          5.4 LSB           16
ss_cold     142.5 ns          5.4 LSB           16
ff_hot      173.8 ns          1.5 LSB           63
==========  ================  ================  ===================

Start-up overshoot fell from 23.8 to 13.3 LSB at ff_hot. At power-on the replica gate
overshoots, VBUS followed it to 0.38 V, and while every bus tracked VBUS back down the bus
loops copied C dV/dt of the buses into IOUT. With 7.5 pF on VBUS in place of 0.6 pF (commit
f112ed7, `signoff sim` runs of the startup, stepfs and wake benches on the extracted ladder and
collectors), start-up overshoot fell to 0.0 LSB at ff_hot, 0.9 LSB at tt and 2.7 LSB at ss_cold,
the full-scale step from code 0 to 63 at ss_cold settled in 178 ns, and the wake overshoot at
code 16 fell to 3.7 LSB at tt and 4.7 LSB at ss_cold (0.7 LSB at ff_hot). The full-scale step
at ff_hot stayed at 246 ns.

What remains comes from the end of the hold. Switching the cascode amplifier's tail line from
VDD to VTAIL lifts VTAIL by 27 mV, which starves the returns for about 100 ns, and the tail's
edge couples into VBUS through the input pair. The variants below, each with 7.5 pF on VBUS,
were run with the wake bench at tt on the extracted collectors and dropped.

=========================================================  ==========  ==========
Variant                                                    Code 16     Code 63
=========================================================  ==========  ==========
7.5 pF on VBUS, hold as in attempt 3                       3.7 LSB     3.3 LSB
0.12 pF precharged to VSS, joined to VTAIL at the release  1.7 LSB     5.0 LSB
the same with a hold of about 45 ns after READY            1.4 LSB     3.7 LSB
tail always on, amplifier output parted from the gate      4.7 LSB     7.2 LSB
TAP split removed                                          4.2 LSB     3.3 LSB
TAP split halved                                           4.1 LSB     3.2 LSB
hold of about 45 ns after READY                            3.7 LSB     2.1 LSB
=========================================================  ==========  ==========

The amplifier with its tail on and its output parted was run on the schematic collectors. This
version is not kept, because its added devices redraw every mismatch sample, and on the new
draws one full-scale sample at ff_hot lands at +3.39 % (entry 20). A fix must steer the
cascode amplifier's tail current instead of switching its bias line, and must come after the
larger output mirror.

18. Operating points that do not converge on some seeds
-------------------------------------------------------

In the sign-off run of the previous datasheet, one of 30 linearity runs (tt, sample 9)
stopped in its DC sweep at the 55 to 56 transition, and two full-scale runs and one step run
found no operating point, all with "timestep too small" at IREF in ngspice's transient
fallback. A second DC solution was suspected (entry 12), but the gate bias alone, closed on
the bench reference, lands on the working point from the working nodesets, from VG at VDD
with IREF at 0.02 V and with no nodesets at all, on seeds 1, 2, 3, 5, 8, 9 and 13 at every
corner. The start detector and the join latch are static logic and act in DC as well. A
transient held at the failing code settles at the normal working point. Every operating
point of the whole DAC, on every seed, fails plain Newton iteration and converges only
through gmin stepping, and setting the replica's leg nodes to their own solved values breaks
it. IREF sits between the cascoded replica legs and the long reference sink, so the replica
loop has a very high DC gain, and the failures are a conditioning problem of the Newton
solve, not a missing start-up path. A static pull on VG gated by the start detector only
moved the failure to another seed, because added devices reorder the mismatch draws, so a
fix must be judged over many seeds.

Fix, partial: the full-scale bench reads its three pin voltages from one DC sweep of the pin,
each point started from the one before, and then converged on all 30 seeds where six fresh
operating points a run did not. 1e12 Ohm shunts, a gmin of 1e-10 and more iterations for the
first operating point did not cure a failing full-scale seed, and a gmin of 1e-15 cured one of
four failing linearity seeds. Allowing 500 Newton
iterations for each point of a DC sweep (itl2) made 9 linearity seeds at tt complete, the
tenth being stopped after 14 minutes, where 6 of 10 completed with the default 50. Each run
then took 4 to 14 minutes against 1 to 3, so it was not kept.

Fix: when Newton iteration, gmin stepping and source stepping all fail, ngspice falls back to
a transient of the whole circuit, and its default of 100 ns steps over 10 us stopped with
"timestep too small". The sign-off's [spice] init now sets that fallback to 1 ns steps over
2 us (`optran 1 1 1 1n 2u 0`, about four times the start-up time). The five linearity runs
that stopped (tt samples 1, 2, 3 and 9, ff_hot sample 9) then completed in hand runs of the deck
that the sign-off wrote, with the ladder and the collectors extracted, with a worst
DNL of 0.017 to 0.074 LSB and the join latch decided at every point, and tt sample 3 gave the
same DNL within 1e-4 LSB by three fallback paths, so the transient points had settled. The
stability runs of tt samples 1 and 3 and the powerdown run at ff_hot with DVDD at 1.08 V found
their operating points as well. Pivot options (pivtol 1e-20, pivrel 0.5) and KLU cured one of
the two failing seeds tried, and sweep steps of 0.01 or 0.1 code, code jumps without ramps and
sweeps in blocks of 8 codes, each from a fresh operating point, cured neither. On some seeds
the sweep still falls back to gmin stepping at many points, and those linearity runs take up
to 23 minutes on shared cores.

19. VTAIL detector at the edge of its load
-------------------------------------------

On one mismatch seed at tt the code-16 device of the wake bench never gave any current. LIVE,
which reports a live VTAIL, rested at 0.56 V, so LIVEB held the cascode gate at VSS. xlive
(1/20 of the VTAIL diode, 0.28 uA) stood against a load xlive_ld that carries 0.4 to 0.6 uA
over the corners, and not the 0.1 uA its comment claimed. The same fault gave an output
gain of -0.17 on one seed of the collectors' own bench.

Fix: xlive is 1/10 of the VTAIL diode, twice its load, and LIVE then sits within 30 mV of
VDD on every seed at every corner.

20. A larger output mirror for matching
---------------------------------------

Full scale spreads by about 1.4 % (one sigma) over the mismatch seeds, and one seed at ff_hot
reached +3.07 %. The input device xin_out against the four output devices gives about this
much on its own: they run at gm/I of 15 to 20 per volt with 40 um2 each, so 0.8 mV of
threshold difference is 1.2 to 1.6 % of current. Drawn with four times the area (w=40u
l=4u), the ten ff_hot seeds lay within +0.5 to +2.3 %, but the gate node of each bus loop
then carried 1.3 pF, the pole of the 16 kOhm zero resistor with that capacitance fell to
about 8 MHz, near crossover, and the dump loop kept 12 degrees of phase margin at ss_cold.
The change was reverted. A retuned compensation, or a pedestal large enough to allow a
smaller zero resistor, must come with the larger mirror.

The margin matters more than the spread suggests. The wake hold of entry 17 (attempt 4) adds
devices, which redraws every mismatch sample, and on the new draws one full-scale sample at
ff_hot lands at +3.16 to +3.39 % over the three output voltages. The ff_hot samples centre
about 1 % above the tt ones, because the code-0 current at ff_hot is 1.3 uA against 0.7 uA
at tt, so 1.6 sigma remain to the limit there and any change to the circuit can miss the row.

Attempt 2, on the collectors of entry 17, attempt 4 (commits ec80aff and c7274f0): the same
larger mirror with dummies at l=4u, 1 kOhm in place of 4 kOhm between GATE_OUT and the
output gates, and the zero resistors retuned. The gain of the collectors alone spread by
0.44 % at ff_hot against 0.83 % (one sigma, ten seeds, schematic), and the drawn cell grew to
263 by 160 um. The stability bench on the schematic collectors gave these margins for the two
bus loops, each at the code where its bus carries only the pedestal, which is the worst case.

==========================  ==========  ==========  ==========
Loop, zero resistor         tt          ss_cold     ff_hot
==========================  ==========  ==========  ==========
output, 16 kOhm             50.8 deg    63.3 deg    57.7 deg
output, 24 kOhm             63.3 deg    74.3 deg    68.6 deg
dump, 10 kOhm               58.7 deg    71.2 deg    65.6 deg
==========================  ==========  ==========  ==========

With 16 kOhm the dump loop kept 5 degrees at code 0 at ss_cold, where it carries the whole
current, and 12 kOhm gave 79.5 degrees there. With 24 and 12 kOhm every loop kept at least
63.3 degrees at tt and 68.6 degrees at ff_hot on the schematic.

On the extracted collectors with 24 and 10 kOhm the output loop kept only 18 degrees at code
0 at ss_cold (crossover 15 MHz against 7 MHz on the schematic), and IOUT oscillated at about
22 MHz in the step bench. The cause was the layout script, not the loop. The longer zero
resistor made the resistor the tallest item in the capacitor row, and the script started each
top-plate strap from the row's height, above the plates, so the three capacitors' top plates
were left unconnected. That layout had not been through LVS, which then failed on gate_out,
gate_dump and gate_cas. The strap now starts from each plate's own height. Drawn with it,
the collectors pass DRC, LVS and their gain row, and the layout of the present collectors is
unchanged by the fix.

A sign-off run of that version (24 and 12 kOhm), stopped after the benches below, gave DNL
within -0.15 to +0.11 LSB on all 30 runs and full scale within -0.75 to +0.99 % at tt and
+0.34 to +2.27 % at ff_hot on ten seeds each, and the stability bench kept 60.9 degrees at
tt, 70.0 at ss_cold and 66.8 at ff_hot. The larger gates slow both bus loops, though. The
step from code 31 to 32 settled in 52.8 ns at ff_hot (35.1 ns at tt, 10.3 ns at ss_cold),
past the 50 ns of the specification, and at ss_cold the wake at code 63 took 247 ns with
8.3 LSB of overshoot. The mirror is not kept. The bus loops need more bandwidth at ff_hot
with the larger gates before it can be.

21. Newton iteration across a code change
-----------------------------------------

With the transient fallback of entry 18 removed from the sign-off's [spice] init, the hand runs
below were made on the deck that the sign-off wrote for the linearity bench at tt, mismatch
sample 1, with the ladder and the collectors extracted and the sign-off's options
(method=gear, reltol=1e-4). Each failed attempt is kept here with what it showed.

Attempt 1, a DC sweep over whole codes without ramps (`dc vcode 0 63 1`): 16 of the first 16
points needed gmin stepping, about 4 s each, and the sweep stopped at the step from 15 to 16,
where gmin stepping, source stepping and the default transient fallback all failed.

What was learnt on the way. An operating point at code 22 started from every node of the
solved code-21 point failed Newton iteration, although no analog node differs by more than
1.8 mV between the two codes. Started from the code-21 analog nodes with the code-22 logic
nodes (input buffers, drivers, switch gates), it converged in 4 iterations. Flipping bit 0
alone (21 to 20) converged in 20 iterations; flipping bit 1, 2 or 4 alone failed. The input
buffers, drivers and extracted ladder with ideal bus, VG, VBUS and VTAIL sources swept all 64
codes by Newton iteration. The same with the extracted collectors added (ideal VG, VBUS, VTAIL
and IOUT_INT) failed at codes 15, 16 and 21 and converged at code 0. It still failed with the
three auxamps replaced by a smooth ideal amplifier (gain 1000), with the collectors' rppd
resistors replaced by ideal ones, and with only one bus loop in place. So the replica loop at
IREF, suspected in entry 18, is not what breaks Newton iteration: a code change flips the
switch drives by a full rail in one Newton step while the bus loops of the collectors hold
their buses, and from such a start the solve does not converge. The device-level cause
inside the bus loop is not yet found.

Attempt 2, nodesets of the logic for the code: with the input-buffer, driver and switch-gate
nets set to their levels for code 32, gmin stepping converged at code 32 where it failed from
the benches' four nodesets. But subsets of the same nodesets converged or failed without
pattern (the buffer inputs alone converged; the buffer inputs with the buffers' inner nets
failed), so a starting point judged at one seed does not carry to another, and the stability
bench, which alters its code between operating points, cannot change its nodesets. Not kept.

Attempt 3, every run starts at code 0 and reaches its code in time: the operating point at
code 0 converges by gmin stepping. The step bench now sets code 31 at 10 ns, the wake bench
wakes one device three times (codes 0, 16 and 63, one period of 2500 ns each) where three
devices at codes 0, 16 and 63 shared one operating point, and the linearity bench steps the
code from 0 to 63 in time, 400 ns a code, reading each code as the mean of its last 50 ns. A
code whose last two 50 ns means differ by more than 0.01 LSB, or whose code input is not the
whole code over both windows, counts as not landed and the run prints a DNL of ten LSB, as a
join latch left undecided does. At tt, sample 1, codes 0 to 15 read within 1.5 nA (0.001 LSB)
of their DC operating points, and codes held for 1 us settle within 0.2 nA of DC after
400 ns. A linearity run takes about 1 CPU minute against 1 to 23.

Started in power-down, the powerdown bench's two devices needed the fallback at ff_hot with
DVDD at 1.08 V. Started awake with PD rising at 20 ns they converged, but the load diode at
IOUT then discharges through nA of leakage on 1 pF (about 26 MOhm), so IOUT read 41 nA at
800 ns against 1.8 nA in the steady state. That variant was not kept.

Attempt 4, a closer start for the operating points that remain (code 32 at tt, sample 1):
nodesets on the ladder's leg nodes, 500 and 5000 Newton iterations (itl1) and 20 gmin steps
each still ended in the fallback, and the ladder nodesets made code 63 fail where it had
converged. With ngspice's debug output, Newton's first steps from the benches' nodesets drive
IREF to NaN (between the cascoded replica legs and the reference sink with its 5 MOhm), and in
the collectors-only deck the first NaN appears at a level-shifter node (xin.xb0.x, a weak
pull-up against a long pull-down). The kit's PSP and r3_cmc models, compiled for ngspice,
take Newton steps without voltage limiting, so a node of low conductance jumps to volts where
the model gives NaN, which spreads through the matrix. A reltol of 1e-3 in place of the
sign-off's 1e-4 converged code 32 by gmin stepping, but that eases the solver and was not kept.

Attempt 5, kept for the stability bench only: a start from nodesets on every node. The
stability bench's operating points at codes 32 and 63, which took the transient fallback on
some mismatch samples, now start from the node voltages at the end of a step in time to their
code and converge by Newton iteration (entry 25, attempt 7). The benches that start a transient
from one operating point keep the nodesets of benches/start.spice.

Attempt 6, kept: the solver and the nodesets of each remaining first point. The sign-off run
of commit 88d0736 left three operating points to the fallback: the first of the linearity
bench at ff_hot sample 1, of the fullscale bench at tt sample 3, and of the stability bench's
first stage at tt sample 2. The linearity point converged by gmin stepping with the default
sparse solver in place of KLU, and so did the model bench's staircase at tt sample 2, whose KLU
had been taken from the linearity bench in that commit. Without KLU the first point of every
one of the 30 linearity samples converged, 24 by gmin stepping and 6 by Newton iteration. The
fullscale bench starts at code 63, where benches/start.spice sets the logic to its code-0
rails and the four gate-bias nodesets alone fail at tt sample 3. benches/start63.spice holds
the same nodesets at code 63, and from it every one of the 30 fullscale samples converged, 23 by
gmin stepping. The stability bench's first stage takes the nodesets of benches/start.spice at
its leaf cells' paths, and converged on all 12 of its corners and samples. Each was an
operating point alone from the deck that the sign-off wrote, on the extracted cells.

The powerdown bench at ff_hot with DVDD at 1.08 V, which needed the fallback before, converged
without it in the crossings run on the compensated collectors (doc/crossings.rst). The
fallback stays in the [spice] init for an operating point that still needs it, and the
sign-off notes each bench where it was taken.

22. The TEST feed-through left open in the sequencer's netlist
--------------------------------------------------------------

The sequencer passes TEST to the DAC's test steering as a plain wire (dac_test = test in
rtl/sequencer.sv). Yosys keeps that as a connection between two ports, and OpenROAD's
write_cdl, which writes one line per cell instance, wrote no device for it, so in the first
transistor-level run of the whole circuit (whole bench, tt, no mismatch) the TESTC net between
the sequencer and the input buffers had no driver and settled at 0.55 V, half-way between the
level shifter's thresholds. Cause: a port-to-port assignment has no cell to carry it into a
netlist that lists cells only. Fix: flow/synth.tcl inserts a kit buffer (sg13g2_buf_1) on
every such assignment after the last clean-up, and flow/netlist.tcl fails when the written
netlist does not name the sequencer's ports. The whole bench now sees TESTC at DVDD in test
mode.

23. Simulation cost of the sequencer's standard cells
-----------------------------------------------------

With the synthesised sequencer (46 standard cells, about 900 PSP transistors) inside every
bench, one linearity run (tt, no mismatch, extracted ladder and collectors) took 229 s of CPU
against 97 s without it, and its operating point needed dynamic gmin stepping where the analog
core alone did not. Thirty linearity runs alone would then take 115 CPU minutes, beyond CI's
80. Cause: the standard cells triple the devices that each time step evaluates, while in
every analog bench TEST is low and the sequencer only passes the pins through. Fix: the analog
DAC is its own cell, dibble_core (ip/dibble_core.spice), and the top cell dibble_ladder is the
sequencer in front of it. The analog benches drive dibble_core at D0 to D5, PD and TEST,
placed by benches/fixture.spice at the same path as in the top cell (xdut.xcore) so that one
set of nodesets serves both; the whole bench and the tester procedure simulate the top cell
with the sequencer as transistors.

24. A test-mode read taken while the output still recovers
----------------------------------------------------------

In the first whole-circuit run with the sequencer as standard cells (whole bench, tt, no
mismatch), the pins stood at code 63 when TEST rose, and the sequencer then presented code 0.
ATEST read -1.07 LSB 300 ns after TEST rose: the step from code 63 to 0 arrived together with
the steering of the output from IOUT to ATEST, and IOUT_INT still stood at 1.196 V, recovering
from the full-scale step, when the read was taken. Cause: the procedure allowed a full-scale
step and a change of the output pin in the same moment, which the step rows do not cover.
Fix: the tester procedure returns the pins to code 0 before TEST rises and takes its first read
300 ns after TEST. ATEST then settles to 0.6 uA (0.38 LSB, the code-0 pedestal of the test
path) within about 200 ns, and the whole bench follows the same procedure.

In the same run the ramp's code 0, read 300 ns after the sequencer stepped down from the
one-hot code 32, gave 1.29 uA against 0.60 uA for code 0 read before the one-hot codes, 0.44
LSB high, and the ramp's DNL at codes 1 and 2 read -0.20 LSB from it. The same recovery after a
step down at ATEST is the cause. Fix: the ramp's code 0 is held 600 ns before the ramp starts.

With the ramp stepped every 100 ns (whole bench, tt, no mismatch), ramp code 1 read 2.426 uA at
ATEST against 2.151 uA for the one-hot code 1 read 300 ns after its strobe, 0.18 LSB high, and
code 3 read 0.12 LSB high: a one-code step still moves 70 to 98 ns after the strobe. Fix: the
ramp steps every 300 ns, as the one-hot codes do, so that the ramp and the weights are read at
the same settling.

25. CI beyond its 80 CPU minutes
--------------------------------

With the sequencer in the whole circuit and the model in CI, the benches' own CPU times
(`signoff sim` runs at tt, no mismatch, on shared cores) added up to about 150 to 180 CPU
minutes for a whole sign-off, against 80. Cause: the stability bench re-solves its operating
point for each of its 24 AC runs, each by gmin stepping; the linearity, wake, start-up and step
benches took their time steps at the bench's print step instead of what the waveform needs;
and the whole bench stepped the sequencer's ramp through all 64 codes with the standard cells
as transistors. Each attempt below was run at tt without mismatch on the extracted ladder and
collectors, old and new side by side where a figure is compared.

Attempt 1, kept: a larger maximum time step with the band crossing interpolated between the two
samples around it, so that the settling figures do not depend on the step. Wake at 2 ns
(154 s of CPU before, 51 s after; code 63 settles in 162.4 and 162.2 ns), start-up at 2 ns (111
and 47 s; 382.70 and 382.69 ns, overshoot 12.73 and 12.71 LSB), the step from 31 to 32 at
0.5 ns (30 and 21 s; 35.09 and 35.53 ns, the old figure being the last sample outside the
band), the full-scale step at 2 ns (25 and 17 s; 181.77 and 182.68 ns) and the supply at 2 ns
(19 and 15 s; 486.9594 and 486.9593 uA).

Attempt 2, dropped: the linearity bench at 200 ns a code in place of 400. A run took 74 to 76 s
against 97 s, but its landing check read 0.034 LSB at tt, 0.027 LSB at ss_cold and 0.013 LSB at
ff_hot against 0.01 LSB, so the codes had not settled.

Attempt 3, kept: the linearity bench's maximum time step at 20 ns in place of 10 ns, 63.6 s
against 78.0 s on the same load, DNL equal within 1e-5 LSB and landing 0.0009 LSB. At 50 ns a
run took 66 s with landing 0.0045 LSB at tt and 0.0039 LSB at ss_cold, no faster, so 20 ns is
kept, and the model bench's staircase takes the same step.

Slower code edges in the linearity bench (5 ns in place of 1 ns) made a run slower, 80.5 s
against 63.6 s, and were dropped.

Attempt 4, dropped: a cheaper operating point for the stability bench. Each `ac` solves the
operating point again from the start, by dynamic gmin stepping in 4.5 to 6.6 s, even right after
an `op` of the same circuit with only an AC amplitude altered. On one operating point (code 0,
tt) plain gmin stepping took 6.9 s, `noopiter` 7.2 s, `gminfactor=100` 8.2 s, and source stepping
alone failed and ended in the transient fallback after 19.7 s, each on the same solution.

Attempt 5, kept: the stability bench's AC sweep at 10 points a decade in place of 20, 153 s
against 213 s for the 24 runs. The 24 phase margins moved by -0.23 to +0.21 degrees, the worst
from 62.81 to 62.75 degrees.

Attempt 6, kept: the whole bench reads the sequencer's ramp up to code 3, and the whole ramp is
its own bench, benches/tester.sp, run by `make tester` outside CI. The whole ramp took 360 s of
CPU (12,213 time points, 35 s of them for the pin codes), about 4.5 s for each ramp code; the
short one takes 84 s.

With attempts 1 to 6, .ci/run on a clean clone of commit 32336e9 with JOBS=2 on two cores
passed in 59 minutes and took 115.8 CPU minutes, the linearity and stability benches 66 of them.

Attempt 7, kept: the stability bench in stages that hand on their node voltages. Hand runs of the
sign-off's stability deck at tt, code 32, showed what Newton iteration needs. Two `op` commands in
a row each took 6.4 s of gmin stepping, with or without the four nodesets, so ngspice starts
every operating point afresh and keeps nothing of the last one. With a nodeset on each of the
218 nodes at its solved value, the same point converged by Newton iteration in 0.05 s, and each
`ac` then took 0.1 s. The values need not be exact: the set solved at tt, no mismatch, converged
at ff_hot on sample 1 (other supply, other corner), but not at ss_cold on sample 3, and the set of
code 0 did not converge at code 32; the set of one code served both output voltages. A
search for a small subset found none: leaving out any 1/26 of the nodes brought gmin stepping
back. So the bench is now benches/stability.sh, a command bench of four ngspice runs on the
sign-off's header and netlist and one circuit (benches/stability.spice), hence one mismatch draw:
the operating point at code 0 by gmin stepping, then the loops at codes 0, 32 and 63, each run
started from the node voltages (wrnodev) that the run before wrote at the end of a 400 ns step
in time to its code. On the sign-off's decks of tt, tt sample 3, ss_cold sample 2 and ff_hot, a
run took 19 to 24 s of CPU against 83 to 478 s, every operating point after the first converged
by Newton iteration, tt sample 3 (14 of 24 points by the transient fallback before) took no
fallback, and the 24 phase margins and DC gains equal those of the sign-off run of commit
2b95678 within 1e-4 degrees and 1e-5 dB. A planted stand-in ngspice in
tests/test_stability_driver.py checks that a stage that crashes, reports an error, writes no
node voltages or prints fewer than eight margins fails the bench.

Attempt 8, kept: a truncation-error tolerance (trtol) of 20 in place of 7 in the linearity bench
and the model bench's staircase, which read each code only after it has landed. Shorter slots
were tried first and did not pay: at 250 and 300 ns a code a linearity run took the same CPU
time as at 400 ns, because the 64 code edges take the time steps (6,172 time points and 19,916
Newton iterations at tt sample 1, 92 % of the time in loading the devices). With trtol at 20 a
run took 38, 45 and 57 s against 48, 55 and 70 s at tt, ss_cold and ff_hot, sample 1, and 40
against 50 s at ff_hot without mismatch. The DNL and INL moved by less than 1e-5 LSB, and the
landing figure went from 0.0014 to 0.0020 LSB at ff_hot without mismatch and stayed below 5e-5
LSB on the three samples, against its 0.01 LSB.

With attempts 1 to 8 and the starting points of entry 21, attempt 6, .ci/run on a clean clone
of commit d09a8db with JOBS=2 on two cores passed in 33 minutes and took 65.5 CPU minutes,
linearity 24.0, wake 9.3 and model 6.1 of them, and stability 3.3 against 30.6 (datasheet,
section 9). The KLU solver had made the linearity bench a sixth faster, and its removal took
part of the gain of attempt 8 back. A later run of commit 1122aa8 took 79.5 CPU minutes, every
bench about a fifth slower, while other simulations ran on the machine, so the margin under 80
minutes is small on a loaded machine, and the linearity bench (30 minutes there) is where the
next cut should come from.

26. Bus loops in slew on a full-scale step
------------------------------------------

When the whole ladder current left a bus (code 63 to 0 on BUS_OUT, 0 to 63 on BUS_DUMP), the
input device still sank it, the bus fell to about 40 mV and the cascode gate to VSS, and the
loop then had to charge its Miller capacitor from the 4 uA pedestal through the zero
resistor before the bus came back. The full-scale step took 237.4 ns at ff_hot and 224.3 ns at
ss_cold on the schematic collectors (stepfs, no mismatch), against 200 ns, and the wake at code
63, which ends in the same step, took 197.9 ns at ss_cold. Cause: the Miller capacitor returned
to the bus itself, so the bus had to supply the capacitor's charge while it recovered.

Fix: buffered Miller compensation. Each Miller capacitor returns to a pMOS source follower of
its bus (xfol_out, xfol_dump, each in a well of its own with about 8 uA from VTAIL), and the
zero resistors are gone. The follower moves the gate as soon as the bus moves, and the bus no
longer charges the capacitor. The follower's 1/gm must stay below the input pair's, so the
auxamp tail falls from 16 to 11 uA (its third tail device removed) and the cascode's
capacitor from 2 to 1.4 pF with it. On the schematic collectors without mismatch the
full-scale steps took 74.5 and 63.3 ns at ff_hot and 38.8 and 33.8 ns at ss_cold, no gate
reached a rail (the lowest was GATE_DUMP at 0.111 V), the step from 31 to 32 took 15.1 to
22.9 ns, every loop kept at least 68.7 degrees of phase margin and 10.4 dB of gain margin,
the DNL at tt was unchanged within 0.001 LSB, the supply at tt fell from 486.96 to 469.9 uA,
and the wake at code 63 took 107.2 ns at ss_cold with 3.1 LSB of overshoot. The buses still
dip to 30 to 64 mV for 8 to 49 ns, because the departing current pulls them down at about
70 mV/ns while the gate must move more than 100 mV. Start-up overshoot at ff_hot rose from
23.8 to 44.1 LSB on the schematic.

These variants were run on the schematic collectors and dropped.

==========================================================  =========================================
Variant                                                     Result
==========================================================  =========================================
floor clamp fed by the auxamp's inner current               242 ns at ff_hot, never switched on, 40 nA
                                                            into BUS_OUT
follower with the 16 kOhm zero resistor kept                dump loop at -77 degrees at ss_cold
4 uA follower with the 16 uA tail                           the step at ss_cold oscillated at 46 MHz,
                                                            1.6 dB of gain margin
the same with a 4 pF capacitor                              gain margin still 1.6 dB
pedestal through a pMOS diode carrying the capacitor        231 ns at ff_hot, 63 to 0
back-to-back pMOS ties between the buses                    ss_cold 0 to 63 from 39 to 154 ns
wider auxamp sink mirror                                    full scale at ff_hot 2 % lower, reverted
==========================================================  =========================================

Drawn in layout/collectors.py (the followers in wells of their own, the zero resistors and the
third tail device removed) and extracted, the sign-off run of commit 4e67e13 gave full-scale
steps within 68.9 ns at every corner, the step from 31 to 32 within 23.9 ns on every seed, the
wake at code 63 in 118.1 ns at ss_cold on every seed, at least 66.8 degrees on every loop and
seed, DNL within -0.150 to +0.156 LSB and full scale within -2.14 to +2.66 %. The wake
overshoot at ss_cold fell from 12.3 to 3.4 LSB, still above its 3 LSB, and the start-up
overshoot at ff_hot rose from 23.8 to 48.8 LSB. Both rows stay listed.

Hand runs of that run's wake and startup decks at ss_cold and ff_hot, with the collectors'
nets saved, show the rest. At start-up at ff_hot (reference before VDD) BUS_OUT rises to
1.14 V at 111 ns, before its loop is up, GATE_OUT then climbs to 0.45 V and IOUT peaks at
178 uA at 153 ns while the cascode gate comes up. In standby TAP still sits at VDD and the
cascode gate at GATE_DUMP's level (0.29 V at ss_cold against 0.46 V awake), as design review
X1 describes. When PD rises at code 63, IOUT passes its code-63 level for about 2 ns by 3.7 LSB
at ss_cold and 4.0 LSB at ff_hot, against 3.7 and 4.5 LSB before the compensation. No row
judges that edge.

27. Standby with the output stack alive, first cut
--------------------------------------------------

Wake overshoot comes from the standby scheme, which opens the output stack: TAP rises to VDD,
the mirror gates fall to VSS and the cascode gate is preset below its working level, so wake
rebuilds the stack (entry 17). A first cut on the schematic collectors before the
compensation of entry 26 kept the stack running in standby. A deep power-down signal (PD with
the reference off, from LIVEB) took over the mirror-gate switch, the mirror-gate pull-down and
the four source switches, the cascode amplifier's tail switches and gate preset were removed,
and the test mux got a PD input that parks IOUT_INT at VDD in power-down and hands it to IOUT
over 5 to 13 ns at wake. In standby TAP, GATE_MIR and BUS_OUT stayed within 0.4 mV of their
awake code-0 levels and GATE_CAS within 8.1 mV, IOUT and ATEST sank at most 1.84 nA at ff_hot,
and deep power-down drew 1.29 uA at ff_hot (1.62 uA with DVDD at 1.08 V). The wake at code 63
took 168.3 ns at ss_cold, 147.5 ns at tt and 132.1 ns at ff_hot, but overshot by 4.46, 5.89 and
3.24 LSB, and by 3.45 to 5.15 LSB at code 16, because the wake then ends in an ordinary code
step from 0, which the bus loops of that version overshot. The standby supply rose from 99 to
155 uA at tt, the cascode amplifier and the mirror's pedestal copies now running. A park node
on a diode copy of the load in place of VDD gave a kick of +3.4 LSB at code 0 at ss_cold and
was dropped. BUS_DUMP sat 22.7 mV below its awake level in standby at ff_hot, where it carries
only its pedestal. This version was then combined with the compensation of entry 26 and drawn (layout/collectors.py
with the deep power-down logic in place of the standby switches, DRC, LVS and the gain row
passing). A sign-off run of that version on the extracted collectors woke at code 63 in 93.9 ns
at ss_cold with at most 0.13 LSB of overshoot at any corner, so the rows wake and
wake_overshoot were met. But the added and removed devices redraw every mismatch sample, and on
the new draws full scale reached +3.50 % at ff_hot sample 1, code 32 landed 3.3 to 4.7 % high on
one seed at each corner in the step bench, and the wake at ff_hot sample 1 landed at 104.0 uA,
outside its 3 % check. Code 0 at that seed sank 1.58 uA, so the pedestal's residue at IOUT
(design review, X3) is what fails. The model's agreement at tt sample 1 was 0.134 LSB against
0.1 LSB, the whole bench at ff_hot stopped with "timestep too small" at D0 at 3.3 us, start-up
overshot by 49.9 LSB at ff_hot and the standby supply was 138 uA at tt. The version is kept on
its own line of work and not in the design, because the residue of X3 must be taken out of IOUT
first, and the whole bench's time step at the strobe edges needs its own cure.

28. Code-0 current from the pedestal's copy, first cut
------------------------------------------------------

At code 0 the output bus carries only its pedestal, which the x4 mirror copies to TAP with its
own mismatch, and the cascode's code-0 current leaves at IOUT_INT, where the keep-alive takes
back all but 0.5 uA of it. On the schematic collectors a bench of code 0 into the load diode
(benches/zero.sp on branch explore-zero) read 0.709, 0.547 and 1.100 uA at tt, ss_cold and
ff_hot, and 0.934 to 1.800 uA on ten ff_hot seeds, against the 0.47 uA (0.3 LSB) of the plan.
Hand runs put the mirror's gain on its 22 uA code-0 copy at 4.065 to 4.199 on those seeds, so
the spread scales with the pedestal. The keep-alive also loses about 7 % of its current at
ff_hot when the diode holds the pin near VDD.

First cut, on branch explore-zero: the output pedestal falls from about 5 to 0.85 uA
(xped_out w=10u l=4u), the returns and the keep-alive are resized with it at l=4u, the
cascode amplifier holds TAP at BUS_OUT instead of VBUS, and xcas is halved. The cell needs no
new device, so layout/collectors.py draws it as it stands (138.14 by 142.35 um, DRC and LVS
pass). Two sign-off runs of the whole configuration (JOBS=6, extracted ladder and collectors)
were made with a row zero_code on the zero bench, ten seeds at each corner.

===========================  ========================  ========================  ============
Figure                       first cut                 returns 0.6, keep 1.5     limit
===========================  ========================  ========================  ============
code-0 current, 30 seeds     at most 0.179 LSB         at most 0.223 LSB         0.3 LSB
landing of code 1, tt seeds  0.0101 to 0.0117 LSB      within 0.01 LSB           0.01 LSB
model against transistors    no value (landing)        0.150 LSB, tt sample 1    0.1 LSB
wake overshoot, ss_cold      5.15 LSB                  4.68 LSB                  3 LSB
start-up overshoot           3.55 LSB, ss_cold         3.52 LSB, ss_cold         3 LSB
step 31 to 32, ss_cold       40.5 ns                   40.1 ns                   50 ns
===========================  ========================  ========================  ============

With 0.5 uA in the cascode at code 0 the step to code 1 was still moving at the end of its
400 ns slot, the only code that did. Four returns of 0.6 of the pedestal and a keep-alive of
1.5 leave 1.36 uA in the cascode, and code 1 then landed, but the model's agreement failed on
one seed, where the sum of the one-hot weights missed code 63 by 0.36 LSB, and three ss_cold
seeds read a code-0 current within 0.0005 LSB of zero, so their pin had left the load. The
wake overshoot rose because TAP now follows the rise of BUS_OUT at wake. Not kept: the code-0
current is met, but the cut breaks a row that the design meets now. The next attempt keeps the
cascode's code-0 current off IOUT with a margin that holds on every seed, and finds why the
one-hot weights stop adding up near code 0.

The wake bench's search for the last sample outside 1 LSB could run back past PD's fall at
code 0, where on the first cut no sample after the fall leaves the band, and it gave up to
15 us there. It now stops at the fall and gives 0 ns when the current never leaves the band.
On the present cell the code-0 current leaves the band for about 2 ns after the fall, and
wake runs at tt and ss_cold with the corrected search gave the same figures as before (1.5 and
1.9 ns at code 0, 105.7 and 118.1 ns at code 63).

29. Start-up hold of the output stack, first cut on the schematic
-------------------------------------------------------------------

At ff_hot, reference before VDD, BUS_OUT rises to 1.14 V while its loop is not yet up,
GATE_OUT climbs to 0.45 V to pull it back, and the x4 mirror copies that gate into IOUT, which
peaks at 171 uA on the schematic (startup_overshoot 43.9 LSB). At ss_cold the cascode gate is
preset from GATE_DUMP, 0.23 to 0.29 V below its code-63 level, so TAP falls into triode at
every release and at every wake, and its recharge is the wake overshoot of 2.93 LSB.

First cut, on branch explore-clamp and on the schematic only: a timer charged from VTAIL holds
the output stack for about 200 ns after VTAIL comes alive. During the hold an nMOS follower
lifts TAP from VDD above the cascode, so IOUT stays dark while the mirror keeps its gate and
sources, and a transmission gate parts the cascode amplifier from GATE_CAS. The cascode is
preset from a replica of its gate at full-scale current density (GATE_PRE) in place of
GATE_DUMP. The new devices sit at the end of the cell, so every earlier device keeps its
mismatch draw. On the schematic, without mismatch, the start-up overshoot fell to 0.24 to 0.49
LSB at every corner and reference order, the wake overshoot at ss_cold, code 63, to 0.00 LSB,
the worst phase margin moved from 68.97 to 68.87 degrees at tt, the linearity and step benches
were unchanged, and the standby supply rose by 7 uA. The bus loops still rail behind the hold
(BUS_OUT at 1.14 V), which the plan asks to avoid. Not kept yet: the cell is not drawn, and
nothing has run on the extracted collectors or on the mismatch seeds.
