# SAVIR

SAVIR is a constant-gm bias reference IP on SKY130 (sky130A, 1.62 to 1.98 V core supply, -40 to 125 C, no trim). A weak-inversion beta-multiplier sets one current, I = V_R/R, with V_R proportional to U_T ln K (K = 8). A device matched to M1 then has gm = ln K/(m R), so the replica's gm holds while the current runs roughly proportional to absolute temperature. R is a composite of short `res_high_po` segments (R1) and a `res_generic_po` section (R2). Both parts have positive TCs in the kit's models, so the weighting aims at the least gm drift rather than at TC_R = 0: the zero-TC contact heads of 2 um segments carry about 29% of R1, and R2 keeps about 3.5% of R. An output bank copies the core current into four cascoded 1.00 uA sinks and two cascoded 1.00 uA sources. One source feeds an NMOS diode replica of M1, on which gm is measured.

The circuits are hand-written ngspice subcircuits in `cells/`, one block a file, on `nfet_01v8`, `pfet_01v8`, `res_high_po` and `res_generic_po`. Every MOS has its junction areas, and each block has a group of estimated wire loads. The benches are plain ngspice decks in `benches/`.

## Block diagram

```
 PD ──► savir_pd ──PDI, PDB──► every block
                                          VCP, VCN
 savir_startup ◄──VBP, VCP── savir_core ──VBP, VGN──► savir_cascode_bias ──┐
      └──kick──► VGN          M1, M2 + self-cascodes,                      │
                              M3, M4 + PMOS cascodes,                      ▼
                              R = R1 + R2 ──VBP──────────────► savir_bank ──► ISNK0..3, ISRC0, ISRC1
                              (VGN2 joined to VGN in savir_top) (replica of M1) ──► VGM
```

| Cell | Contents | Ports |
|---|---|---|
| savir_core | M1 and M2 (8 units of M1) in weak inversion with self-cascodes on their gates, M3/M4 PMOS mirror with wide-swing PMOS cascodes, R1 + R2, power-down switches | VDD VSS PDI PDB VBP VCP VGN VGN2 |
| savir_startup | 2:1 PMOS copy of the core current cascoded from VCP, sense sink switched from PDB, PMOS injector into VGN | VDD VSS PDI PDB VBP VCP VGN |
| savir_cascode_bias | VCP from a PMOS diode pulled by an M1 copy on VGN, VCN from a cascoded M4 copy into a long NMOS diode | VDD VSS PDI PDB VBP VGN VCP VCN |
| savir_bank | PMOS copy into a cascoded NMOS reference, four cascoded sinks, two cascoded sources, replica of M1 | VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM |
| savir_pd | two inverters giving PDB and PDI | VDD VSS PD PDI PDB |
| savir_top | wiring only, joins VGN2 to VGN | VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM |

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |
| PD | input | power-down, active high, 1.8 V CMOS; outputs off and core at zero while high |
| ISNK0..3 | output | 1.00 uA sinks into the IP, compliant from 0.35 V to 1.2 V |
| ISRC0, ISRC1 | output | 1.00 uA sources out of the IP |
| VGM | analog | drain and gate of the replica of M1; strap ISRC1 to it |

Load each sink with a weak-inversion PMOS mirror input (pfet_01v8, W/L of 30 or more, diode-connected to VDD) and each source with an NMOS diode. M2 shares the grounded substrate with M1 and the replica.

## Results

All figures are on the schematic netlists (no layout is drawn yet), taken before trim, from `make test`, which runs `signoff run signoff/savir.toml` with the kit's `libs.tech/combined` models. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). Each figure is the worst over the corners and outputs that its row names.

| Row | Specification | Result | Bench, corner | Status |
|---|---|---|---|---|
| iout | 0.95 to 1.05 uA | 1.0009 to 1.0014 uA | function, tt | met on the schematic; extracted core not drawn yet |
| function | copy error at most 2% | 0.18% | function, ss_cold | met |
| gm_drift | at most 8% | 2.48% | gm, ff_hot (2.45% at ss_cold) | met on the schematic; extracted core not drawn yet |
| gm_drift_stretch | at most 3% | 2.48% | gm, ff_hot | met (stretch) |
| supply | at most 2% | 0.48% | supply, ss_cold at -40 C | met |
| mismatch | sigma/mean at most 2% | 0.79% | mismatch, tt, 30 fixed-seed samples | met |
| mismatch_stretch | at most 1% | 0.79% | mismatch, tt | met (stretch) |
| startup_settle | at most 50 us | 25.4 us | startup, ss_cold | met |
| startup_alive | at least 0.5 uA | 0.716 uA | startup, ss_cold | met |
| powerdown_settle | at most 50 us | 15.4 us | powerdown, ss_cold | met |
| powerdown_alive | at least 0.5 uA | 0.716 uA | powerdown, ss_cold | met |
| sink | spread at most 2% | 0.045% | sink, ss_cold | met |
| iq | at most 8 uA | 5.39 uA | iq, tt | met |
| stability | loop gain at most -3 dB | -9.20 dB | stability, ss_cold | met |
| model | error at most 2% | none | model | open: the Verilog-A model is not built |

The powerdown bench also holds the powered-down state to two rows of the project's own: at the end of a 20 us PD hold every output carries at most 0.33 nA (limit 10 nA) and the supply 22.4 nA (limit 500 nA), both at ff_hot. The stability bench's loop gain at tt, -9.30 dB, is checked against its known answer 1/(1 + ln 8) = -9.8 dB in `tests/test_benches.py`.

## Running

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Python 3 and `signoff`, the project's sign-off tool, on PATH. Only a run whose last line is `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN`, because the items in `signoff/pending` are not done.

```
make function
make test
```

`make function` runs the function bench at typical and prints its figures, the saturation margin V_DS - V_DSsat of every mirror and cascode device, and the bias node voltages. `make test` installs the Python packages (numpy, scipy, pytest), runs the tests of the measurement code, the sizing tool and the stability bench's known answer, prints `signoff/pending`, and runs `signoff run signoff/savir.toml`, whole, which is what CI runs.

### Mismatch sizing

```
make sizing
make montecarlo
```

`make sizing` predicts sigma(ISNK0)/ISNK0 at typical (tt, 1.8 V, 27 C) and proposes the least-area split for 1% with a 10% guard. Every transistor's delvto and every resistor body and head is stepped on its own in an ngspice operating point of the sign-off netlists, and each sensitivity is weighted with that device's sigma from the kit's own mismatch expression, read from `libs.tech/combined`. The variances are summed in four groups (M1/M2, the PMOS mirror, the output mirrors and the resistor segments). A golden-section search then scales the gate area of each transistor group at a fixed W/L, and R1 is tried at every kit width with its total and head share held. The operating point is checked against the function bench at typical, and a common threshold shift of every device of one type must cancel.

The report goes to `build/sizing/report.txt`, the sensitivities of every device to `build/sizing/sensitivities.csv`, and resized copies of the cells that the split touches to `build/sizing/proposal/cells/`. The cells themselves are never changed by the tool. `make montecarlo` runs the 200-sample mismatch bench at typical on two cores and prints sigma/mean with its 95% chi-square interval beside the prediction.

While you design, `signoff sim signoff/savir.toml BENCH --corner CORNER` prints what one bench prints in a few seconds. `make decide` reruns the recorded core decisions (M2's bulk and the R2 share) on the gm bench, outside CI.

## Verification

| Bench | What it does | Figures |
|---|---|---|
| function | settled transient after a PD release, every output in its reference load, operating-point table | iout_ua, copy_error_pct |
| gm | replica gm by small-signal injection at VGM, -40 to 125 C in 5 K steps and at 27 C | drift_pct, gm_us |
| supply | supply swept from 1.62 to 1.98 V, at -40 and 125 C | change_pct |
| mismatch | settled ISNK0, one Monte Carlo sample a run | iout_ua |
| startup | 10 us supply ramp through a source resistance, 200 us run | settle_us, iout_end_ua |
| powerdown | PD held 20 us and released with a 1 ns edge, then PD pulses of 1 ns, 10 ns, 100 ns and 1 us | hold_output_na, hold_supply_na, settle_us, iout_end_ua |
| sink | each sink swept from 0.5 to 1.2 V | spread_pct |
| iq | supply current less the two delivered source currents, sink loads on their own supply | iq_ua |
| stability | leaf cells wired with a Tian probe between VGN and VGN2, 1 Hz to 1 GHz | loop_gain_db |

Each deck writes its waveforms, and `benches/post.py` turns them into figures with the functions of `benches/measure.py`, which `tests/test_measure.py` tests on signals with known answers. Two planted faults in `tests/faults/` must each turn a passing row into a failing one: the sense-sink switch gated from VGN instead of PDB (`powerdown_alive`), and the PD buffer's input wired to VSS (`powerdown_off_outputs`).

## Documents

- `doc/design_review.rst`: the cases found in the review of the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: the core decisions with their runs, the crossing runs, and every design failure with its cause and fix.
- `signoff/pending`: everything that is not met or not built yet. The Verilog-A model, the drawn and extracted core and the datasheet are still to come.

The analysis code needs numpy, scipy and pytest, which `make deps` installs from `requirements.txt`.
