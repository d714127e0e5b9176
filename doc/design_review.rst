Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, charge on VG, the logic's
sequences and the CPU time of CI). The table below keeps every case that held, with its
severity, the fix and the bench or run that covers it. The status column is taken from the
schematic sign-off run named in the datasheet, section 4.

1. First review
---------------

The ten cases of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - On 31 to 32 the switches return their gate charge to VG. Against 10 pF and a 30 uA
       buffer, VG took about 70 ns to settle to 2 mV.
     - fatal
     - 35 pF of MOS decoupling on VG and a class-AB driver of 15 mS with 0.7 mA of peak
       sink. Every conducting gate stays on VG itself. The charge measured on the schematic
       is 0.39 pC.
     - step bench, VG error 40 ns after the edge
     - met
   * - R2
     - The replica loop had 22 to 31 degrees of phase margin.
     - fatal
     - 10 pF of cap_cmim at IREF makes it the dominant pole.
     - stability bench, replica loop at every corner
     - met
   * - R3
     - The output stack did not fit 0.45 V at ss_cold with VBUS at 0.38 V.
     - serious
     - VBUS of 0.18 to 0.21 V and an auxamp output that reaches VDD - 0.06 V.
     - fullscale bench at 0.45 V, 0.55 V and VDD - 0.25 V
     - met
   * - R4
     - Auxamp tails mirrored on VG fell into triode at ss_cold.
     - serious
     - Tails on VTAIL, a w=20u l=1u pMOS diode at about 0.08 V overdrive.
     - stability bench prints the saturation margin of all three tails (0.32 V at ss_cold)
     - met
   * - R5
     - The bus loops lost their gain at code 0 on BUS_OUT and code 63 on BUS_DUMP.
     - serious
     - A pedestal of 3.3 uA in each input device, four times that taken back out at the
       output device's drain.
     - stability bench at codes 0, 32 and 63
     - met
   * - R6
     - With the reference flowing through the clamp in power-down, IREF left its working
       level and the precharge drove VG the wrong way.
     - serious
     - In power-down the replica stays diode-connected on its own node and only VG is
       clamped. The precharge is the driver's own sink, which stops at the replica's level.
     - wake bench, IREF and VG waveforms
     - met
   * - R7
     - A fixed precharge overdrove VG at ff_hot and after a short PD pulse.
     - serious
     - The closed-loop precharge of R6.
     - wake bench prints the peak IOUT
     - VG met, IOUT peak open (see W2)
   * - R8
     - The gate-bias loop could rest at VG = VDD after power-on or a late reference.
     - serious
     - A start-up detector (a pMOS from VG gated by IREF) that restarts the closed-loop
       precharge.
     - startup bench, reference before and after VDD
     - met
   * - R9
     - TEST and STROBE raised on one edge put every bit weight one step off.
     - minor
     - A setup time from TEST to STROBE in the datasheet, constrained in the flow.
     - sequencer bench
     - not built yet
   * - R10
     - A 25 um2 unit at W/L of 12 was wider than the kit's models hold to.
     - minor
     - The unit is w=12u l=2u in two 6 um fingers, and the length term is carried in the
       DNL budget.
     - linearity bench, 10 seeds at every corner
     - met

2. Second review
----------------

The five cases of the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A DAC that never starts passes the start-up and wake rows, because the final value
       it settles to is near zero as well.
     - serious
     - Both benches require the final code-63 current to lie within 3 % of 98.44 uA and
       otherwise print ten times the limit. The start-up bench judges each reference order
       on its own.
     - startup and wake benches
     - fixed
   * - S2
     - Channel-length modulation of the saturated lower units gives a systematic DNL that
       the budget omits.
     - serious
     - Measured at +0.17 LSB at tt. The lower units are 40 nm longer, which leaves -0.09
       to +0.04 LSB over the corners.
     - linearity bench
     - fixed
   * - S3
     - The rows that must hold after extraction can pass on schematics.
     - serious
     - The ladder and the collectors each get a configuration of kind analog with DRC,
       LVS and extraction, and the top-level benches take the extracted netlists.
     - signoff/pending lists both layouts and the four extracted rows
     - not built yet
   * - S4
     - No row judges the current at ATEST.
     - serious
     - The whole bench loads ATEST with the driver's input mirror and adds its error at
       the six one-hot codes and code 63, and the current left at IOUT, to the whole-circuit
       figure.
     - whole bench
     - fixed
   * - S5
     - The replica loop turns the switch-charge kick into a slow undershoot of VG.
     - serious
     - The driver gives 15 mS, and the replica loop crosses over at 7.7 MHz. VG is within
       0.3 mV of final 40 ns after the edge at every corner.
     - step bench, VG error at 40 ns
     - already handled

3. Findings of the first runs
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - After PD falls at ss_cold, IOUT needs 465 ns to come within 1 LSB although VG has
       settled in about 50 ns. The collector amplifiers slew their nMOS gates up from VSS
       through the Miller capacitors, and IOUT then overshoots by about 20 %.
     - fatal
     - The bus loops run in power-down on a standby current from VTAIL while the
       reference is on, so every gate is near its working level at wake (doc/failures.rst,
       entry 5).
     - wake bench
     - fixed
   * - W2
     - With the fix of W1, IOUT at code 63 peaks at 149 uA at ss_cold and 222 uA at ff_hot
       for 10 to 15 ns after PD falls, more than twice full scale for a laser bias.
     - serious
     - Not fixed yet. The standby current must fade out as VG settles and the cascode must
       turn on softly.
     - wake bench prints the peak IOUT
     - open
   * - W3
     - The power-down current at ff_hot with the reference off rose to 1.90 uA of the
       2 uA allowed, through the bias branches that stay on for W1.
     - minor
     - Not fixed yet.
     - powerdown bench
     - met, 1.24 uA now (V2, V10)

4. Review of the first runs
---------------------------

The first whole circuit was run again and its netlists were read, which gave the cases
below. V1 to V8 and V14 were measured on the schematic and V9 to V13 worked by hand from the
netlists. Each has a covering row or run, and its status is taken from the sign-off run named
in the datasheet, section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - After PD falls at code 63, IOUT peaked at 222 uA at ff_hot and settled in 213 ns.
       Start-up overshot by 27 % at ss_cold.
     - serious
     - The standby currents that preset every bus gate to its code-63 level are gone. The
       pedestals hang on VTAIL, so the bus loops rest at their code-0 level in standby. The
       VG driver precharges with a boosted tail and joins the replica 10 ns after its
       detector trips. The cascode gate is preset to GATE_DUMP in power-down.
     - rows wake_corners, wake_overshoot, startup_overshoot, wake_seeds
     - listed, 12.3 LSB at wake and 23.8 LSB at start-up, wake 205.6 ns at ss_cold on
       the extracted collectors
   * - V2
     - IOUT sank 3.2 uA in power-down at ff_hot through the leaking 80 um cascode.
     - serious
     - The four output devices have source switches that open in power-down, their gates
       are parted from GATE_OUT and held at VSS, and TAP is lifted so the cascode turns off.
     - row dark (IOUT and ATEST, reference on and off)
     - met, 1.8 nA at ff_hot
   * - V3
     - The ideal bench reference pulled IREF to -0.62 V before VDD was up.
     - serious
     - The reference is an nMOS mirror on its own supply (w=40u l=8u), and full scale, wake,
       step and start-up are judged against the current that it really sinks.
     - every bench through benches/fixture.spice
     - fixed
   * - V4
     - The test-mode read of code 1 at ATEST came out 0.85 LSB low because the diode load
       slewed.
     - minor
     - ATEST is forced at 0.45 V through 100 Ohm with 100 pF, as a source-measure unit
       does, and each code is read 270 ns after its edge.
     - rows function_typical, function
     - met, 0.46 LSB at tt
   * - V5
     - The 31 to 32 step had a 40 ns tail at ff_hot.
     - minor
     - The Miller zero of the bus loops sat below crossover. The loops now run on 2 pF and
       16 kOhm with a tripled tail, which moves the zero above crossover.
     - rows step, step_seeds
     - met, 39.1 ns at ss_cold
   * - V6
     - The linearity bench fell back to transient operating points and took most of CI.
     - minor
     - One DC sweep of the code in twentieths, each point starting from the last, with the
       first point started near the working VG. A join latch that is not set prints a DNL
       of ten LSB. ngspice's transient fallback runs at 1 ns steps over 2 us, so the
       operating points that Newton iteration misses converge.
     - rows dnl, inl
     - met, DNL within -0.15 to +0.16 LSB and INL within -0.24 to +0.12 LSB on all 30
       runs on the extracted core
   * - V7
     - Standby cost 83 uA beyond the reference at tt.
     - minor
     - Not fixed. The tripled auxamp tails run in standby too.
     - stretch row idd_standby
     - missed, 99.4 uA (stretch)
   * - V8
     - The stability bench probed 0 V sources inside cells that will be drawn.
     - serious
     - Every loop senses on a pin of its own (REF_SENSE, OUT_SENSE, DUMP_SENSE, CAS_SENSE
       with TAP). The top cell joins them with plain nets, and the stability bench wires the
       leaf cells itself with its probes between them.
     - row stability
     - fixed
   * - V9
     - At codes 0 and 16, IOUT started from the standby level of about 88 uA at wake.
     - serious
     - As V1. The wake bench runs codes 0, 16 and 63 side by side.
     - rows wake_corners, wake_overshoot
     - listed with V1
   * - V10
     - With DVDD at 1.08 V and VDD at 1.32 V, power-down took 9.4 uA at ff_hot.
     - serious
     - Every digital input enters the VDD domain through a ratioed shifter on VDD, and a
       missing DVDD reads as power-down with the code and TEST low.
     - rows idd_pd_split, function_split
     - met, 1.58 uA and 2.29 LSB on the extracted collectors
   * - V11
     - The VG driver's idle current was a 1.6 uA residue that mismatch moves.
     - serious
     - The fixed sinks take about three quarters of the half-tail, two bias fingers hold
       the source at about 75 uA, and the detector trips at 0.65 uA. The lowest load-diode
       current over ten seeds at ss_cold rose from 0.11 uA to 1.29 uA.
     - rows step_seeds, wake_seeds, stability_seeds
     - stability met, 62.2 degrees on every seed; listed, two step seeds land over 3 %
       high and the wake misses at ss_cold on every seed
   * - V12
     - The stability bench read device names that extraction renumbers.
     - minor
     - The tail headroom is taken from node voltages against the 0.1 V overdrive the tails
       are sized for.
     - row stability
     - fixed
   * - V13
     - The wire loads of the routes between blocks sat inside cells that will be drawn.
     - minor
     - Every route estimate moved to the top cell, ip/dibble_ladder.spice.
     - step and wake benches with the extracted ladder
     - fixed
   * - V14
     - A full-scale step settled in 300 to 350 ns.
     - serious
     - The auxamp tails were tripled and the Miller capacitors cut to 2 pF, so the bus loops
       slew less. Not yet within 200 ns at every corner.
     - row step_fullscale
     - listed, 249.6 ns at ff_hot

5. Review of the drawn core
---------------------------

The landed work with the ladder and the collectors drawn was run again from a clean clone,
its layouts were drawn to pictures and read, and the wake at ss_cold and the full-scale step
at ff_hot were rerun with the collectors' inner nets saved. X1 to X3 and X6 are open for the
change of the output stack's power-down scheme; X4, X5, X7 and X8 are taken here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - X1
     - Standby collapses the output stack, so wake rebuilds it: at ss_cold, code 63, IOUT
       starts about 70 ns after PD falls, peaks 12.3 LSB over final and is within 1 LSB
       after 205.6 ns. Start-up overshoot (23.8 LSB at ff_hot) has the same cause.
     - serious
     - To come: standby keeps the output mirror, TAP and the cascode loop at their code-0
       working point and parks IOUT_INT away from the pins. A first cut on the schematic is
       in doc/failures.rst, entry 27; drawn with the compensation of X2 it met wake and
       wake_overshoot but lost full scale and the step's landing on the new mismatch draws,
       so it is not kept until X3 is fixed. With the compensation of X2 alone the wake is met
       (118.1 ns at ss_cold) and its overshoot is 3.4 LSB. A start-up hold of the output
       stack with a full-scale preset of the cascode gate met both overshoot rows on the
       schematic and is not drawn yet (doc/failures.rst, entry 29).
     - rows wake, wake_corners, wake_overshoot, wake_seeds, startup_overshoot, dark
     - open, listed in signoff/pending
   * - X2
     - The bus loops rail on a full-scale step: at ff_hot, 63 to 0, BUS_OUT falls to 44 mV
       and the cascode gate to 0 V; 251 ns.
     - serious
     - Buffered Miller compensation: each bus loop's capacitor returns to a follower of its
       bus, so no gate reaches a rail (doc/failures.rst, entry 26). The buses still dip to
       30 to 64 mV for 8 to 49 ns.
     - rows step_fullscale, step_seeds, wake
     - fixed: 68.9 ns at ff_hot on the extracted collectors, sign-off run of commit 4e67e13
   * - X3
     - Code 0 sinks 0.8 LSB (1.27 uA at ff_hot), which adds 1.3 % to full scale; two
       step_seeds samples land over 3 % high at code 32.
     - serious
     - To come: the pedestal's residue kept out of IOUT, then the larger output mirror. A
       first cut with a 0.85 uA pedestal and TAP held at BUS_OUT, drawn and extracted, met
       0.3 LSB on every seed but slowed the step to code 1 or broke the model's agreement on
       one seed, and was not kept (doc/failures.rst, entry 28).
     - rows fullscale, step_seeds, an own row on the code-0 current
     - open
   * - X4
     - CI cost 230 CPU minutes, 196 of them in the linearity bench, whose operating points
       failed Newton iteration at every point of its 1,260-point sweep.
     - serious
     - The failure was traced to a code change flipping the switch drives while the
       collectors' bus loops hold their buses (doc/failures.rst, entry 21). The linearity
       bench steps the code in time like a tester, with its landing and join-latch checks,
       and the wake and step benches start at code 0, whose operating point converges by
       gmin stepping. The benches then took the time steps that their waveforms need, the
       stability bench fewer AC points, and the whole ramp of the tester procedure became
       its own bench outside CI. The stability bench then ran in four stages that start
       each operating point from nodesets on every node, and the linearity bench and the
       model's staircase took a truncation-error tolerance of 20 (doc/failures.rst,
       entry 25).
     - user time of .ci/run, recorded in the datasheet, section 9
     - fixed: 65.5 CPU minutes against 80 (33 minutes on two cores) on a clean clone of
       commit d09a8db, and 79.5 on commit 1122aa8 with other simulations on the machine, no
       row's corners or samples reduced
   * - X5
     - The stability margins stand on a transient-fallback operating point.
     - minor
     - Each stage of the stability bench starts from nodesets on every node, the node
       voltages that the stage before it wrote after a step in time to its code, and its
       24 operating points converge by Newton iteration (doc/failures.rst, entry 25,
       attempt 7). The margins equal the fallback ones within 1e-4 degrees. The linearity
       bench and the model's staircase use the default solver, whose gmin stepping finds the
       point where KLU's did not, and the fullscale bench starts from code-63 nodesets
       (doc/failures.rst, entry 21, attempt 6).
     - sign-off notes of the CI run of commit d09a8db, and the stages' own logs
     - fixed: no operating point of that run took the fallback
   * - X6
     - The crossings of doc/crossings.rst were run on the schematic collectors.
     - minor
     - Run on the drawn collectors before their buffered Miller compensation and again
       on the compensated collectors of commit 88d0736 (doc/crossings.rst, sections 2 and
       3); no crossing added a failure. To run again once X1 and X3 change the collectors.
     - doc/crossings.rst
     - done for the present collectors, open until X1 and X3 land
   * - X7
     - .ci/run installed into the system Python, which a distribution's python3 refuses.
     - minor
     - .ci/run makes a virtual environment under build/venv and installs there.
     - .ci/run on a clean clone
     - fixed
   * - X8
     - Datasheet: 2 nA at IOUT and ATEST in power-down stated for any pin voltage;
       power-down supply figures silent on the reference's leakage.
     - minor
     - Both narrowed to the measured conditions.
     - datasheet, sections 3.2 and 4
     - fixed
