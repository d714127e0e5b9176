# dibble-ladder

dibble-ladder is a 6-bit current-output DAC for IHP SG13G2 that sets the VCSEL bias and
modulation reference of an optical-link transceiver. Its ladder is a pseudo-resistive R-2R
network built only of sg13_lv pMOS units (Vittoz, "Pseudo-Resistive Networks and Their
Applications to Analog Collective Computation", sections 2 and 4). Every conducting gate sits
on one net, VG, which a diode-connected replica of the ladder sets from a 100 uA reference,
so the split between legs is linear whatever VG is and full scale follows the reference.
IOUT sinks code/64 of the reference (1 LSB is 1.5625 uA) from the driver's input mirror, and
in test mode the same current is steered to ATEST. Each digital input enters the VDD domain
through a level shifter from DVDD.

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

The table below is the spec/table.md that the sign-off run `signoff run signoff/dibble_ladder.toml -j 8`
wrote under build/signoff/dibble_ladder, made on these sources on 2026-12-24 (datasheet,
section 4). Every top-level bench simulates the extracted ladder and the schematics of every
other block, so the sign-off reports each row "on the schematic". The rows that are missed or
not measured are listed, with their reasons and best figures, in signoff/pending. On the 29
linearity runs that completed, DNL lies within -0.15 to +0.16 LSB and INL within -0.22 to
+0.12 LSB on the extracted ladder. The drawn ladder alone (`signoff run signoff/ladder.toml`)
ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL over all 64 codes, extracted ladder, fixed-seed mismatch run | at least -0.5, at most 0.5 |  | LSB |  |  |  | not measured |
| endpoint INL over all 64 codes, extracted ladder, fixed-seed mismatch run | at least -0.75, at most 0.75 |  | LSB |  |  |  | not measured |
| from PD falling to IOUT at code 63 within 1 LSB of final | at most 200 | 197.64 | ns | ss_cold | 197.64 | 197.64 | met on the schematic |
| code 31 to 32, from the code edge to IOUT within 0.5 LSB of final | at most 50 | 36.095 | ns | ss_cold | 30.803 | 36.095 | met on the schematic |
| IOUT at code 63 against 63/64 of the reference, untrimmed, at output 0.45 V and VDD - 0.25 V | at least -3, at most 3 |  | % |  |  |  | not measured |
| analog supply current from VDD, IOUT excluded, at codes 0 and 63 | at most 500 | 486.96 | uA | tt | 486.58 | 486.96 | met on the schematic |
| supply current from VDD in power-down with the reference off, at codes 0 and 63 | at most 2 | 1.241 | uA | ff_hot | 1.1693 | 1.241 | met on the schematic |
| output current noise, 1 kHz to 50 MHz, rms, estimated from .noise | at most 0.1 | 0.091463 | LSB | tt | 0.082275 | 0.091463 | met on the schematic (stretch) |
| whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA | at least -1.5, at most 1.5 | 0.45905 | LSB | tt | -4.081e-06 | 0.45905 | met on the schematic |
| whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA | at least -3, at most 3 | 2.5706 | LSB | ss_cold | -1.578 | 2.5706 | met on the schematic |
| loop phase margin of each feedback amplifier, at codes 0, 32 and 63 and output 0.45 V and VDD - 0.25 V | at least 60 | 64.677 | deg | tt | 64.677 | 110.45 | met on the schematic |
| gate-bias loop from power-on, reference before and after VDD, to IOUT at code 63 within 1 LSB of final | at most 1000 | 507.14 | ns | ss_cold | 274.59 | 507.14 | met on the schematic |
| worst DNL of the model against the transistors, typical corner, same seed | at most 0.1 |  | LSB |  |  |  | not measured |
| self-checking bench of the test-mode sequencer against its model | at most 0 |  | count |  |  |  | not measured |
| outputs that are unknown after reset, in Icarus | at most 0 |  | count |  |  |  | not measured |
| routing, DRC and antenna violations of the sequencer after the stock flow | at most 0 |  | count |  |  |  | not measured |
| worst setup and hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| from PD falling to IOUT within 1 LSB of final, at codes 0, 16 and 63 | at most 200 | 197.64 | ns | ss_cold | 1.4382 | 197.64 | met on the schematic |
| IOUT above its final value after PD falls, at codes 0, 16 and 63 | at most 3 | 12.858 | LSB | ss_cold | 6.4e-08 | 12.858 | missed on the schematic |
| IOUT above its final value at power-on, reference before and after VDD | at most 3 | 21.58 | LSB | ff_hot | 0.042432 | 21.58 | missed on the schematic |
| code 0 to 63 and 63 to 0, from the code edge to IOUT within 0.5 LSB of final | at most 200 | 239.03 | ns | ff_hot | 36.705 | 239.03 | missed on the schematic |
| IOUT and ATEST in power-down, reference off and on, at codes 0 and 63 | at most 156 | 1.9731 | nA | ff_hot | 0.0035983 | 1.9731 | met on the schematic |
| code 31 to 32 settling on fixed mismatch seeds | at most 50 |  | ns |  |  |  | not measured |
| wake at codes 0, 16 and 63 on fixed mismatch seeds | at most 200 | 2000 | ns | tt sample 2 | 1.4204 | 2000 | missed on the schematic |
| phase margin of every loop on fixed mismatch seeds | at least 60 | 62.269 | deg | ss_cold sample 1 | 62.269 | 110.92 | met on the schematic |
| supply current in power-down with the reference off, DVDD at 1.08 V and VDD at 1.32 V | at most 2 | 1.5721 | uA | ff_hot dvdd=1.08 | 1.241 | 1.5721 | met on the schematic |
| whole circuit with DVDD at 1.08 V and VDD at 1.32 V | at least -3, at most 3 | 2.2831 | LSB | ff_hot dvdd=1.08 | -0.00034117 | 2.2831 | met on the schematic |
| LU.b and wide-metal spacing violations of the drawn cells, by the project's own script | at most 0 | 0 | count | tt | 0 | 0 | met |
| supply current in standby beyond the reference, PD high and the reference on | at most 40 | 99.363 | uA | tt | 99.363 | 99.363 | missed on the schematic (stretch) |

![Drawn ladder](doc/img/ladder.png)
![Drawn collectors](doc/img/collectors.png)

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
| `make layout` | draws the ladder and the collectors from layout/ladder.py and layout/collectors.py into build/gds/ |
| `make signoff` | draws the layout, signs off the collectors and the ladder alone (signoff/collectors.toml, signoff/ladder.toml) and runs `signoff run signoff/dibble_ladder.toml`, the whole sign-off |
| `make test` | runs the project's tests and the whole sign-off; this is the test command of CI |

While designing, `make sim BENCH=step CORNER=tt` runs one bench at one corner. Each drawn
cell has its own configuration, which `signoff run signoff/ladder.toml` and
`signoff run signoff/collectors.toml` run with DRC, LVS, extraction and the cell's own row.
`python3 layout/picture.py` and `python3 layout/collectors_picture.py` redraw the device maps
in doc/img.
