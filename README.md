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

The table below is the spec/table.md that the sign-off run `signoff run signoff/dibble_ladder.toml`
wrote under build/signoff/dibble_ladder, made on these sources on 2026-12-23 (datasheet,
section 4).
Every figure is from the schematic (no layout is drawn yet), over the corners tt, ss_cold and
ff_hot, with ten fixed-seed mismatch samples where a row asks for them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL over all 64 codes, extracted ladder, fixed-seed mismatch run | at least -0.5, at most 0.5 | -0.23095 | LSB | ff_hot sample 6 | -0.23095 | 0.17592 | met on the schematic |
| endpoint INL over all 64 codes, extracted ladder, fixed-seed mismatch run | at least -0.75, at most 0.75 | -0.26543 | LSB | ss_cold sample 5 | -0.26543 | 0.16147 | met on the schematic |
| from PD falling to IOUT at code 63 within 1 LSB of final | at most 200 | 152.88 | ns | ss_cold | 152.88 | 152.88 | met on the schematic |
| code 31 to 32, from the code edge to IOUT within 0.5 LSB of final | at most 50 | 29.205 | ns | ff_hot | 3.5147 | 29.205 | met on the schematic |
| IOUT at code 63 against 63/64 of the reference, untrimmed, at output 0.45 V and VDD - 0.25 V | at least -3, at most 3 | 2.7923 | % | ff_hot sample 1 | -2.3368 | 2.7923 | met on the schematic |
| analog supply current from VDD, IOUT excluded, at codes 0 and 63 | at most 500 | 327.19 | uA | tt | 326.35 | 327.19 | met on the schematic |
| supply current from VDD in power-down with the reference off, at codes 0 and 63 | at most 2 | 1.8962 | uA | ff_hot | 1.8589 | 1.8962 | met on the schematic |
| output current noise, 1 kHz to 50 MHz, rms, estimated from .noise | at most 0.1 | 0.06808 | LSB | ss_cold | 0.061138 | 0.06808 | met on the schematic (stretch) |
| whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA | at least -1.5, at most 1.5 | -0.85072 | LSB | tt | -0.85072 | 0.50945 | met on the schematic |
| whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA | at least -3, at most 3 | 1.1564 | LSB | ff_hot | -0.85238 | 1.1564 | met on the schematic |
| loop phase margin of each feedback amplifier, at codes 0, 32 and 63 and output 0.45 V and VDD - 0.25 V | at least 60 | 65.5 | deg | ff_hot | 65.5 | 160.42 | met on the schematic |
| gate-bias loop from power-on, reference before and after VDD, to IOUT at code 63 within 1 LSB of final | at most 1000 | 539.58 | ns | ss_cold | 258.23 | 539.58 | met on the schematic |
| worst DNL of the model against the transistors, typical corner, same seed | at most 0.1 |  | LSB |  |  |  | not measured |
| self-checking bench of the test-mode sequencer against its model | at most 0 |  | count |  |  |  | not measured |
| outputs that are unknown after reset, in Icarus | at most 0 |  | count |  |  |  | not measured |
| routing, DRC and antenna violations of the sequencer after the stock flow | at most 0 |  | count |  |  |  | not measured |
| worst setup and hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |

## Tools

The project needs the sign-off command `signoff`, which is installed on the design machine
together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. It judges every bench against
the locked limits in signoff/dibble_ladder.limits.toml. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and
the design is not signed off.

## Commands

All set-up is done by these commands, run from the project's root:

| Command | What it does |
|---|---|
| `make layout` | draws the ladder from layout/ladder.py into build/gds/ladder.gds |
| `make signoff` | draws the layout, signs off the ladder alone (signoff/ladder.toml) and runs `signoff run signoff/dibble_ladder.toml`, the whole sign-off |
| `make test` | runs the project's tests and the whole sign-off; this is the test command of CI |

While designing, `make sim BENCH=step CORNER=tt` runs one bench at one corner. The drawn
ladder has its own configuration, which `signoff run signoff/ladder.toml` runs with DRC, LVS,
extraction and its bit-weight row, and `python3 layout/picture.py` redraws its unit map in
doc/img/ladder.png.
