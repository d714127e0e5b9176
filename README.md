# dibble-ladder

dibble-ladder is a 6-bit current-output DAC for IHP SG13G2 that sets the VCSEL bias and
modulation reference of an optical-link transceiver. Its ladder is a pseudo-resistive R-2R
network built only of sg13_lv pMOS units (Vittoz, "Pseudo-Resistive Networks and Their
Applications to Analog Collective Computation", sections 2 and 4). Every conducting gate sits
on one net, VG, which a diode-connected replica of the ladder sets from a 100 uA reference,
so the split between legs is linear whatever VG is and full scale follows the reference.
IOUT sinks code/64 of the reference (1 LSB is 1.5625 uA) from the driver's input mirror, and
in test mode the same current is steered to ATEST.

```
             VDD ───────────┬─────────────────────────────┐
                            │                             │
  IREF ──► gatebias ──► VG ─┴──► ladder (R-2R, 6 switch pairs, termination)
  (replica, VG driver,           │ BUS_OUT          │ BUS_DUMP
   clamp, start-up, VBUS, VTAIL) ▼                  ▼
                            collectors (regulated, x4 output, pedestals)
  D0..D5, PD, TEST ──► inbuf ──► drivers (VDD / VG rails)
                                 │ IOUT_INT
                                 ▼
                              testmux ──► IOUT or ATEST
```

The datasheet is doc/datasheet.rst, the design review doc/design_review.rst and the record of
design failures doc/failures.rst.

## Results

The table below is spec/table.md of the sign-off run described in the datasheet, section 4.
Every figure is from the schematic (no layout is drawn yet), over the corners tt, ss_cold and
ff_hot, with ten fixed-seed mismatch samples where a row asks for them.

RESULTS_TABLE

## Tools

The project needs the sign-off command `signoff`, which is installed on the design machine
together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. It judges every bench against
the locked limits in signoff/dibble_ladder.limits.toml. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and
the design is not signed off.

## Commands

All set-up is done by these two commands, run from the project's root:

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run signoff/dibble_ladder.toml`, the whole sign-off |
| `make test` | runs the project's tests and the whole sign-off; this is the test command of CI |

While designing, `make sim BENCH=step CORNER=tt` runs one bench at one corner.
