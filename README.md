# SAVIR

SAVIR is a constant-gm bias reference IP on SKY130 (sky130A, 1.62 to 1.98 V core supply, -40 to 125 C, with a pin-set trim ladder). A beta-multiplier with M1 and M2 in moderate inversion sets one current, I = V_R/R, with V_R proportional to U_T ln K (K = 8). A device matched to M1 then has gm = ln K/(m R), so the replica's gm holds while the current runs roughly proportional to absolute temperature. R is a composite of short `res_high_po` segments (R1, 174 segments of 1.41 by 0.51 um) and a `res_generic_po` section (R2). Both parts have positive TCs in the kit's models, so the weighting aims at the least gm drift rather than at TC_R = 0. The zero-TC contact heads carry about 56% of R1, R2 keeps about 1.1% of R, and the rest of the resistor's TC is balanced by the inversion level of M1, M2 and the replica (`scripts/drift_terms.py` and `make decide`, schematic). An output bank copies the core current into four cascoded 1.00 uA sinks and two cascoded 1.00 uA sources. One source feeds an NMOS diode replica of M1, on which gm is measured.

The circuits are hand-written ngspice subcircuits in `cells/`, one block a file, on `nfet_01v8`, `pfet_01v8`, `res_high_po` and `res_generic_po`. Every MOS has its junction areas. Every block is drawn (`layout/`), so sign-off simulates the extraction of each, and the schematics list every device finger by finger as drawn, with the SA and SB of each matched finger. `layout/top.py` assembles the five leaf cells into the macro savir_top and writes its LEF abstract. Sign-off simulates the leaves, so `cells/savir_top.spice` carries the routing between blocks as the capacitance between each pair of nets that `scripts/routing_loads.py` takes from the macro's extraction. The benches are plain ngspice decks in `benches/`.

## Block diagram

```
 PD ──► savir_pd ──PDI, PDB──► every block
                                          VCP, VCN
 savir_startup ◄──VBP, VCP── savir_core ──VBP, VGN──► savir_cascode_bias ──┐
   │  └──kick──► VGN          M1, M2 + self-cascodes,                      │
   │                          M3, M4 + PMOS cascodes,                      ▼
   │                          R = R1 + R2 ──VBP──────────────► savir_bank ──► ISNK0..3, ISRC0, ISRC1
   │                          (VGN2 joined to VGN in savir_top) (replica of M1) ──► VGM
   └──SN (timer reset)──────────────────────────────────────────► savir_bank
```

| Cell | Contents | Ports |
|---|---|---|
| savir_core | M1 and M2 (8 units of M1) in moderate inversion with self-cascodes on their gates, M3/M4 PMOS mirror with wide-swing PMOS cascodes, R1 + R2 and the trim ladder with its switches and bit buffers, power-down switches | VDD VSS PDI PDB VBP VCP VGN VGN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 |
| savir_startup | 2:1 PMOS copy of the core current cascoded from VCP, sense sink switched from PDB, PMOS injector into VGN; its sense node SN is low while it injects | VDD VSS PDI PDB VBP VCP VGN SN |
| savir_cascode_bias | VCP from a PMOS diode pulled by an M1 copy on VGN, VCN from a cascoded M4 copy into a long NMOS diode | VDD VSS PDI PDB VBP VGN VCP VCN |
| savir_bank | PMOS copy into a cascoded NMOS reference, four cascoded sinks, two cascoded sources, replica of M1, filters on its bias lines with a timed bypass, whose timer PD and SN empty | VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM SN |
| savir_pd | two inverters giving PDB and PDI | VDD VSS PD PDI PDB |
| savir_top | wiring only, joins VGN2 to VGN | VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 |

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |
| PD | input | power-down, active high, 1.8 V CMOS; outputs off and core at zero while high |
| ISNK0..3 | output | 1.00 uA sinks into the IP, compliant from 0.35 V to 1.2 V |
| ISRC0, ISRC1 | output | 1.00 uA sources out of the IP |
| VGM | analog | drain and gate of the replica of M1; strap ISRC1 to it |
| TRIM0..4 | input | 1.8 V CMOS, static; the trim code, two's complement with TRIM4 the sign bit; all low (00000) is the untrimmed design |

Load each sink with a weak-inversion PMOS mirror input (pfet_01v8, W/L of 30 or more, diode-connected to VDD) and each source with an NMOS diode. M2 shares the grounded substrate with M1 and the replica.

## Results

Every figure below comes from `make test`, which runs `signoff run signoff/savir.toml` with the kit's `libs.tech/combined` models, and is taken before trim, at code 00000, except in the three rows marked after trim. In that run all five leaf cells (savir_core, savir_startup, savir_cascode_bias, savir_bank and savir_pd) are simulated from the Magic extraction of their drawn layout, and `cells/savir_top.spice` joins them with estimated loads on the routing between blocks. The extraction holds the drawn devices and their capacitance only, with no wire resistance and no SA and SB. The matched layout gives every finger the same SA and SB as its partners, which the `stress` rows of `signoff/savir_drawn.toml` check on the GDS, and the schematics list them. An RC extraction of savir_core and savir_startup (`make rc`, outside CI, on the core before it was drawn again) read 3.4 to 4.1% less current at every corner, mostly because the joints of the resistor string add to R (0.963 uA at tt), and 0.07 to 0.10% less gm drift. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). Each figure is the worst over the corners and outputs that its row names.

| Row | Specification | Result | Bench, corner | Netlist | Status |
|---|---|---|---|---|---|
| iout | 0.95 to 1.05 uA | 0.99997 to 1.00002 uA | function, tt | extracted | met |
| function | copy error at most 2% | 0.022% | function, ss_cold | extracted | met |
| gm_drift | at most 8% | 1.49% | gm, ff_hot (1.43% at tt, 1.35% at ss_cold) | extracted | met |
| gm_drift_stretch | at most 3% | 1.49% | gm, ff_hot | extracted | met (stretch) |
| gm_drift_goal (project's own) | at most 1.5% | 1.49% | gm, ff_hot | extracted | met (stretch) |
| supply | at most 2% | 0.49% | supply, ss_cold at -40 C | extracted | met |
| mismatch | sigma/mean at most 2% | 0.792% | mismatch, tt, 200 samples | extracted | met |
| mismatch_stretch | at most 1% | 0.792% (95% interval 0.721 to 0.878%) | mismatch, tt, 200 samples | extracted | met (stretch) |
| startup_settle | at most 50 us | 38.2 us | startup, ss_cold | extracted | met |
| startup_alive | at least 0.5 uA | 0.718 uA | startup, ss_cold | extracted | met |
| startup_cycle_settle | at most 50 us | 36.5 us | startup_cycle, ss_cold after 1 ms at 0 V (33.0 us at tt, 28.8 us at ff_hot) | extracted | met |
| startup_cycle_alive | at least 0.5 uA | 0.718 uA | startup_cycle, ss_cold | extracted | met |
| powerdown_settle | at most 50 us | 25.5 us | powerdown, ss_cold | extracted | met |
| powerdown_alive | at least 0.5 uA | 0.718 uA | powerdown, ss_cold | extracted | met |
| sink | spread at most 2% | 0.045% | sink, ss_cold | extracted | met |
| iq | at most 8 uA | 5.18 uA | iq, tt | extracted | met |
| stability | loop gain at most -3 dB | -9.08 dB | stability, ss_cold | extracted | met |
| model | error at most 2% | 0.243% | model, ss_cold (0.221% at tt, 0.230% at ff_hot) | model against extracted | met |
| model_gm (project's own) | gm error at most 0.25% | 0.060% | model, ss_cold (0.043% at tt, 0.054% at ff_hot) | model against extracted | met |
| trim_iout (project's own, after trim) | each output within 2% of 1.00 uA at 27 C | -0.64 to +0.31% | trim, every corner (codes 00000, 11000, 01011) | extracted | met |
| trim_gm_drift (project's own, after trim) | at most 8% | 1.43% | trim, tt (1.39% at ss_cold, 1.43% at ff_hot) | extracted | met |
| trim_gm_drift_goal (project's own, after trim) | at most 1.5% | 1.43% | trim, tt | extracted | met (stretch) |

The sizing tool predicts sigma/mean 0.830% for ISNK0 at tt on the schematic (`make sizing`), beside the 0.792% of the 200 samples above. The 200 fixed seeds fall on the devices in the order of the extracted netlists, so a layout change that renumbers the devices draws another sample: the build before the bank's timer reset read 0.844%, the drawn macro 0.875% before the trim ladder, the core before it was drawn again 0.855%, and an earlier core 0.806% and then 0.888% for a move of its PMOS row alone. The gm drift rows moved from 2.7% to 1.3 to 1.5% when M1, M2 and the replica went to W/L 8 at L = 5.13 um, their self-cascodes to 16x, and R1's heads to 56% of R1. The design notes take the drift apart term by term. The first build's README reported the stretch mismatch row as met from 30 samples (0.79%). That run was too short to judge it, and 200 samples of the same circuit read 1.13%. The row is met now because the mirror and the M1/M2 array were resized with the sizing tool.

The powerdown bench also holds the powered-down state to two rows of the project's own: at the end of a 20 us PD hold every output carries at most 0.32 nA (limit 10 nA) and the supply 12.2 nA (limit 500 nA), both at ff_hot. The psrr bench holds the supply rejection of ISNK0 and ISRC0 into quiet loads to stretch rows of the project's own at every corner: at most -10 dB at 100 kHz (worst -14.9 dB, ISRC0 at ss_cold), -20 dB at 1 MHz (worst -21.7 dB, ISNK0 at ss_cold) and 0 dB at 10 MHz (worst -1.7 dB, ISRC0 at ss_cold). Above 1 MHz these figures rest on the routing couplings of 1 fF or more between top-level nets that `cells/savir_top.spice` carries, and the 10 MHz row was not measured on the macro's own extraction, which also holds smaller couplings of the output trunks to the bias lines. The stability bench's loop gain at tt, -9.19 dB, is checked against its known answer 1/(1 + ln 8) = -9.8 dB in `tests/test_benches.py`.

`signoff run signoff/savir_drawn.toml` checks the drawn cells. The five leaf cells and the macro savir_top pass DRC in KLayout and in Magic and match their schematic in Netgen, and the macro's LEF abstract passes its check.

| Row (project's own) | Limit | Result | Corner |
|---|---|---|---|
| core_area | at most 23,500 um^2 | 23,449 um^2 (130.1 by 180.3 um) | drawn savir_core, with the trim ladder |
| startup_area | at most 1,200 um^2 | 1,194 um^2 (29.2 by 40.9 um) | drawn savir_startup |
| cascode_bias_area | at most 2,500 um^2 | 2,346 um^2 (43.8 by 53.5 um) | drawn savir_cascode_bias |
| pd_area | at most 100 um^2 | 29.4 um^2 (3.7 by 7.9 um) | drawn savir_pd |
| bank_area | at most 22,500 um^2 | 22,369 um^2 (195.5 by 114.4 um) | drawn savir_bank |
| top_area | at most 80,500 um^2 | 80,237 um^2 (374.1 by 214.5 um) | drawn savir_top |
| startup_kick | at least 1 uA | 11.1 uA | kick, ss_cold, extracted start-up |
| startup_residual | at most 1 nA | 0.012 nA | kick, ff_hot, extracted start-up |
| matched_sasb | at most 0.005 um | 0 um | stress, SA and SB of every matched group read from the GDS |
| schematic_sasb | at most 0.005 um | 0 um | stress, each matched finger's SA and SB in the schematic against the GDS |
| gate_metal | at most 0.05 um^2 | 0.011 um^2 | stress, metal 1 to 4 over any named gate (via landings at the start-up copy's strips) |

## Running

You need the SKY130 kit under `$PDK_ROOT`, ngspice, OpenVAF, Magic, Netgen, KLayout, Python 3 and `signoff`, the project's sign-off tool, on PATH. Only a run whose last line is `SIGNOFF PASS` is signed off. Both `signoff/savir.toml` and `signoff/savir_drawn.toml` end `SIGNOFF PASS`, also with `--release`, and `signoff/pending` is empty.

```
make function
make test
```

`make function` draws the layout and runs the function bench at typical. It prints the figures, the bias node voltages, the saturation margin V_DS - V_DSsat of every mirror and cascode device of the blocks that are simulated from their schematic, and V_DS of the drawn core's devices. `make test` installs the Python packages (numpy, scipy, pytest, klayout, matplotlib, pillow), runs the tests of the measurement code, the sizing tool, the Verilog-A model and its parameter fit, and the plot script and the stability bench's known answer, prints `signoff/pending`, draws the layout, and runs `signoff run` on `signoff/savir_drawn.toml` and then on `signoff/savir.toml`, whole, which is what CI runs.

While you design, `signoff sim signoff/savir.toml BENCH --corner CORNER` prints what one bench prints in a few seconds, on the extracted core. Add `--schematic` to simulate the drawn cells from their schematic instead.

### Layout

`make layout` runs `layout/draw.py`, which draws the five leaf cells with klayout.db into `build/gds/` (no GDS is committed), then `layout/top.py`, which places them into the macro savir_top, routes them, labels the ten pins on met4 at its lower edge and writes its LEF abstract to `build/lef/savir_top.lef`. `make picture` writes `doc/plots/savir_core_layout.png` and `doc/plots/savir_top_layout.png`, the macro with its pins named.

Every matched finger sits on a diffusion of its own, or between dummies, so that it has the same SA and SB (its distances to the diffusion's ends) as its partners: M3 and M4 and the six copies of M4 in the bank and the cascode bias at 0.29 um on both sides, M1's unit and its copies in the bank (the replica) and the cascode bias, M2's units, the sinks and their reference. The layout writes each matched gate's schematic name on layer 250/0, and `layout/stress.py` reads the SA and SB of each from the GDS, compares every group in `layout/matching.toml` and the schematic's sa and sb, and measures metal over every named gate. The resistor stands in rows at one pitch under one marker and implant, with P+ poly dummies tied to VSS at both ends of each R1 row and generic-poly dummies beside R2. The design notes describe each cell.

### Mismatch sizing

```
make sizing
make montecarlo
```

`make sizing` predicts sigma(ISNK0)/ISNK0 at typical (tt, 1.8 V, 27 C) and proposes the least-area split for 1% with a 10% guard. Every transistor finger's delvto and every resistor body and head is stepped on its own in an ngspice operating point of the schematic netlists, and each sensitivity is weighted with that device's sigma from the kit's own mismatch expression, read from `libs.tech/combined`. The variances are summed in four groups (M1/M2, the PMOS mirror, the output mirrors and the resistor segments). A golden-section search then scales the gate area of each transistor group at a fixed W/L, and R1 is tried at every kit width with its total and head share held, no shorter than the 0.51 um that Magic accepts. M1/M2 keep the size that the gm drift sets (`--hold M1/M2`), so the search splits the rest. The operating point is checked against the function bench at typical, and a common threshold shift of every device of one type must cancel.

The report goes to `build/sizing/report.txt`, the sensitivities of every device to `build/sizing/sensitivities.csv`, and resized copies of the cells that the split touches to `build/sizing/proposal/cells/`. The cells themselves are never changed by the tool. `make montecarlo` runs the 200-sample mismatch bench at typical on two cores and prints sigma/mean with its 95% chi-square interval beside the prediction.

### Verilog-A model

```
make model
```

`make model` runs the model bench at typical. `model/bench.py` simulates the resistor string, the core against supply, the replica and the M1/M2 pair at forced equal currents, fits the parameters of `model/savir.va` from them, compiles the model with OpenVAF and runs it beside the whole circuit from -40 to 125 C. The run folder holds the parameter file `savir.params` and the sweep `model_sweep.csv` (temp_c, iout_model_ua, iout_circuit_ua, gm_model_us, gm_circuit_us). To run the model alone on a parameter file of your own, use `python3 model/bench.py --params FILE --out FOLDER --vdd 1.8`. The design notes give the equations, the parameters at each corner and where the model departs from the transistors. With the trim ladder the model has savir_top's pins, TRIM0 to TRIM4 included, and the bench also compares it with the circuit at the extreme codes 10000 and 01111 (`model_trim_sweep.csv` in the run folder, printed without a row). `python3 model/bench.py --params FILE --out FOLDER --vdd 1.8 --code 01011` runs the model alone at a code.

### Trim

`make trim` runs the trim search over 200 mismatch samples at tt (`trim/montecarlo.toml`, outside `signoff/`, two cores) and `trim/share.py` prints the share of the 1,200 outputs that lie within 2% of 1.00 uA after trim. For each sample the search keeps the code that brings the mean of the six outputs nearest 1.00 uA. The datasheet's Trim section gives the code table, the procedure and the trimmed figures.

### Outside CI

`make crossings` runs every block's benches at 14 crossings of process, temperature, supply and resistor corner that the sign-off corners leave out, judges each figure against its row, and writes `crossings/table.rst`. `make decide` reruns the R1 segment-length choice on the gm bench, with and without the contact-head TC of the kit's commented card. `python3 scripts/drift_terms.py` takes the replica gm drift apart into its resistor, loop, leakage, slope-factor and inversion terms at -40, 27 and 125 C, on the schematic at tt, ss_cold and ff_hot.

`make rc` runs the function and gm benches at tt, ss_cold and ff_hot on an RC extraction of savir_core and savir_startup (`rc/savir_rc.toml`, `parasitics = "rc"`) and on the sign-off extraction, and `scripts/rc_compare.py` prints the currents and the gm drift of both side by side. The design notes give the last run.

`python3 scripts/routing_loads.py`, after `signoff run signoff/savir_drawn.toml`, prints the capacitance of the macro's routing between each pair of nets, from the extraction of savir_top less its leaves' own, as the netlist lines that `cells/savir_top.spice` carries. Run it again and copy its lines when the macro's routing changes.

`make compare` runs every bench at tt, ss_cold and ff_hot (and the mismatch bench at tt with 200 samples) on the drawn blocks' extraction and again on the schematic, and `scripts/netlist_compare.py` prints each row's figures on both netlists side by side. It fails unless every row of `signoff/savir.toml` has its figures on both. It takes about 20 minutes on two cores. The design notes give the last run.

`make curves` runs the supply rejection bench (`benches/psrr.sp`, from `signoff/savir.toml`) and the output noise bench (`benches/noise.sp`, from `curves/savir_curves.toml`) at tt, ss_cold and ff_hot, on the extracted core, two runs at a time, and lists the CSV files it wrote under `build/curves/BENCH/CORNER/`. The rejection is 20 log10(|dI/I| / |dVDD/VDD|) of ISNK0 and ISRC0 in their reference loads from 10 Hz to 100 MHz, with the sink loads on their own quiet supply, so 0 dB means that an output moves by the same fraction as the supply. The noise is the current density of the same two outputs from `.noise`, with the spot value at 1 kHz and the rms over 10 Hz to 100 MHz.

### Datasheet plots

`make plots` runs the gm, supply, startup, powerdown, model, psrr and noise benches at tt, ss_cold and ff_hot and the 200-sample mismatch bench at tt into `build/plots/`, then `doc/plots.py` draws the datasheet figures from those run folders into `doc/plots/`. Each legend names the corner and the netlist that its run simulated. A missing or garbled input stops that plot with the name of the file, and no PNG is written for it.

| PNG | Runs |
|---|---|
| gm_temperature.png | gm and model, three corners |
| iout_supply.png | supply, three corners at -40 and 125 C (ISNK0 and ISRC0) |
| release.png | startup and powerdown, three corners (ISNK0) |
| mismatch_histogram.png | mismatch, 200 samples at tt, with `build/sizing/prediction.csv` from `make sizing` |
| iout_temperature.png | model bench, three corners |
| psrr.png, noise.png | psrr bench of `signoff/savir.toml` and noise bench of `curves/savir_curves.toml`, three corners |
| psrr_filter.png | psrr bench, three corners, beside the same bench on a copy of the tracked files in `build/unfiltered/` with `curves/bank_without_filter.patch` applied (the bank's filter rows shorted); shown in the design notes |

`python3 doc/plots.py --help` lists the input of each plot. The datasheet (`doc/datasheet.rst`) shows the plots with the electrical characteristics.

## Verification

| Bench | What it does | Figures |
|---|---|---|
| function | settled transient after a PD release, every output in its reference load, bias voltages and device headroom | iout_ua, copy_error_pct |
| gm | replica gm by small-signal injection at VGM, -40 to 125 C in 5 K steps and at 27 C | drift_pct, gm_us |
| supply | supply swept from 1.62 to 1.98 V, at -40 and 125 C | change_pct |
| mismatch | settled ISNK0, one Monte Carlo sample a run | iout_ua |
| startup | 10 us supply ramp through a source resistance, 200 us run | settle_us, iout_end_ua |
| startup_cycle | settled at the corner's supply with PD low, then three times the supply pulled to 0 V in 1 us, held there for 1 us, 100 us and 1 ms and ramped again in 10 us; each ramp read over the 250 us after it | settle_us, iout_end_ua (one of each a ramp) |
| powerdown | PD held 20 us and released with a 1 ns edge, then PD pulses of 1 ns, 10 ns, 100 ns and 1 us | hold_output_na, hold_supply_na, settle_us, iout_end_ua |
| sink | each sink swept from 0.5 to 1.2 V | spread_pct |
| iq | supply current less the two delivered source currents, sink loads on their own supply | iq_ua |
| psrr | supply ripple into quiet loads, 10 Hz to 100 MHz, then a test current into each output pin at 10 MHz | psrr_100khz_isnk0_db and the like at 100 kHz, 1, 10 and 100 MHz, cout_isnk0_ff and the like for each pin |
| stability | leaf cells wired with a Tian probe between VGN and VGN2, 1 Hz to 1 GHz | loop_gain_db |
| model | command bench: block simulations give the Verilog-A parameters, then model and whole circuit from -40 to 125 C | iout_error_pct, gm_error_pct |
| trim | command bench: the trim code that brings the mean of the six outputs nearest 1.00 uA at 27 C and the corner's process and supply, then the gm drift and the supply change at that code and at 00000, 11111, 10000 and 01111 | code, error_pct, gm_error_pct, drift_trimmed_pct |
| kick | the drawn start-up alone, with the core off and with the core at 0.7 uA | kick_ua, residual_na |
| headroom | operating point with every mirror and cascode margin by device name, schematic only (crossing runs) | iout_ua |
| sense | sense-sink current against the core current, and the sense node's fall after a PD release (crossing runs) | sink_ratio, discharge_us |
| sink_floor | all sinks swept from 0 V, to find where each leaves its 2% band (crossing runs) | floor_v |

Each deck writes its waveforms, and `benches/post.py` turns them into figures with the functions of `benches/measure.py`, which `tests/test_measure.py` tests on signals with known answers. The iq and stability benches print no figure unless every output carries at least half its current, because a dead core would meet both upper limits.

Planted faults in `tests/faults/` must each turn a passing item into a failing one:

| Fault | What the patch does | Caught by |
|---|---|---|
| pd_input_on_vss | PD buffer input wired to VSS, so PD has no effect | powerdown_off_outputs |
| sense_sink_on_vgn | sense-sink switch gated from VGN instead of PDB, in the schematic and the drawn start-up | powerdown_alive |
| pd_input_on_vdd | PD buffer input wired to VDD, so the core never runs | iq |
| pdi_from_pd | PDB and PDI labels of the drawn PD buffer swapped, so PDI follows PD and the VGN clamps hold the core at zero | stability |
| sink0_width_slip | ISNK0 bottom device at w = 14.86 instead of 13.86 um in the schematic and the drawn bank, which no block of the model sees | model |
| array_two_m1 | the layout script lists M1 twice in the centre row of the array | LVS of savir_core (`signoff/savir_drawn.toml`) |
| mirror_finger_at_end | the lower mirror row drawn as one diffusion, so an M3 finger sits at a diffusion end, which DRC and LVS pass | matched_sasb (`signoff/savir_drawn.toml`) |
| trim_bits_swapped | the gates of the TRIM0 and TRIM3 switches swapped, in the schematic and the drawn core, which LVS and code 00000 pass | trim_iout |
| timer_reset_missing | the bank's timer reset from SN (xtk) left out, in the schematic and the drawn bank, which every bench that starts from discharged nodes passes | startup_cycle_settle |

## Documents

- `doc/design_review.rst`: the cases found in the reviews of the plan and of the first build, their fixes and the runs that cover them.
- `doc/design_notes.rst`: the core decisions with their runs, the drawn cells and the macro, the drawn figures against the schematic, the mismatch sizing, the crossing runs, the Verilog-A model, and every design failure with its cause and fix.
- `doc/datasheet.rst`: the user guide and electrical characteristics of the IP, with its plots.
- `signoff/pending`: everything that is not met or not built yet, empty now.

The analysis code needs numpy, scipy and pytest, the plots matplotlib, and the layout scripts klayout, which `make deps` installs from `requirements.txt`.
