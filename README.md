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
  D0..D5, PD, TEST, STROBE
        │
        ▼
  sequencer (kit standard cells on DVDD)        ── top cell dibble_ladder
        │ code, PD, TEST
        ▼                                       ── analog cell dibble_core from here
  inbuf (level shifters) ──► drivers (VDD / VG rails)
                                  │ switch gates
  IREF ──► gatebias ──► VG ──────► ladder (R-2R, 6 switch pairs, termination)
  (replica, VG driver,              │ BUS_OUT          │ BUS_DUMP
   clamp, start-up, VBUS, VTAIL)    ▼                  ▼
                               collectors (regulated, x4 output, pedestals)
                                    │ IOUT_INT
                                    ▼
                                 testmux ──► IOUT or ATEST
```

With TEST high the test-mode sequencer (rtl/sequencer.sv) holds the DAC awake and presents
code 0, then the six one-hot codes and a ramp from 0 to 63, one on each tester strobe, and
the current goes to ATEST. The tester procedure is in the datasheet, section 3.4.

The datasheet is doc/datasheet.rst, the design review doc/design_review.rst and the record of
design failures doc/failures.rst.

## Results

The table below is the spec/table.md that the sign-off run `signoff run
signoff/dibble_ladder.toml -j 5` wrote under build/signoff/dibble_ladder, made on the circuits
and benches of commit 4e67e13. Every top-level bench simulates the extracted ladder and the
extracted collectors, and the schematics of the gate bias, drivers, input buffers, test mux
and, in the whole bench, the sequencer's standard cells, which the sign-off reports as "on the
schematic". The rows that it missed stand in signoff/pending with their reasons and best
figures, and the design is not signed off. The drawn cells alone (`signoff run
signoff/ladder.toml` and `signoff run signoff/collectors.toml`) end SIGNOFF PASS. The whole of
.ci/run took 65.5 CPU minutes and 33 minutes on two cores (commit d09a8db), and 79.5 CPU
minutes on commit 1122aa8 with other simulations on the machine, inside the 80 CPU minutes
that CI allows (datasheet, section 9). The sign-off run of commit d09a8db gave the
same table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL over all 64 codes, extracted ladder, fixed-seed mismatch run | at least -0.5, at most 0.5 | 0.15575 | LSB | ss_cold sample 7 | -0.15028 | 0.15575 | met on the schematic |
| endpoint INL over all 64 codes, extracted ladder, fixed-seed mismatch run | at least -0.75, at most 0.75 | -0.17917 | LSB | ff_hot sample 6 | -0.17917 | 0.1244 | met on the schematic |
| from PD falling to IOUT at code 63 within 1 LSB of final | at most 200 | 118.08 | ns | ss_cold | 118.08 | 118.08 | met on the schematic |
| code 31 to 32, from the code edge to IOUT within 0.5 LSB of final | at most 50 | 23.925 | ns | ss_cold | 16.236 | 23.925 | met on the schematic |
| IOUT at code 63 against 63/64 of the reference, untrimmed, at output 0.45 V and VDD - 0.25 V | at least -3, at most 3 | 2.6559 | % | ff_hot sample 7 | -2.1385 | 2.6559 | met on the schematic |
| analog supply current from VDD, IOUT excluded, at codes 0 and 63 | at most 500 | 469.9 | uA | tt | 469.58 | 469.9 | met on the schematic |
| supply current from VDD in power-down with the reference off, at codes 0 and 63 | at most 2 | 1.2219 | uA | ff_hot | 1.1502 | 1.2219 | met on the schematic |
| output current noise, 1 kHz to 50 MHz, rms, estimated from .noise | at most 0.1 | 0.080288 | LSB | tt | 0.073926 | 0.080288 | met on the schematic (stretch) |
| whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA | at least -1.5, at most 1.5 | 0.45755 | LSB | tt | -4.627e-06 | 0.45755 | met on the schematic |
| whole circuit with its logic, settled IOUT at each stepped code against code times 1.5625 uA | at least -3, at most 3 | 2.3457 | LSB | ff_hot | -1.6086 | 2.3457 | met on the schematic |
| loop phase margin of each feedback amplifier, at codes 0, 32 and 63 and output 0.45 V and VDD - 0.25 V | at least 60 | 67.023 | deg | ff_hot | 67.023 | 117.87 | met on the schematic |
| gate-bias loop from power-on, reference before and after VDD, to IOUT at code 63 within 1 LSB of final | at most 1000 | 444.86 | ns | ss_cold | 220.36 | 444.86 | met on the schematic |
| worst DNL of the model against the transistors, typical corner, same seed | at most 0.1 | 0.031301 | LSB | tt sample 2 | 0.0027211 | 0.031301 | met on the schematic |
| self-checking bench of the test-mode sequencer against its model | at most 0 | 0 | count | tt | 0 | 0 | met |
| outputs that are unknown after reset, in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the sequencer after the stock flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup and hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2165 | ns | tt | 0.2165 | 0.2165 | met |
| from PD falling to IOUT within 1 LSB of final, at codes 0, 16 and 63 | at most 200 | 118.08 | ns | ss_cold | 1.4981 | 118.08 | met on the schematic |
| IOUT above its final value after PD falls, at codes 0, 16 and 63 | at most 3 | 3.3883 | LSB | ss_cold | 6.4e-08 | 3.3883 | missed on the schematic |
| IOUT above its final value at power-on, reference before and after VDD | at most 3 | 48.765 | LSB | ff_hot | 1.719 | 48.765 | missed on the schematic |
| code 0 to 63 and 63 to 0, from the code edge to IOUT within 0.5 LSB of final | at most 200 | 68.946 | ns | ff_hot | 35.374 | 68.946 | met on the schematic |
| IOUT and ATEST in power-down, reference off and on, at codes 0 and 63 | at most 156 | 1.8183 | nA | ff_hot | 0.003599 | 1.8183 | met on the schematic |
| code 31 to 32 settling on fixed mismatch seeds | at most 50 | 23.901 | ns | ss_cold sample 1 | 15.909 | 23.901 | met on the schematic |
| wake at codes 0, 16 and 63 on fixed mismatch seeds | at most 200 | 118.09 | ns | ss_cold sample 3 | 1.3459 | 118.09 | met on the schematic |
| phase margin of every loop on fixed mismatch seeds | at least 60 | 66.82 | deg | ff_hot sample 1 | 66.82 | 118.37 | met on the schematic |
| supply current in power-down with the reference off, DVDD at 1.08 V and VDD at 1.32 V | at most 2 | 1.5525 | uA | ff_hot dvdd=1.08 | 1.2214 | 1.5525 | met on the schematic |
| whole circuit with DVDD at 1.08 V and VDD at 1.32 V | at least -3, at most 3 | 2.3457 | LSB | ff_hot dvdd=1.08 | -0.0010688 | 2.3457 | met on the schematic |
| LU.b and wide-metal spacing violations of the drawn cells, by the project's own script | at most 0 | 0 | count | tt | 0 | 0 | met |
| supply current in standby beyond the reference, PD high and the reference on | at most 40 | 94.124 | uA | tt | 94.124 | 94.124 | missed on the schematic (stretch) |
| worst DNL that the model predicts from the one-hot and one-cold weights, without mismatch | at least -0.2, at most 0.2 | 0.036297 | LSB | tt | 0.036297 | 0.036297 | met on the schematic |

The power-down supply figures leave out the current that the switched-off reference still
sinks from IREF, which VDD supplies through the replica: 0.61 uA for the bench's reference at
ff_hot, so VDD draws 2.16 uA in all at DVDD 1.08 V and code 63 (the powerdown bench's deck of
commit c3634f1 run by hand). The power-down figures of IOUT and ATEST hold with both pins on
diode loads to VDD; a pin held low leaks more (datasheet, section 3.2).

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
| `make netlist` | synthesises rtl/sequencer.sv (flow/synth.tcl) and writes it as a netlist of the kit's standard cells (flow/netlist.tcl) for the whole circuit |
| `make signoff` | draws the layout, writes the sequencer's netlist and runs `signoff run` on every configuration in signoff/: the collectors and the ladder alone, and the whole DAC |
| `make test` | runs the project's tests and the whole sign-off; this is the test command of CI |
| `make tester CORNER=tt` | the tester procedure on transistors at one corner, the whole ramp included, with the bit weights and DNL that tools/tester.py reads from it (build/tester/) |
| `make sequencer` | the sequencer's Icarus benches, self-checking and reset |
| `make flow` | the kit's stock OpenROAD flow on the sequencer |
| `make model-yield` | the model's DNL and INL yield over 300 seeds at every corner, into doc/model_yield.rst |

While designing, `make sim BENCH=step CORNER=tt` runs one bench at one corner. Each drawn
cell has its own configuration, which `signoff run signoff/ladder.toml` and
`signoff run signoff/collectors.toml` run with DRC, LVS, extraction and the cell's own row.
`python3 layout/picture.py` and `python3 layout/collectors_picture.py` redraw the device maps
in doc/img.
