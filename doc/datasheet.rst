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
levels and enters the VDD domain through a level shifter. With DVDD missing the shifters
read PD high and the code and TEST low.

=========  =========  ===================================================================
Pin        Direction  Function
=========  =========  ===================================================================
VDD, VSS   supply     analog supply 1.08 to 1.32 V, ground
DVDD       supply     digital supply 1.08 to 1.32 V, independent of VDD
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

Power-down is entered with PD high and TEST low. It has two states, set by the reference.

==================  ==========================  ==============================================
State               Condition                   What runs
==================  ==========================  ==============================================
active              PD low or TEST high         everything
standby             PD high, reference on       replica, driver bias, VBUS, VTAIL and the bus
                                                loops at their code-0 level
deep power-down     PD high, reference off      leakage only, VTAIL held at VDD
==================  ==========================  ==============================================

In both power-down states VG is clamped to VDD, every switch gate sits at VDD, the output
mirror's sources are open and the cascode is off, so IOUT and ATEST sink at most 2 nA at
ff_hot while both pins rest on diode loads to VDD, as in the powerdown bench (section 4).
A pin held low is outside that figure. The IOUT gate of the test mux stays closed in
power-down, so IOUT_INT follows IOUT, and the off ATEST gate and the off output stack leak
whenever one pin is held low and the other sits high. In deep power-down at ff_hot, code 0,
VDD and DVDD at 1.32 V:

==============  ==============  ==============================================
IOUT            ATEST           Current at the pins
==============  ==============  ==============================================
diode load      diode load      1.8 nA into IOUT, 1.3 nA into ATEST
held at 0.45 V  diode load      40.7 nA out of IOUT, 33.8 nA of it into ATEST
diode load      held at 0.45 V  33.9 nA into IOUT, 34.0 nA out of ATEST
held at 0.45 V  held at 0.45 V  7.2 nA out of IOUT
held at 0.45 V  open            7.2 nA out of IOUT
==============  ==============  ==============================================

In standby, with the reference on, IOUT held at 0.45 V gives 46.4 nA out of IOUT and ATEST
held at 0.45 V gives 33.1 nA into IOUT; both pins held were not run in standby. The figures
come from the powerdown bench's deck as the sign-off writes it (extracted ladder and
collectors, the other blocks on the schematic) on commit c3634f1, run by hand with the pins
loaded or held as listed; no row of section 4 covers a held pin.

When PD falls the driver's boosted sink pulls VG down until its detector sees the replica
level, and the replica gate joins VG about 10 ns later.

At wake IOUT settles within 1 LSB in 118.1 ns at ss_cold, code 63. It passes its final value
by up to 3.4 LSB at ss_cold after PD falls at code 63, against 3 LSB, and by up to 48.8 LSB at
start-up at ff_hot (section 4). The driver that IOUT feeds must tolerate that until the rows
wake_overshoot and startup_overshoot are met.

3.3 Start-up
~~~~~~~~~~~~

The VG driver takes its bias from the replica gate, so the loop could rest at VG = VDD after
power-on or after a late or lost reference. A pMOS from VG gated by IREF detects that state
and restarts the precharge, so the loop comes up without a PD edge.

3.4 Test mode
~~~~~~~~~~~~~

TEST high holds the DAC awake and steers IOUT_INT to ATEST through a transmission gate. The
IOUT gate is then open. The test-mode sequencer (rtl/sequencer.sv, synthesised to the kit's
standard cells in front of the analog core) presents code 0 while TEST is high, then one code
on each rising edge of STROBE, as the table below gives. TEST low clears it at once and passes
D0 to D5 and PD through.

===============  =================================================
STROBE edges     Code presented
===============  =================================================
0                0
1 to 6           1, 2, 4, 8, 16, 32 (one bit weight each)
7 to 70          0 to 63 (ramp)
71 and later     63
===============  =================================================

TEST must rise at least 5 ns before the first STROBE edge that is to count, and at least 5 ns
after a STROBE edge that is to be ignored, because TEST releases the sequencer's reset
directly. The sequencer bench enters test mode at exactly these 5 ns, and the stock flow
constrains them. After routing the gates need 0.67 ns at the slow corner (sequencer flow run,
slow and fast Liberty with a 5 % derate).

The tester procedure, with ATEST forced at 0.45 V through 100 Ohm and 100 pF of cable:

1. Set D0 to D5 to code 0 and PD low, then raise TEST. Read ATEST 300 ns after TEST rises;
   this is the code-0 reading (the test path's pedestal, about 0.6 uA at tt).
2. Strobe six times, reading ATEST 300 ns after each strobe: the one-hot codes 1 to 32. Each
   bit weight is its reading less the code-0 reading.
3. Strobe once more for the ramp's code 0 and wait 600 ns before reading it, because the step
   down from code 32 is still recovering 300 ns later (doc/failures.rst, entry 24).
4. Strobe 63 times, reading ATEST 300 ns after each: the ramp, codes 1 to 63.

Each reading is a 28 ns mean that ends 2 ns before the next change. The bit weights give the
DNL and INL of every code by superposition, and the ramp gives them directly; tools/tester.py
computes both from the log of the tester bench. `make tester CORNER=tt` runs the whole
procedure on transistors, the sequencer as the kit's standard cells (benches/tester.sp, through
tester/tester.toml, outside CI because each ramp code costs about 4.5 s of CPU), and CI's
whole bench runs it up to the ramp's code 3.

The run ``make tester CORNER=tt`` (tt, no mismatch, extracted ladder and collectors, the other
analog blocks and the sequencer's standard cells on the schematic) read these weights, in LSB of
1.5625 uA: 0.994, 1.997, 4.006, 8.025, 16.043 and 32.023, with code 0 at 0.597 uA. The ramp gave
DNL within -0.020 to +0.032 LSB (worst at code 8) and INL of +0.046 LSB at worst (code 24), the
same as the linearity bench's -0.019 to +0.032 LSB and +0.046 LSB at tt within 0.001 LSB. The
DNL that the weights give by superposition lies within -0.043 to +0.026 LSB (worst at code 32);
it leaves out how the legs load each other, which the ramp includes.

3.5 Timing
~~~~~~~~~~

The figures come from the sign-off run of commit 4e67e13 (section 4), extracted ladder and
collectors with the other blocks on the schematic, worst over the corners and, where the row
has them, the mismatch samples. Each settling time runs from the code or PD edge at the pin to
IOUT within the band of its final value, the crossing interpolated between time steps.

==========================================  ===============  ==========  ================
Timing                                      Worst            Where       Specification
==========================================  ===============  ==========  ================
code 31 to 32, into 0.5 LSB                 23.9 ns          ss_cold     50 ns
code 0 to 63 and 63 to 0, into 0.5 LSB      68.9 ns          ff_hot      200 ns
wake from PD falling, code 63, into 1 LSB   118.1 ns         ss_cold     200 ns
overshoot after PD falls                    3.4 LSB          ss_cold     3 LSB, missed
start-up from VDD, code 63, into 1 LSB      444.9 ns         ss_cold     1000 ns
TEST rising to the first counted STROBE     5 ns at least    gates       section 3.4
STROBE to reading ATEST                     300 ns           procedure   section 3.4
STROBE period, as the flow times it         100 ns at least  gates       section 3.4
==========================================  ===============  ==========  ================

The model of section 7 gives its own wake-up time at tt from the same run (section 7).

4. Electrical characteristics
-----------------------------

The figures below come from the sign-off run ``signoff run signoff/dibble_ladder.toml -j 5``
made on the circuits and benches of commit 4e67e13 (its spec/table.md copied here). Every
row that it failed stands in signoff/pending, and it ended SIGNOFF FAIL only because
signoff/pending still listed five rows that it met (wake, wake_corners, step_fullscale,
step_seeds and wake_seeds), and the list was then written from its report. Every top-level
bench simulates the extracted ladder and the extracted collectors (build/gds/ladder.gds and
build/gds/collectors.gds, extracted by the sign-off) and the schematics of every other block,
the sequencer's standard cells among them in the whole bench, which the sign-off reports as
"on the schematic". The model rows are figures of the model, fitted to the same runs.
Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow passives) and ff_hot (1.32 V, 105 C,
fast passives), and rows with mismatch take their fixed-seed samples at each corner.
The power-down supply figures leave out the current that the switched-off reference still
sinks from IREF, which VDD supplies through the replica. For the bench's reference that is
0.61 uA at ff_hot, so VDD draws 2.16 uA in all at DVDD 1.08 V and code 63 (the powerdown
bench's deck of commit c3634f1 run by hand, the reference's current read apart).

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
     - 0.15575
     - LSB
     - ss_cold sample 7
     - met on the schematic
   * - endpoint INL over all 64 codes, extracted ladder, fixed-seed mismatch run
     - at least -0.75, at most 0.75
     - -0.17917
     - LSB
     - ff_hot sample 6
     - met on the schematic
   * - from PD falling to IOUT at code 63 within 1 LSB of final
     - at most 200
     - 118.08
     - ns
     - ss_cold
     - met on the schematic
   * - code 31 to 32, from the code edge to IOUT within 0.5 LSB of final
     - at most 50
     - 23.925
     - ns
     - ss_cold
     - met on the schematic
   * - IOUT at code 63 against 63/64 of the reference, untrimmed, at output 0.45 V and VDD - 0.25 V
     - at least -3, at most 3
     - 2.6559
     - %
     - ff_hot sample 7
     - met on the schematic
   * - analog supply current from VDD, IOUT excluded, at codes 0 and 63
     - at most 500
     - 469.9
     - uA
     - tt
     - met on the schematic
   * - supply current from VDD in power-down with the reference off, at codes 0 and 63
     - at most 2
     - 1.2219
     - uA
     - ff_hot
     - met on the schematic
   * - output current noise, 1 kHz to 50 MHz, rms, estimated from .noise
     - at most 0.1
     - 0.080288
     - LSB
     - tt
     - met on the schematic (stretch)
   * - whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA
     - at least -1.5, at most 1.5
     - 0.45755
     - LSB
     - tt
     - met on the schematic
   * - whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA
     - at least -3, at most 3
     - 2.3457
     - LSB
     - ff_hot
     - met on the schematic
   * - loop phase margin of each feedback amplifier, at codes 0, 32 and 63 and output 0.45 V and VDD - 0.25 V
     - at least 60
     - 67.023
     - deg
     - ff_hot
     - met on the schematic
   * - gate-bias loop from power-on, reference before and after VDD, to IOUT at code 63 within 1 LSB of final
     - at most 1000
     - 444.86
     - ns
     - ss_cold
     - met on the schematic
   * - worst DNL of the model against the transistors, typical corner, same seed
     - at most 0.1
     - 0.031301
     - LSB
     - tt sample 2
     - met on the schematic
   * - self-checking bench of the test-mode sequencer against its model
     - at most 0
     - 0
     - count
     - tt
     - met
   * - outputs that are unknown after reset, in Icarus
     - at most 0
     - 0
     - count
     - tt
     - met
   * - routing, DRC and antenna violations of the sequencer after the stock flow
     - at most 0
     - 0
     - count
     - tt
     - met
   * - worst setup and hold slack at the slow and fast corners with a 5% derate
     - at least 0
     - 0.2165
     - ns
     - tt
     - met
   * - from PD falling to IOUT within 1 LSB of final, at codes 0, 16 and 63
     - at most 200
     - 118.08
     - ns
     - ss_cold
     - met on the schematic
   * - IOUT above its final value after PD falls, at codes 0, 16 and 63
     - at most 3
     - 3.3883
     - LSB
     - ss_cold
     - missed on the schematic
   * - IOUT above its final value at power-on, reference before and after VDD
     - at most 3
     - 48.765
     - LSB
     - ff_hot
     - missed on the schematic
   * - code 0 to 63 and 63 to 0, from the code edge to IOUT within 0.5 LSB of final
     - at most 200
     - 68.946
     - ns
     - ff_hot
     - met on the schematic
   * - IOUT and ATEST in power-down, reference off and on, at codes 0 and 63
     - at most 156
     - 1.8183
     - nA
     - ff_hot
     - met on the schematic
   * - code 31 to 32 settling on fixed mismatch seeds
     - at most 50
     - 23.901
     - ns
     - ss_cold sample 1
     - met on the schematic
   * - wake at codes 0, 16 and 63 on fixed mismatch seeds
     - at most 200
     - 118.09
     - ns
     - ss_cold sample 3
     - met on the schematic
   * - phase margin of every loop on fixed mismatch seeds
     - at least 60
     - 66.82
     - deg
     - ff_hot sample 1
     - met on the schematic
   * - supply current in power-down with the reference off, DVDD at 1.08 V and VDD at 1.32 V
     - at most 2
     - 1.5525
     - uA
     - ff_hot dvdd=1.08
     - met on the schematic
   * - whole circuit with DVDD at 1.08 V and VDD at 1.32 V
     - at least -3, at most 3
     - 2.3457
     - LSB
     - ff_hot dvdd=1.08
     - met on the schematic
   * - LU.b and wide-metal spacing violations of the drawn cells, by the project's own script
     - at most 0
     - 0
     - count
     - tt
     - met
   * - supply current in standby beyond the reference, PD high and the reference on
     - at most 40
     - 94.124
     - uA
     - tt
     - missed on the schematic (stretch)
   * - worst DNL that the model predicts from the one-hot and one-cold weights, without mismatch
     - at least -0.2, at most 0.2
     - 0.036297
     - LSB
     - tt
     - met on the schematic

The curves below and the model's curve in section 7 were drawn by tools/plots.py (``make
plots``) from the records of the same run: DNL and INL of mismatch sample 5 at each corner, the
step from code 31 to 32 at each corner, and the wake at ss_cold at the three codes.

.. image:: img/linearity.png
.. image:: img/step.png
.. image:: img/wake.png

5. Blocks
---------

Each block is one hand-written SPICE subcircuit in ip/, listed below.

============  ===============================================================
Block         Function
============  ===============================================================
inbuf         ratioed level shifters from DVDD into VDD, PD held off in test
              mode
gatebias      replica, class-AB VG driver with boosted precharge, clamp, join
              latch and delay, start-up, VBUS, VTAIL, 35 pF of VG decoupling
drivers       switch gate drivers between VDD and VG
ladder        25 units and a ring of 24 dummies, drawn in layout/ladder.py
auxamp        pMOS-input current-mirror amplifier, 11 uA tail
collectors    output and dump collectors with buffered Miller compensation,
              x4 mirror with source switches, regulated cascode, VTAIL keeper,
              drawn in layout/collectors.py
testmux       transmission gates to IOUT and ATEST
sequencer     test-mode sequencer, rtl/sequencer.sv synthesised by flow/synth.tcl
              and written as a netlist of the kit's standard cells by
              flow/netlist.tcl (46 cells)
============  ===============================================================

The analog DAC is the cell dibble_core (ip/dibble_core.spice): input buffers, gate bias,
drivers, ladder, collectors and test mux. The top cell dibble_ladder (ip/dibble_ladder.spice)
is the sequencer in front of dibble_core. The analog benches drive dibble_core directly, since
with TEST low the sequencer only passes the pins through and its standard cells would more than
double each run's CPU time (doc/failures.rst, entry 23); the whole and tester benches simulate
the top cell.

Each bus loop's Miller capacitor returns to a pMOS follower of its bus rather than to the bus
itself, so a bus that loses the whole ladder current on a full-scale step does not have to
charge the capacitor from its 4 uA pedestal (doc/failures.rst, entry 26).

The lower units of the ladder (switches and the termination's lower unit) are l=2.04u, 40 nm
longer than the others, to cancel the channel-length modulation that otherwise gives
+0.17 LSB of systematic DNL at the major carry.

6. Layout
---------

Two cells are drawn, each by a klayout.db script that places the kit's PCells one at a time
and wires them (``make layout``, run in CI before the sign-off). Each has a configuration of
its own (signoff/ladder.toml, signoff/collectors.toml) with DRC, LVS, extraction and one row
on the cell alone, and every top-level bench simulates both extracted netlists.

layout/ladder.py draws the ladder into build/gds/ladder.gds. The 25 units sit in a 7 by 7
array inside a ring of dummies, with the MSB legs crossed about the centre, the switch pairs
mirrored about the centre column and the two bus straps forced to equal length. The cell is
43.06 by 65.60 um, and its own row holds the one-hot bit weights within 0.25 LSB on ten
seeds at each corner.

layout/collectors.py draws the collectors into build/gds/collectors.gds, 138.14 by 148.08 um.
The output row holds a dummy, xmir1, xmir2, xin_out, xmir3, xmir4 and a dummy, and xin_dump
sits beside it between two dummies. The three auxamps are flattened, each with its input pair
in a well of its own under its capacitor, the two bus followers have wells of their own, and
every MOS row has its own tie
strip. Each port, the three sensing pins among them, is a labelled metal3 pin, and the three
amplifier tails are labelled for the stability bench. Its own row holds the gain of the
output collector, IOUT_INT over BUS_OUT, within 3.88 to 4.12 on three seeds at each corner.

tools/rules.py checks LU.b and the wide-metal spacing rules on both cells and finds no
violation. The planted fault tests/faults/wide_bus_strap.patch, ladder bus straps drawn
0.76 um wide, makes that row fail. The pictures below are device maps drawn by
layout/picture.py and layout/collectors_picture.py, not renders of every layer.

.. image:: img/ladder.png
.. image:: img/collectors.png

7. Verification
---------------

Each bench is a plain ngspice deck in benches/, except the stability bench, whose four decks
benches/stability.sh writes from benches/stability.spice and its two control files. The
reference is an nMOS mirror on its own supply with 5 MOhm and 2 pF, and full scale, wake, step
and start-up are judged against the current it really sinks. Every digital input reaches its
pin through 1 kOhm with 1 ns edges. IOUT is loaded by a diode-connected pMOS (w=40u l=0.5u)
with 1 pF that stands for the driver's input mirror, and ATEST is forced as a tester does.

==========  =======================================================================
Bench       What it runs
==========  =======================================================================
linearity   code stepped 0 to 63 in time, 400 ns a code, DNL and endpoint INL
fullscale   code 63 with the pin at 0.45 V, 0.55 V and VDD - 0.25 V
wake        one device enters standby and wakes three times, at codes 0, 16 and 63
step        code 0, 31 from 10 ns, then 32: settling and the VG error 40 ns after the edge
stepfs      code 0 to 63 and back
supply      VDD current at codes 0 and 63, from a transient
powerdown   deep power-down and standby side by side, supply and output currents, with
            IOUT and ATEST each on a diode-connected pMOS to VDD
noise       .noise at code 63, integrated from 1 kHz to 50 MHz
whole       top cell with the sequencer: codes 0, 31, 32, 63 and 0 at the pins, then TEST,
            the one-hot codes and the ramp's codes 0 to 3 read at ATEST
stability   loop gain of the four loops, probes placed between the leaf cells, in four
            ngspice runs that hand on their node voltages (benches/stability.sh)
startup     VDD ramp with PD low, reference before VDD and 1 us after it
rules       tools/rules.py on the drawn cells
model       the error and noise model's parameters and the 64-code staircase, same seed
sequencer   Icarus benches of rtl/sequencer.sv, self-checking and reset
tester      the tester procedure of section 3.4 on the top cell, whole ramp; make tester,
            outside CI
flow        the stock OpenROAD flow on the sequencer, slow and fast corners
==========  =======================================================================

The crossings of the specification's ranges (fast at 1.08 V, passives opposite to the
transistors, PD pulses) are recorded in doc/crossings.rst. The planted fault
tests/faults/driver_polarity.patch swaps the switch pair of bit 3 and must make the
whole-circuit row fail at tt. tests/faults/msb_unit_length.patch draws the upper unit of
leg 5 at 2.04 um and must move the model's worst DNL out of 0.2 LSB, and
tests/faults/sequencer_ramp.patch makes the ramp skip code 31, which the sequencer bench must
count.

The error and noise model (doc/model.rst) reads like these equations, with b_k the bits of
the code, I0 the current at code 0, w_k the one-hot weight of bit k, c_k its one-cold weight
(the current at code 63 less that at 63 - 2^k) and x_jk = l_j + l_k the pair terms that make
the sums c_k - w_k hold:

   I(code) = I0 + sum of b_k w_k + sum over j < k of b_j b_k x_jk

   t_wake = t_delay + tau ln(I_final / 1 LSB)

   noise = square root of the output current density integrated from 1 kHz to 50 MHz

It predicts the transfer from the one-hot and one-cold weights of the same seed. In the
sign-off run of section 4, on the extracted ladder and collectors at tt, its worst DNL agreed
with the 64-code staircase within 0.003 to 0.031 LSB on three seeds, and without mismatch it
predicted 0.036 LSB against 0.032 LSB from the staircase, a wake of 96.9 ns at code 63
against 103 ns from its own transient, and 0.040 LSB of output noise at code 0. With the
planted MSB fault applied, a hand run of the model bench at tt on the collectors before the
compensation of section 5 predicted -0.327 LSB against -0.320 LSB from the staircase. Its
yield over 300 seeds at every corner, from the model alone, is in doc/model_yield.rst.

.. image:: img/model.png

8. Open items
-------------

signoff/pending lists every row and part that is not met or not built yet, each with its
best figure. It holds the wake overshoot at ss_cold and the start-up overshoot, which come from
the power-down scheme of the output stack and from a bus that rails before its loop is up.
Their attempts are in doc/failures.rst, entries 17 and 26.

The operating point at code 0 converges by gmin stepping from the nodesets of
benches/start.spice, and every bench that changes the code does so in time from there, as a
tester does (doc/failures.rst, entry 21). The fullscale bench starts at code 63 from
benches/start63.spice. The stability bench runs in four stages (benches/stability.sh): the
operating point at code 0, then the loops at codes 0, 32 and 63, each stage started from
nodesets on every node at the voltages that the stage before it wrote after a step in time to
its code, so that its 24 operating points converge by Newton iteration (doc/failures.rst, entry
25, attempt 7). In the sign-off run of section 9 no operating point took ngspice's transient
fallback. The sign-off's [spice] init keeps it at 1 ns steps over 2 us for a point that would
still need it, and the sign-off notes each bench where it is taken.

9. Cost of CI
-------------

.ci/run on a clean clone of commit d09a8db, with an empty HOME and JOBS=2 on two cores
(``taskset -c 0,1``), passed in 33 minutes 9 seconds and took 64.9 minutes of user CPU time and
0.6 minutes of system time, inside the 80 CPU minutes that CI allows. Its sign-off table is the
same as that of section 4, row for row. The table gives the time of each bench's runs in that run,
from the times at which the sign-off wrote each run's deck and its log's last line. With a core
for each run, as there was, this is its CPU time within a few percent.

==========  =====  ==========  ==================================================
Bench       Runs   Minutes     What dominates
==========  =====  ==========  ==================================================
linearity   30     24.0        64 code edges, trtol 20
wake        12     9.3         three wakes of 2.5 us each
model       4      6.1         one-hot codes, wake and the 64-code staircase
whole       4      5.5         the sequencer's standard cells as transistors
step        12     3.6
stability   12     3.3         one operating point by gmin stepping a run
fullscale   30     2.7         one DC sweep of the pin
powerdown   4      2.3
faults      4      3.0         the whole bench and the model once more
startup     3      1.9
flow        1      1.1         the stock OpenROAD flow, two corners
other       48     1.9         ladder weights, collector gain, stepfs, noise, others
==========  =====  ==========  ==================================================

The unit tests, the layout scripts and the synthesis take under a minute. The same command on
a clean clone of commit 1122aa8, whose only change to what CI runs is the wake bench's search
(doc/failures.rst, entry 28), passed in 40 minutes 30 seconds and took 78.8 minutes of user and
0.7 minutes of system CPU time, with the same sign-off table. Every bench took about a fifth
longer than in the table (linearity 30.0, wake 10.9 and model 8.4 minutes), while the
simulations of other work ran on two of the machine's other six cores. The CPU time of .ci/run
thus moves by about a fifth with the load on the machine, and on a loaded machine it stays only
just inside its 80 minutes. The stability bench
took 30.6 minutes on commit 32336e9 and the linearity bench 35.7, when every operating point
of the stability bench was found by gmin stepping or the transient fallback and the linearity
bench ran at the default truncation-error tolerance. The attempts that brought the total
under 80 minutes are in doc/failures.rst, entry 25.

The table below compares the sign-off figures of commit cf162a8, the last before the cost was
cut, with those of the run above. The staged stability bench gave the margins of the old one
within 1e-4 degrees, and trtol moved the DNL and INL by less than 1e-5 LSB (doc/failures.rst,
entry 25). The differences come from the buffered Miller compensation of the collectors in
between (doc/failures.rst, entry 26), which raised the margins and added devices, so every
mismatch sample after them draws anew.

==========================  ==========  ==========  ==========
Figure                      cf162a8     d09a8db     Limit
==========================  ==========  ==========  ==========
DNL, worst of 30 samples    +0.157      +0.156      ±0.5 LSB
INL, worst of 30 samples    -0.238      -0.179      ±0.75 LSB
full scale, 30 samples      -2.77 to    -2.14 to    ±3 %
                            +2.92       +2.66
phase margin, nominal       62.8        67.0        60 deg
phase margin, samples       62.2        66.8        60 deg
==========================  ==========  ==========  ==========
