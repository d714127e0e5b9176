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
     - met, 5 % margin
