Corner crossings
================

The signed-off corners are tt, ss_cold and ff_hot. The specification's ranges also allow the
crossings below, where a block can stop working without any signed-off corner showing it.
Each was run once, outside CI, without mismatch (``--samples 0``), with the extracted ladder
and the extracted collectors and the schematic of every other block, on the circuits and
benches of commit 88d0736, with crossings/crossings.toml as committed with this record. The
collectors then carried their buffered Miller compensation (doc/failures.rst, entry 26).
Section 3 keeps the run on the drawn collectors before that compensation, and section 4 the
first run on the schematic collectors. The corners ss_bcs and ff_wcs are defined in
crossings/crossings.toml, which stays outside signoff/ so that CI does not run it.

1. Commands
-----------

The commands below made every figure in section 2.

.. code-block:: sh

   signoff sim crossings/crossings.toml BENCH --corner ff_hot --at vdd=1.08 --at dvdd=1.08 --samples 0
   signoff sim crossings/crossings.toml BENCH --corner ss_bcs --samples 0
   signoff sim crossings/crossings.toml BENCH --corner ff_wcs --samples 0
   signoff sim crossings/crossings.toml wakepulse --corner ff_hot --samples 0

The slow and cold crossing (ss, 1.08 V, 0 C) is the signed-off corner ss_cold itself.

2. Results
----------

The table below lists each bench at each crossing, with the extracted ladder and collectors.

============================  ====================  ==========  ==========  ==========
Figure                        Limit                 ff, 1.08 V  ss_bcs      ff_wcs
                                                    105 C
============================  ====================  ==========  ==========  ==========
step settle, 31 to 32         50 ns                 20.9        34.7        21.0
wake settle, worst code       200 ns                126.3       118.0       103.6
wake overshoot, worst code    3 LSB                 0.06        3.79        0.22
full scale, worst of 3 pins   ±3 %                  +0.96       -0.18       +1.04
power-down, reference off     2 uA                  1.08        0.04        1.22
IOUT in power-down            156 nA                0.89        0.05        1.82
============================  ====================  ==========  ==========  ==========

The wake bench was also run at ff_hot after a PD pulse from the awake state (wakepulse).
After a 5 ns pulse IOUT at code 63 is within 1 LSB of final in 69.5 ns with 0.20 LSB of
overshoot, and after a 1 us pulse in 112.8 ns with 0.04 LSB. Both hold the rows
wake_after_pulse and overshoot_after_pulse of crossings/crossings.toml. No operating point of
these runs took ngspice's transient fallback, the powerdown bench at ff_hot with DVDD at
1.08 V included.

Every binding row holds at every crossing. The wake overshoot misses its limit of 3 LSB at
ss_bcs (3.79 LSB), as it does at ss_cold (signoff/pending), so it stays listed there with
the signed-off figure. No crossing adds a failure that the signed-off corners do not already
show, so no row was added for a crossing.

3. Run on the drawn collectors before their compensation
---------------------------------------------------------

The same commands on commit 32336e9, the first to simulate the drawn collectors, gave these
figures.

============================  ====================  ==========  ==========  ==========
Figure                        Limit                 ff, 1.08 V  ss_bcs      ff_wcs
                                                    105 C
============================  ====================  ==========  ==========  ==========
step settle, 31 to 32         50 ns                 33.0        39.3        27.7
wake settle, worst code       200 ns                139.4       159.6       176.1
wake overshoot, worst code    3 LSB                 1.5         10.9        3.8
full scale, worst of 3 pins   ±3 %                  +0.78       -0.22       +1.06
power-down, reference off     2 uA                  1.10        0.04        1.24
IOUT in power-down            156 nA                0.89        0.05        1.82
============================  ====================  ==========  ==========  ==========

The wake bench was also run at ff_hot after a PD pulse from the awake state (wakepulse).
After a 5 ns pulse IOUT at code 63 is within 1 LSB of final in 92.0 ns with 1.85 LSB of
overshoot, and after a 1 us pulse in 124.6 ns with 0.69 LSB. Both hold the rows
wake_after_pulse and overshoot_after_pulse of crossings/crossings.toml.

4. Earlier run on the schematic collectors
------------------------------------------

The same commands on commit cd933cc, before the collectors were drawn, gave these figures.

============================  ====================  ==========  ==========  ==========
Figure                        Limit                 ff, 1.08 V  ss_bcs      ff_wcs
                                                    105 C
============================  ====================  ==========  ==========  ==========
step settle, 31 to 32         50 ns                 30.6        37.3        25.6
wake settle, code 63          200 ns                132.4       153.7       171.1
wake overshoot, worst code    3 LSB                 1.7         11.5        3.9
full scale, worst of 3 pins   ±3 %                  +0.77       -0.22       +1.05
power-down, reference off     2 uA                  1.09        not run     not run
IOUT in power-down            156 nA                0.96        not run     not run
============================  ====================  ==========  ==========  ==========

After a 5 ns PD pulse at ff_hot IOUT was within 1 LSB in 89.9 ns with 1.8 LSB of overshoot,
and after a 1 us pulse in 117.8 ns with 0.8 LSB.
