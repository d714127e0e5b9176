dibble-ladder datasheet
=======================

1. Description
--------------

dibble-ladder is a 6-bit current DAC for IHP SG13G2 built on a pseudo-resistive R-2R
ladder of sg13_lv pMOS units. Every R is one unit (w=12u l=2u in two 6 um fingers) and every
2R two units in series. All conducting gates share the net VG and all devices share one
n-well tied to VDD. Each leg is an upper unit above a switch pair, and the conducting switch
is the lower unit of that leg's 2R, so the network is linear in its pseudo-voltages whatever
VG is (Vittoz, "Pseudo-Resistive Networks and Their Applications to Analog Collective
Computation", section 4).

The ladder head is tied to VDD, so the whole network behaves as one saturated unit. A replica
of four such units, eight 2R legs, carries the 100 uA reference and sets VG through a class-AB
driver, so the ladder carries a quarter of the reference. The output collector holds BUS_OUT
at VBUS (about 0.2 V) and mirrors it with a gain of 4 into IOUT, so IOUT spans 0 to 63/64 of
the reference. The dump collector holds BUS_DUMP at the same level, so a switch sees the same
drain voltage whichever bus it steers to.

2. Pins
-------

The pins of the top cell dibble_ladder are listed below. Every digital input is CMOS at DVDD
levels.

=========  =========  ===================================================================
Pin        Direction  Function
=========  =========  ===================================================================
VDD, VSS   supply     analog supply 1.08 to 1.32 V, ground
DVDD       supply     digital supply, equal to VDD
IREF       input      100 uA sunk from this pin by the reference source, pin near VG
D0 to D5   input      code, D5 is the MSB
PD         input      high for power-down
TEST       input      high for test mode, overrides PD
STROBE     input      tester strobe, reserved for the test-mode sequencer
IOUT       output     sinks code/64 of the reference, 0.45 V to VDD - 0.25 V
ATEST      output     sinks the same current in test mode, same range
=========  =========  ===================================================================

3. Operation
------------

3.1 Normal operation
~~~~~~~~~~~~~~~~~~~~

With PD and TEST low, D0 to D5 steer each leg to BUS_OUT (bit high) or BUS_DUMP (bit low).
A conducting switch gate sits at VG and a blocked one at VDD. The drivers turn a switch on
before its partner turns off, so no leg ever floats. IOUT settles within 0.5 LSB of a new
code within 50 ns.

3.2 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

PD high clamps VG to VDD, turns off the VG driver and the output cascode and pulls every
switch gate to VDD. The replica stays diode-connected on its own node, so a reference that
stays on keeps IREF at its working level. The bus loops then keep running on a standby
current taken from the reference, so their gates stay near the code-63 level. When PD falls
the driver's sink pulls VG down until it meets the replica's level, and a latch then joins
the replica gate to VG again. With the reference off every bias falls to zero.

IOUT peaks at up to 2.3 times full scale for 10 to 15 ns after PD falls (section 4). The
driver that IOUT feeds must tolerate that until the fix noted in doc/design_review.rst
(finding W2) is made.

3.3 Start-up
~~~~~~~~~~~~

The VG driver takes its bias from the replica gate, so the loop could rest at VG = VDD after
power-on or after a late or lost reference. A pMOS from VG gated by IREF detects that state
and restarts the precharge, so the loop comes up without a PD edge.

3.4 Test mode
~~~~~~~~~~~~~

TEST high holds the DAC awake and steers IOUT_INT to ATEST through a transmission gate. The
IOUT gate is then open. Until the test-mode sequencer is built, the code pins drive the ladder
directly in test mode too.

4. Electrical characteristics
-----------------------------

The figures below come from the schematic (no layout is drawn yet), from the sign-off run
``signoff run signoff/dibble_ladder.toml`` made on these sources on 2026-12-23, which ended
SIGNOFF OPEN with only the model, sequencer and flow rows open. Corners are tt (1.2 V,
27 C), ss_cold (1.08 V, 0 C, slow passives) and ff_hot (1.32 V, 105 C, fast passives), and
rows with mismatch take ten fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - DNL over all 64 codes, extracted ladder, fixed-seed mismatch run
     - at least -0.5, at most 0.5
     - -0.23095
     - LSB
     - ff_hot sample 6
     - met on the schematic
   * - endpoint INL over all 64 codes, extracted ladder, fixed-seed mismatch run
     - at least -0.75, at most 0.75
     - -0.26543
     - LSB
     - ss_cold sample 5
     - met on the schematic
   * - from PD falling to IOUT at code 63 within 1 LSB of final
     - at most 200
     - 152.88
     - ns
     - ss_cold
     - met on the schematic
   * - code 31 to 32, from the code edge to IOUT within 0.5 LSB of final
     - at most 50
     - 29.205
     - ns
     - ff_hot
     - met on the schematic
   * - IOUT at code 63 against 63/64 of the reference, untrimmed, at output 0.45 V and VDD - 0.25 V
     - at least -3, at most 3
     - 2.7923
     - %
     - ff_hot sample 1
     - met on the schematic
   * - analog supply current from VDD, IOUT excluded, at codes 0 and 63
     - at most 500
     - 327.19
     - uA
     - tt
     - met on the schematic
   * - supply current from VDD in power-down with the reference off, at codes 0 and 63
     - at most 2
     - 1.8962
     - uA
     - ff_hot
     - met on the schematic
   * - output current noise, 1 kHz to 50 MHz, rms, estimated from .noise
     - at most 0.1
     - 0.06808
     - LSB
     - ss_cold
     - met on the schematic (stretch)
   * - whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA
     - at least -1.5, at most 1.5
     - -0.85072
     - LSB
     - tt
     - met on the schematic
   * - whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA
     - at least -3, at most 3
     - 1.1564
     - LSB
     - ff_hot
     - met on the schematic
   * - loop phase margin of each feedback amplifier, at codes 0, 32 and 63 and output 0.45 V and VDD - 0.25 V
     - at least 60
     - 65.5
     - deg
     - ff_hot
     - met on the schematic
   * - gate-bias loop from power-on, reference before and after VDD, to IOUT at code 63 within 1 LSB of final
     - at most 1000
     - 539.58
     - ns
     - ss_cold
     - met on the schematic
   * - worst DNL of the model against the transistors, typical corner, same seed
     - at most 0.1
     - not measured
     - LSB
     - not measured
     - not measured
   * - self-checking bench of the test-mode sequencer against its model
     - at most 0
     - not measured
     - count
     - not measured
     - not measured
   * - outputs that are unknown after reset, in Icarus
     - at most 0
     - not measured
     - count
     - not measured
     - not measured
   * - routing, DRC and antenna violations of the sequencer after the stock flow
     - at most 0
     - not measured
     - count
     - not measured
     - not measured
   * - worst setup and hold slack at the slow and fast corners with a 5% derate
     - at least 0
     - not measured
     - ns
     - not measured
     - not measured

Further figures of the same run, read from the bench logs, are listed below.

================================================  ============  ============  ============
Figure                                            tt            ss_cold       ff_hot
================================================  ============  ============  ============
VG error 40 ns after the 31 to 32 edge (mV)       -0.20         -0.31         -0.20
Step settling to 0.5 LSB (ns)                     3.5           23.5          29.2
Start-up, reference before / after VDD (ns)       490 / 336     540 / 458     371 / 258
Final code-63 current after start-up (uA)         98.34         97.78         99.63
Wake-up peak IOUT at code 63 (uA)                 not run       148.6         not run
Auxamp tail saturation margin, BUS_OUT (V)        0.50          0.32          0.71
Output noise, 1 kHz to 50 MHz (LSB rms)           0.066         0.068         0.061
================================================  ============  ============  ============

The curves below were drawn by tools/plots.py from the same run (``make plots``).

.. image:: img/linearity.png
.. image:: img/step.png
.. image:: img/wake.png

The ngspice operating point of the linearity bench converged only through ngspice's
transient fallback in some ss_cold samples. Their figures agree with the other
samples, but the fallback can leave the join latch of the gate bias undecided, so those
figures are only as good as that latch.

5. Blocks
---------

Each block is one hand-written SPICE subcircuit in ip/, listed below with its device count.

============  =============================================================  =======
Block         Function                                                       Devices
============  =============================================================  =======
inbuf         input buffers on DVDD, PD held off in test mode                10
gatebias      replica, VG driver, clamp, precharge latch, start-up, VBUS,   79
              VTAIL, 35 pF of VG decoupling
drivers       switch gate drivers between VDD and VG                         21
ladder        25 units, 4 dummies and wire loads                             29
auxamp        pMOS-input current-mirror amplifier with power-down            18
collectors    output and dump collectors, x4 mirror, regulated cascode       13
testmux       transmission gates to IOUT and ATEST                           6
============  =============================================================  =======

The lower units of the ladder (switches and the termination's lower unit) are l=2.04u, 40 nm
longer than the others, to cancel the channel-length modulation that otherwise gives
+0.17 LSB of systematic DNL at the major carry.

6. Verification
---------------

Each bench is a plain ngspice deck in benches/. The reference is 100 uA in parallel with
5 MOhm and 2 pF, every digital input reaches its pin through 1 kOhm with 1 ns edges, and IOUT
and ATEST are loaded by a diode-connected pMOS (w=40u l=0.5u) with 1 pF that stands for the
driver's input mirror. DC benches force IOUT through 100 Ohm.

==========  =======================================================================
Bench       What it runs
==========  =======================================================================
linearity   64 operating points, DNL and endpoint INL, output at VDD/2
fullscale   code 63 with the pin at 0.45 V, 0.55 V and VDD - 0.25 V
wake        PD falls at code 63 with the reference on, settling and peak IOUT
step        code 31 to 32, settling and the VG error 40 ns after the edge
supply      VDD current at codes 0 and 63, from a transient
powerdown   VDD current with PD high and the reference off, from a transient
noise       .noise at code 63, integrated from 1 kHz to 50 MHz
whole       codes 0 to 63 stepped, then one-hot codes and 63 read at ATEST
stability   loop gain of the four loops through 0 V probes, codes 0, 32 and 63,
            output 0.45 V and VDD - 0.25 V, and the auxamp tail margin
startup     VDD ramp with PD low, reference before VDD and 1 us after it
==========  =======================================================================

The wake and start-up benches require the final code-63 current to lie within 3 % of
98.44 uA and otherwise print ten times the limit, so a DAC that stays off cannot pass.

The planted fault tests/faults/driver_polarity.patch swaps the switch pair of bit 3 and must
make the whole-circuit row fail at tt.

7. Open items
-------------

signoff/pending lists every row and part that is not met or not built yet. It holds the
layouts of the ladder and the collectors with the four rows that must hold
after extraction, the Python model, the test-mode sequencer with its flow, the planted faults
that come with those parts and the crossing runs. The current spike at wake-up (finding W2)
is open but judged by no row.
