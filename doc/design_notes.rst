SAVIR design notes
==================

These notes keep the choices that were settled by simulation and every design failure met on the way, with its cause and fix. Unless a note says otherwise, a figure comes from ``signoff sim signoff/savir.toml BENCH --corner CORNER`` on the schematic netlists in ``cells/``. Scratch runs are named as such; they are not committed.

Core decisions
--------------

The bulk connection of M2 was settled first, on the first build's 1 um wide R1. Both bulk connections gave the same gm drift within 0.05% at every corner, so M2 stays on the grounded substrate, which also keeps the one-in-eight common-centroid array free of well spacing.

gm drift, term by term
~~~~~~~~~~~~~~~~~~~~~~

The replica's gm is the product of its current and its gm/I_D. Along the loop that product splits into five factors, each of which can be simulated:

.. code-block:: text

   gm = (ln 8 / R) * V_R / (U_T ln(8 I_M4/I_R))           resistor, loop
        * (I_M4/I_R) ln(8 I_M4/I_R) / ln 8                  leakage
        * (1/n) * (gm/I_D) n U_T                            slope factor, replica inversion
        * I_rep/I_M4                                        copy

I_R is the current through R, I_M4 the current of M4, which also carries the junction leakage on VBP and n2, and I_rep the replica's current. The loop factor is 1 for M1 and M2 in deep weak inversion and rises with their inversion level. n is the replica's slope factor, taken from its gm/I_D at 1% of its current, and f = (gm/I_D) n U_T is the replica's own inversion factor. The inversion coefficient IC follows from f = 2/(1 + sqrt(1 + 4 IC)). Each term below is the change of its factor from 27 C, and the product of the terms gives the gm bench's figure to 0.001%. The copy term stays under 0.02% and is left out.

``python3 scripts/drift_terms.py`` makes the figures on the schematic. For each corner it runs the gm bench once, then scratch decks built from that run at -40, 27 and 125 C. One adds 0 V ammeters in series with R and with M4's cascode, one replaces R by a single resistor of its 27 C value with no TC, and one holds the replica alone on a current source. The scratch decks stay in ``build/`` and are never product netlists. The "before" rows are the previous core (M1 unit 2 x 18.69/2.34 um, self-cascode 8 x 16/1 um, R1 104 segments of 1.41 by 1.5 um, R2 5.1% of R, xncp a single 32/2 um device), run from a scratch worktree at commit 5755c28.

.. list-table:: drift terms (%), ``scripts/drift_terms.py``, schematic
   :header-rows: 1

   * - Core, corner
     - Temp (C)
     - Resistor
     - Loop
     - Leakage
     - Slope factor
     - Replica inversion
     - Total
     - R at zero TC
   * - before, tt
     - -40, 125
     - +2.07, -4.07
     - +2.34, -1.05
     - 0.00, +1.38
     - -0.29, -0.49
     - -2.81, +1.70
     - +1.22, -2.59
     - -0.83, +1.53
   * - before, ss_cold
     - -40, 125
     - +2.08, -4.09
     - +2.20, -0.99
     - 0.00, +1.57
     - -0.27, -0.67
     - -2.66, +1.78
     - +1.27, -2.49
     - -0.79, +1.67
   * - before, ff_hot
     - -40, 125
     - +2.05, -4.03
     - +2.49, -1.11
     - 0.00, +1.19
     - -0.31, -0.30
     - -2.99, +1.64
     - +1.14, -2.67
     - -0.88, +1.41
   * - after, tt
     - -40, 125
     - +1.32, -2.71
     - +3.40, -1.66
     - 0.00, +1.42
     - -0.46, -0.87
     - -4.00, +2.83
     - +0.11, -1.07
     - -1.19, +1.63
   * - after, ss_cold
     - -40, 125
     - +1.33, -2.73
     - +3.18, -1.55
     - 0.00, +1.60
     - -0.43, -1.03
     - -3.90, +2.91
     - +0.05, -0.88
     - -1.26, +1.85
   * - after, ff_hot
     - -40, 125
     - +1.31, -2.68
     - +3.62, -1.76
     - 0.00, +1.23
     - -0.50, -0.71
     - -4.11, +2.74
     - +0.15, -1.25
     - -1.13, +1.41

.. list-table:: replica inversion level, ``scripts/drift_terms.py``, schematic
   :header-rows: 1

   * - Core, corner
     - gm/I_D (1/V) at -40, 27, 125 C
     - 1/(n U_T) (1/V)
     - f
     - IC
     - Leakage at 125 C (nA)
   * - before, tt
     - 29.5, 23.6, 18.0
     - 34.1, 26.5, 19.9
     - 0.865, 0.891, 0.906
     - 0.180, 0.138, 0.115
     - 11.8
   * - before, ss_cold
     - 29.7, 23.7, 18.1
     - 34.1, 26.6, 19.9
     - 0.869, 0.893, 0.909
     - 0.173, 0.134, 0.110
     - 11.8
   * - before, ff_hot
     - 29.3, 23.5, 18.0
     - 34.0, 26.5, 19.9
     - 0.861, 0.888, 0.902
     - 0.187, 0.143, 0.120
     - 11.9
   * - after, tt
     - 28.3, 23.0, 17.7
     - 33.8, 26.4, 19.7
     - 0.835, 0.870, 0.895
     - 0.236, 0.171, 0.131
     - 12.3
   * - after, ss_cold
     - 28.5, 23.1, 17.7
     - 33.9, 26.5, 19.7
     - 0.840, 0.874, 0.899
     - 0.227, 0.165, 0.125
     - 12.3
   * - after, ff_hot
     - 28.0, 22.8, 17.5
     - 33.7, 26.3, 19.7
     - 0.830, 0.866, 0.889
     - 0.247, 0.179, 0.140
     - 12.3

The resistor's TC is the largest term by far. The loop and replica-inversion terms have opposite signs and nearly cancel (-0.5% at -40 C and +0.7% at 125 C before the change), the slope factor adds -0.3 to -0.9%, and the leakage lifts only the top of the range. The replica's IC falls with temperature, because the core current grows faster than the specific current, so its gm/I_D approaches 1/(n U_T) when hot and the replica term has a positive TC. Note that the IC here comes from the replica's simulated gm/I_D and n. On the adopted core the resistor term is two thirds of what it was, the replica term grows more than the loop term, and the leakage of the 16x self-cascodes, 12.3 nA at 125 C, lifts the hot end by 1.2 to 1.6%.

A deeper inversion level does not help in this kit. In scratch runs on the previous resistor, with R set again for 1.00 uA each time, unit W/L of 32 and 48 (more 18.69/2.34 um fingers, self-cascodes kept at 8x) read 2.832% and 2.752% at tt against 2.729% at W/L 16. Both the loop and the replica terms shrink, the curve bends further, and the leakage on the wider self-cascodes rises to +2.3% and +3.4% at 125 C. W/L 8 read 2.842%, with a flatter curve (+0.74% at -40 C, -2.84% at 125 C). With R1's heads at 57% of R1 (0.69 by 0.4 um segments), W/L 8 read 1.399% against 1.566% at W/L 16, so the core moves toward stronger inversion and the resistor carries the correction. At W/L 8, a longer unit also lowers the drift. On 0.69 by 0.53 um segments the gm bench read, at tt and ff_hot, 1.403% and 1.480% at 2 x 18.69/4.68 um, 1.361% and 1.447% at 2 x 20.5/5.13 um, and 1.319% and 1.415% at 2 x 22.43/5.61 um. Each step in L adds gate capacitance on VGN, and the start-up bench at ss_cold read 38.6, 38.8 and 39.0 us on the schematic for the three units, so the unit stops at 2 x 20.5/5.13 um.

The self-cascode was first kept at four 16/1 um fingers, 8x the unit's W/L. With R1 at 168 segments of 1.41 by 0.6 um, that core read 1.339%, 1.222% and 1.423% at tt, ss_cold and ff_hot, but M1's lower device left saturation at every crossing of ``make crossings`` (see Design failures), and the supply change at -40 C rose to 0.99%. A wider self-cascode raises that device's V_DS and holds M2's drain better, but costs drift: on the same resistor, 12x read 0.66% on the supply bench (ss_cold, -40 C) and 1.471% and 1.548% on the gm bench (tt, ff_hot), and 16x read 0.48% and 1.508% (tt). The 16x cascode was adopted with R1's segments at 0.51 um, the shortest that Magic accepts, whose heads take 56% of R1. That core read 1.413%, 1.332% and 1.473% on the schematic, 0.48% on the supply bench, and a positive margin of 11 to 15 mV on M1's lower device at the four hot crossings where it had been worst.

Adopted core
~~~~~~~~~~~~

.. list-table:: core sizes
   :header-rows: 1

   * - Devices
     - Before (um)
     - After (um)
   * - M1/M2 unit, replica, xncp unit
     - 2 x 18.69/2.34 (W/L 16)
     - 2 x 20.5/5.13 (W/L 8)
   * - Self-cascode of each unit and of xncp
     - 8 x 16/1 (W/L 128, 8x)
     - 8 x 16/1 (W/L 128, 16x)
   * - xncp (cascode bias)
     - 32/2, single device
     - copy of the M1 composite
   * - R1 (res_high_po)
     - 104 x 1.41/1.5, heads 35% of R1
     - 174 x 1.41/0.51, heads 56% of R1
   * - R2 (res_generic_po)
     - 8 x 1/8.15, 5.1% of R
     - 8 x 3.5/6.92, 1.1% of R
   * - R at 27 C
     - 68.3 kOhm
     - 69.6 kOhm

M1 now runs in moderate inversion, at gm/I_D about 0.87 of 1/(n U_T). The short R1 segments give the zero-TC heads 56% of R1 and R2 keeps 1.1% of R, which brings the composite TC from about 360 to 234 ppm/K (``make sizing``). The segment is 0.51 um long because Magic reads a res_high_po body 0.16 um shorter than drawn and flags one under 0.35 um (P+poly.1a), and R1 is 1.41 um wide because the sizing tool chose that kit width for the heads' mismatch (see Mismatch and the sizing tool). Each drawn row needs an even segment count (88 and 86), so R2 takes what is left of R for 1.00 uA at tt. R2 is wide, so that each segment is long enough for its ends to clear R1's heads in the drawn rows. xncp is now the M1 unit with its self-cascode, drawn from its own subcircuit copies in ``cells/savir_cascode_bias.spice``, so VCP's diode keeps the core current at any M1 size. On the extracted core, the gm bench reads 1.422%, 1.341% and 1.481% at tt, ss_cold and ff_hot (``signoff run signoff/savir.toml``), against 2.725%, 2.695% and 2.735% before.

``make decide`` reruns the segment-length choice in a scratch worktree with ``scripts/decide_core.py``, which rewrites R1 as a flat string of 1.41 um segments and R2 as eight 3.5 um wide segments at 1.1% of R, and keeps R at 69.6 kOhm. Its second run gives the R1 heads the TC of the kit's commented head card (tc1 = -4.3e-4/K, tc2 = +12e-6/K^2 about 30 C), which the models that sign-off loads leave out.

.. list-table:: gm.drift_pct (%) from ``make decide``, schematic
   :header-rows: 1

   * - Segment
     - Head share of R1
     - Segments
     - tt
     - ss_cold
     - ff_hot
     - tt, head TC
     - ss_cold, head TC
     - ff_hot, head TC
   * - 0.51 um
     - 0.559
     - 174
     - 1.424
     - 1.344
     - 1.484
     - 4.521
     - 4.559
     - 4.624
   * - 1 um
     - 0.435
     - 135
     - 2.035
     - 1.946
     - 2.119
     - 4.386
     - 4.182
     - 4.586
   * - 1.5 um
     - 0.355
     - 110
     - 2.439
     - 2.335
     - 2.526
     - 4.356
     - 4.151
     - 4.559

The last run of ``make decide`` was made on the adopted core (16x self-cascodes). Without a head TC, the shortest segment is the least drift at every corner, by 0.6% against 1 um segments. With the commented head TC, the heads' curvature dominates, and the shortest segment reads 0.07 to 0.4% more drift than 1.5 um segments. If the heads have that TC on silicon, the gm drift is about 4.5 to 4.6% at every corner instead of 1.3 to 1.5%, which still meets the 8% row but misses both the 3% stretch row and the 1.5% goal. The core before the resize read 4.6 to 4.8% under the same TC.

Replica gm above 105 C
~~~~~~~~~~~~~~~~~~~~~~

The first build's replica gm fell to about -2.5% near 105 C and rose again by about 1.1% to 125 C at every corner. An operating point at 27, 105 and 125 C at tt, in a scratch deck made from the schematic headroom run, printed the drain, source and junction currents of each M2 unit, cascode and mirror finger. With the first build's single-finger cascodes, M4 carried 1.8% more than the eight M2 units at 125 C. The difference is the reverse current of n+ junctions to the grounded substrate, on VBP (the cascodes' drains) and on the cascode node n2. That current flows through M4, and M3 copies it into M1, but it never passes through R. It doubles about every 10 K, so it lifts I and gm only near the top of the range. The injector and the PD switches carried less than 10 pA at 125 C.

The M2 cascodes are folded with their drains on the shared inner strips. On the adopted core, with its 16x self-cascodes, the leakage on VBP and n2 together is 12.3 nA at 125 C (11.8 nA on the core before the resize, ``scripts/drift_terms.py``), and it lifts gm by 1.2 to 1.6% there. The replica gm of the whole circuit turns at 110 C and rises 0.33% at tt, 0.44% at ss_cold and 0.22% at ff_hot to 125 C (the circuit sweep of the model bench, ``signoff run signoff/savir.toml``, extracted core). The remaining leakage is set by the junction area that the drawn devices need, so it is not treated as a defect. The model must carry it, or state how far it departs above 105 C.

Dead-core cases
~~~~~~~~~~~~~~~

The iq and stability rows are upper limits, which a core that never runs would meet (with the IP held powered down, the iq bench read about 0.05 nA). Both benches now write the six output currents, and ``benches/post.py`` prints no figure unless every output carries at least half of 1.00 uA. Two planted faults show it. ``pd_input_on_vdd`` ties the PD buffer's input to VDD, so the IP stays powered down, and the iq row fails. ``pdi_from_pd`` swaps the PDB and PDI labels of the drawn PD buffer, so the pin called PDI is driven from PD through one inverter, PDI is high and the VGN clamps hold the core at zero, and the stability row fails. It patches ``layout/pd.py``, because a patch of the buffer's schematic no longer reaches the benches once the buffer is simulated from its extraction.

Drawn cells
-----------

``make layout`` runs ``layout/draw.py``, which draws the five leaf cells with the klayout.db primitives of ``layout/devices.py`` into ``build/gds``, and then ``layout/top.py``, which assembles them into the macro savir_top. ``signoff run signoff/savir_drawn.toml`` runs DRC in KLayout and Magic, LVS in Netgen and the extraction on every cell, the LEF check on the macro, and the SA/SB and metal checks of ``layout/stress.py``.

.. list-table:: drawn cells, ``signoff run signoff/savir_drawn.toml``
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um^2)
     - Row
   * - savir_core
     - 130.1 by 171.7
     - 22,341
     - at most 22,500
   * - savir_startup
     - 29.2 by 40.9
     - 1,194
     - at most 1,200
   * - savir_bank
     - 195.5 by 114.4
     - 22,369
     - at most 22,500
   * - savir_cascode_bias
     - 43.8 by 53.5
     - 2,346
     - at most 2,500
   * - savir_pd
     - 3.7 by 7.9
     - 29.4
     - at most 100
   * - savir_top
     - 369.1 by 212.2
     - 78,325
     - at most 78,500

.. image:: plots/savir_top_layout.png
   :width: 100%

The sections on the matched core and start-up, on savir_bank and on the cascode bias, the PD buffer and the macro below describe each cell. The core was first drawn at 268 by 179 um with an ABBA mirror on one diffusion, and then at 225.9 by 194.2 um (43,880 um^2) for the resize for the gm drift, with the same floorplan.

Drawn against schematic
~~~~~~~~~~~~~~~~~~~~~~~

``make compare`` runs every bench at tt, ss_cold and ff_hot, and the mismatch bench at tt with 200 samples, once on the drawn blocks' extraction and once on their schematics, both with the macro's routing loads, and ``scripts/netlist_compare.py`` prints every row's figures side by side (``build/compare/``, about 20 minutes on two cores). The extraction holds the drawn devices and their capacitance, without SA, SB or wire resistance. The schematics list every finger with its SA and SB and hold no wiring capacitance inside a block. The table gives the largest difference of each row over the three corners, drawn less schematic.

.. list-table:: drawn against schematic, ``make compare``
   :header-rows: 1

   * - Row
     - Drawn
     - Schematic
     - Largest difference
   * - iout (every corner)
     - 0.99998 to 1.00003 uA at tt
     - 1.0001 to 1.0010 uA at tt
     - -0.12% (ss_cold)
   * - function, copy error
     - 0.022% (ss_cold)
     - 0.075% (ss_cold)
     - -0.058% (tt)
   * - gm_drift
     - 1.483% (ff_hot)
     - 1.483% (ff_hot)
     - -0.0012% (ss_cold)
   * - supply
     - 0.481% (ss_cold)
     - 0.479% (ss_cold)
     - +0.002%
   * - mismatch, 200 samples at tt
     - 0.875%
     - 0.771%
     - +0.104%
   * - startup_settle
     - 38.31 us (ss_cold)
     - 37.69 us (ss_cold)
     - +0.62 us
   * - powerdown_settle
     - 25.21 us (ss_cold)
     - 24.46 us (ss_cold)
     - +0.75 us
   * - sink spread
     - 0.045% (ss_cold)
     - 0.052% (ss_cold)
     - -0.007%
   * - iq
     - 7.619 uA (ff_hot)
     - 7.619 uA (ff_hot)
     - +0.001 uA
   * - stability
     - -9.079 dB (ss_cold)
     - -9.080 dB (ss_cold)
     - +0.0003 dB
   * - model, I_out error
     - 0.240% (ss_cold)
     - 0.266% (ff_hot)
     - -0.041% (tt)
   * - model_gm
     - 0.057% (ss_cold)
     - 0.057% (ss_cold)
     - +0.0003%
   * - powerdown_off_outputs, off supply
     - 0.321 nA, 11.88 nA (ff_hot)
     - 0.291 nA, 11.68 nA (ff_hot)
     - +0.031 nA, +0.20 nA
   * - psrr at 100 kHz, ISNK0 and ISRC0
     - -15.0 dB (ISRC0, ss_cold)
     - -18.3 dB (ISRC0, ss_cold)
     - +3.3 to +4.4 dB
   * - psrr at 1 MHz
     - -21.7 dB (ISNK0, ss_cold)
     - -23.4 dB (ISNK0, ss_cold)
     - +1.7 to +3.0 dB
   * - psrr at 10 MHz
     - -0.62 dB (ISRC0, ss_cold)
     - -1.82 dB (ISRC0, ss_cold)
     - +0.6 to +1.7 dB

The DC figures agree within about 0.1%: the currents and the copy error differ by the SA and SB that only the schematics carry and by the extraction's parasitics, and the two were not separated. The gm drift, the supply change and the loop gain agree to the printed digits. The 200 fixed seeds fall on the devices in the order of each netlist, so the two mismatch figures are two samples of the same circuit, each within the other's 95% interval of about -9% and +11%. The extraction's capacitance slows the settling by 0.4 to 0.75 us and costs 3 to 4 dB of rejection at 100 kHz and 1 to 3 dB at 1 MHz. In scratch copies of the extracted bank, zeroing its wiring capacitors one group at a time showed that the coupling of nr and of the filtered cp to lines that carry the ripple sets most of this, which is why cp carries its own MOS capacitor to VDD (see savir_bank). The off-state leakage at ff_hot is 2 to 10% higher on the drawn blocks, which was not traced further.

Before every block was drawn, with only the core and the start-up extracted and estimated wire loads elsewhere, the same comparison agreed within 0.02% on the currents, within 0.005% on the drift and within 0.002 dB on the loop gain.

RC extraction
~~~~~~~~~~~~~

The sign-off extraction holds capacitance only, with no wire resistance and no SA and SB. ``make rc`` extracts savir_core and savir_startup again with ``parasitics = "rc"`` from ``rc/savir_rc.toml``, which is kept outside ``signoff/`` so that CI never runs it. It runs the function and gm benches at tt, ss_cold and ff_hot on that extraction and on the sign-off one, two runs at a time, and ``scripts/rc_compare.py`` prints the table below from the run folders in ``build/rc/``. Neither extraction carries SA and SB, and the other blocks are simulated from their schematic in both. The whole target took 5 minutes 21 seconds on the last run.

.. list-table:: capacitance-only against RC extraction, ``make rc``, adopted core
   :header-rows: 1

   * - Corner
     - function.iout_ua, C
     - function.iout_ua, RC
     - Change
     - gm.drift_pct, C
     - gm.drift_pct, RC
   * - tt
     - 1.0000 to 1.0001
     - 0.9629 to 0.9632
     - -3.70%
     - 1.422
     - 1.332
   * - ss_cold
     - 0.7146 to 0.7181
     - 0.6904 to 0.6939
     - -3.37%
     - 1.341
     - 1.269
   * - ff_hot
     - 1.4856 to 1.4914
     - 1.4255 to 1.4308
     - -4.06%
     - 1.481
     - 1.381

On the core before the resize for the gm drift (R1 of 104 segments of 1.41 by 1.5 um), the same target read 0.9659 to 0.9660 uA against 1.0001 to 1.0002 uA at tt (-3.42%), -3.12% at ss_cold and -3.72% at ff_hot, and a gm drift of 2.607, 2.587 and 2.594% against 2.725, 2.695 and 2.735%.

Wire resistance is not negligible in the resistor string. On the core before the resize, a nodal solution of the RC netlist's string at tt, with the kit's segment resistances at nominal and the wires as extracted, gives 70.38 kOhm from the M2 sources to VSS, against 68.02 kOhm with the wires shorted (3.5% more). The 103 joints between R1 segments add 11.6 to 13.2 Ohm each in the local interconnect, contacts and metal1 that join the segments. The seven joints at the R2 segments add 143 Ohm each in the poly heads and contacts of R2, which the kit's res_generic_po model leaves out because it models the body alone. The ns and nr wiring adds about 0.14 kOhm. In a scratch copy of the RC netlist at tt, shorting the string's wire resistors gave 1.0015 uA and shorting the VSS resistors alone 0.9666 uA, against 0.9659 uA, so the string accounts for almost all of the change. The adopted string has 174 shorter R1 segments and so more joints for the same R, and its RC extraction reads 0.3 to 0.4% more loss. The nodal solution was not repeated on it. The iout row at tt still holds on the RC extraction (0.963 uA against at least 0.95 uA), with 1.3% of margin instead of 5%. The gm drift falls by 0.07 to 0.10% (0.11 to 0.14% before), because Magic's wire resistors carry no TC and dilute the positive TC of the segments. Real interconnect and contacts have TCs of their own, so that part of the change is a property of the extraction and not a measured one. The layout and the resistor sizes were not changed here (see "Wire resistance in the resistor string" under Design failures).

savir_bank
----------

``layout/bank.py`` draws the output bank as one leaf cell of 195.5 by 114.4 um (22,369 um^2), and ``signoff run signoff/savir_drawn.toml`` checks it with the core and the start-up. The benches simulate it from its capacitance-only extraction, which carries no SA, SB or wire resistance.

The filter resistors stand in two rows of 100 um segments at a 0.6 um pitch on the left. The VBP and VCP lines share one row over an n-well tied to VDD, with bp and cp on neighbouring segments in the middle so that the filtered ends face each other and not an unfiltered line. The VCN row sits over the substrate. Each row lies under one marker and implant, between P+ poly dummies whose two heads are tied to VSS. Every line leaves from the top of its row. A column of metal1 spines follows, then three bands of devices, each between a lower and an upper metal2 channel:

- The sink band holds the replica between two dummy fingers, spaced like the core's M1 unit, and the reference diode and the four sinks, each with its cascode beside it.
- The switch band holds the VCN and timer capacitors, the timer with its resets, the bypass gates and the power-down switches, NMOS in a substrate ring and PMOS in a well ring. Long narrow devices stand on end. The timer reset's nets share track rows with nets whose tracks end short of them (SN with PDB, rk with cn and nr), and the script stops if two tracks on one row come closer than the metal2 spacing. SN's track runs left to the free column between the spines and the ring, where its port label lies, so that the macro can take it straight up.
- The copy band holds the six copies of M4 in the order ps0, pr, ps1, ps1, pr, ps0, with the reference cascode next to the spines and the two source cascodes at the far end.

Every matched finger sits on a diffusion of its own, and no metal lies over any gate of the cell. The schematic lists these fingers with sa and sb in um, which the kit's subcircuits scale like w and l.

.. list-table:: matched fingers of savir_bank, read from the GDS
   :header-rows: 1

   * - Group
     - Fingers
     - W/L (um)
     - SA, SB (um)
   * - copies of M4 (xpra, xprb, xps0a to xps1b)
     - 6
     - 13.34/20
     - 0.29, 0.29
   * - reference diode and sinks (xnr, xns0 to xns3)
     - 5
     - 13.86/17.32
     - 0.29, 0.29
   * - their cascodes (xnrc, xnsc0 to xnsc3)
     - 5
     - 16/1
     - 0.29, 0.29
   * - replica (xrepa, xrepb), shared drain
     - 2
     - 20.5/5.13
     - 0.29, 5.71 and 5.71, 0.29
   * - source cascodes (xpsc0a to xpsc1b), shared drains
     - 4
     - 8/1
     - 0.29, 1.58 and 1.58, 0.29

The filtered lines are the sensitive nodes. nr sits on about 7 pF of sink gate, and every femtofarad that couples it to a node carrying supply ripple reaches the sinks. cp sees only 0.45 pF of cascode gate, so a few tens of femtofarads of wiring to VSS or to an unfiltered line are enough to spoil the sources' rejection. The tracks are therefore ordered so that nr and cn lie next to each other and to VSS, bp and cp next to VDD, and the rail-to-rail bypass controls byn and byb lie at the far side of their channels. cp also has its own 20 by 10 um PMOS capacitor to VDD. The extraction gives 2.6 fF between nr and VDD, and 12 fF between cp and VSS against about 2 pF of cp to VDD.

.. list-table:: savir_bank extracted, ``signoff sim signoff/savir.toml BENCH --corner CORNER`` (savir_pd and savir_cascode_bias on their schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - function.iout_ua
     - 0.99998 to 1.00003
     - 0.71781 to 0.71804
     - 1.48580 to 1.48598
   * - function.copy_error_pct, largest
     - 0.0032
     - 0.0216
     - 0.0085
   * - sinks against sources, mean of each (%)
     - -0.005
     - -0.032
     - +0.013
   * - startup.settle_us
     - 32.26
     - 38.01
     - 28.91
   * - powerdown.settle_us, largest
     - 19.53
     - 24.87
     - 16.09
   * - psrr ISNK0 at 100 kHz, 1 MHz, 10 MHz (dB)
     - -18.3, -25.1, -22.6
     - -16.7, -22.6, -21.3
     - -20.2, -28.2, -24.8
   * - psrr ISRC0 at 100 kHz, 1 MHz, 10 MHz (dB)
     - -17.3, -26.0, -4.6
     - -15.4, -23.1, -1.5
     - -19.5, -29.1, -8.3

At ss_cold the sink spread reads 0.045% and the output capacitance 33.1 fF on ISNK0 and 22.0 fF on ISRC0. The mismatch bench reads sigma/mean of 0.861% over 200 samples at tt (``signoff sim signoff/savir.toml mismatch --corner tt --samples 200``), and 0.834% on the same cell with the resistors at a 0.95 um pitch. The two differ by about the spread that 200 samples leave on a sigma, near 5%. ``make sizing`` counts xpra and xprb with the rest of the IP, outside its total, because its output-mirror pattern in ``sizing/predict.py`` takes xpr only. It then predicts 0.771% with 0.295% left out, and a scratch copy with the pattern widened to xpr[a-z]? predicts 0.825%.

Drawn cascode bias, PD buffer and macro
---------------------------------------

``make layout`` also draws savir_cascode_bias (``layout/cascode_bias.py``) and savir_pd (``layout/pd.py``), and then ``layout/top.py`` builds the macro savir_top from the leaves' GDS files and writes its LEF abstract to ``build/lef/savir_top.lef``. ``signoff run signoff/savir_drawn.toml`` checks DRC, LVS and extraction of all six cells and the LEF of the macro.

.. list-table:: drawn cells
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um^2)
     - Box with no shape
   * - savir_cascode_bias
     - 43.8 by 53.5
     - 2,346
     - 15.4%
   * - savir_pd
     - 3.7 by 7.9
     - 29.4
     - 14.2%

The empty share is the part of the box that no shape on any drawing layer covers, labels and pins left out.

Cascode bias
~~~~~~~~~~~~

The NMOS devices sit in a substrate ring tied to VSS, the PMOS devices in an n-well ring tied to VDD, and the spines of the seven nets that join the two run between the rings. xncp and xncpc are the core's M1 unit and self-cascode as the core draws them (two 20.5/5.13 um fingers on a shared drain under eight 16/1 um fingers), in the same orientation. xpcna and xpcnb are single 13.34/20 um fingers, each alone on its diffusion with 0.29 um strips, so both have SA = SB = 0.29 um. They match M4 only if M4's fingers are drawn the same way, so check this when the core's mirror changes. No metal2 track crosses a matched device, because every track stays in the channels between device rows.

The schematic lists every finger as drawn, with sa and sb in um. The kit's models set ``scale=1u``, so sa and sb scale like w and l. You can check it on one device: a 13.34/20 um pfet_01v8 at sa = 0.29, sb = 61.16 and at sa = 20.58, sb = 40.87 (the end and inner fingers of the first core's mirror) differs by 1.9 mV in V_T at tt, which is the review's figure. Magic's netlist carries no sa and sb, so the extracted runs do not see them.

PD buffer
~~~~~~~~~

The two inverters stand side by side, NMOS below PMOS with their gate bars facing, between a substrate tap for VSS and an n-well tap for VDD. The strips are 0.45 um wide so that the drain metal can pass the gate bars. One implant covers both stages on each side, because the gap between the stages is under the implant spacing rule.

Macro
~~~~~

``layout/top.py`` reads each leaf's box and port labels from its GDS, so a leaf can change size without an edit to the script. The core stands on the left. The bank stands on its right, and the start-up, the cascode bias and the PD buffer stand in a row above the bank against the top of the core. Each port leaves its leaf on one straight wire, met4 upward or downward and met3 sideways, which keeps clear of every device larger than 20 um^2 of diffusion and of every resistor, with gaps under 2.2 um inside their arrays closed. The PD buffer holds no matched device, so its wires may cross it. Every net then runs on a met3 trunk under the macro, and the upper row reaches trunks over it, which join those under it at the left edge. The ten pins are met4 stubs at the bottom edge. With the leaves of this build the macro measures 369.1 by 212.2 um (78,325 um^2). A port that reaches no device (the start-up's PDI) is left unwired, and the script stops with an error if a port has no clear way out. SN joins only the bank and the start-up above it, so it takes no trunk. It leaves the bank upward and the start-up downward, and a met3 jog joins the two in the middle of the gap under the upper row, where the script checks that no other wire lies.

The LEF abstract gives the size, each pin on met4 and obstructions over the whole macro on li1 to met3 and on met4 except around the pins. LVS of the macro reads ``cells/savir_top_drawn.spice``, which is ``cells/savir_top.spice`` without its estimated wire loads, because LVS refuses ideal elements. ``tests/test_top.py`` keeps the two netlists alike. The benches keep the estimated loads of the routing between blocks, since ``signoff/savir.toml`` lists leaf cells only.

Mismatch and the sizing tool
----------------------------

``make sizing`` predicts sigma(ISNK0)/ISNK0 at tt from the schematic netlists, one device at a time, and proposes the least-area split at 1% with a 10% guard (0.900%). ``make montecarlo`` runs the 200-sample mismatch bench at tt on the sign-off netlist, which holds the drawn core's extraction, and prints sigma/mean with its 95% chi-square interval beside the prediction.

.. list-table:: sigma(ISNK0)/ISNK0 at tt
   :header-rows: 1

   * - Netlist
     - M1/M2
     - PMOS mirror
     - Output mirrors
     - Resistors
     - Predicted
     - 200 samples (95% interval)
   * - Before the resize
     - 0.484%
     - 0.811%
     - 0.515%
     - 0.221%
     - 1.098%
     - 1.026% (0.934 to 1.137%)
   * - Adopted split
     - 0.401%
     - 0.481%
     - 0.597%
     - 0.218%
     - 0.892%
     - 0.888% (0.809 to 0.985%)

The "before" row is the netlist with every drawn finger listed, the M1/M2 unit fingers at 16/2 um and M3/M4 at 8/12 um, predicted by ``make sizing`` and sampled by ``signoff run signoff/savir.toml``. The PMOS mirror held more than half of the variance, because M4 is the diode whose gate every copy shares, so one M4 finger moves ISNK0 by 0.91%/mV. The split that the tool proposed scales M1/M2 by 1.36 in area and the mirror by 2.78, at fixed W/L, and takes back a quarter of the output mirrors' area. It was adopted with the mirror's L rounded from 20.01 to 20 um:

.. list-table:: adopted split
   :header-rows: 1

   * - Devices
     - Before (W/L, um)
     - After (W/L, um)
   * - M1/M2 unit fingers (18), replica fingers (2)
     - 16/2
     - 18.69/2.34
   * - M3/M4 fingers (4), source fingers (4), VCN copy fingers (2)
     - 8/12
     - 13.34/20
   * - Reference copy xpr
     - 28.26/20
     - 23.59/17.32
   * - Reference diode xnr and sinks xns0 to xns3
     - 16/20
     - 13.86/17.32
   * - R1
     - 104 at 1.41/1.5
     - unchanged (1.41 um is the cheapest kit width)

The sources and the VCN copy follow M4 so that every copy of VBP stays in M4's model bin, and the replica follows M1. R2 was shortened from 8.5 to 8.15 um a segment to hold 1.00 uA, and xpr was trimmed from the proposed 24.47 um to 23.59 um, which brings the sinks from 1.036 uA back to the sources' 1.000 uA at tt. The device area (gate W L and resistor bodies, from ``make sizing``) went from 2433 to 3325 um^2 in savir_core and from 2742 to 2892 um^2 in savir_bank, and the drawn core from 52,474 to 56,022 um^2 (47,984 um^2 once the PMOS row moved beside the array). A second ``make sizing`` on the adopted cells proposes scales of 0.96 to 1.0, so the split sits at the least area for the guard. Every row still holds after the resize (``signoff run signoff/savir.toml``), and the 200-sample figure meets the 1% stretch row. The 200 fixed seeds fall on the devices in the order of the extracted netlist, so redrawing the core draws another sample of the same circuit. The adopted sizes read 0.806% (0.734 to 0.894%) before the PMOS row moved beside the array and 0.888% after. The predicted 0.892% lies inside both intervals.

Resize for the gm drift
~~~~~~~~~~~~~~~~~~~~~~~

The gm drift sets the M1/M2 unit (see gm drift, term by term), which moved from 2 x 18.69/2.34 um to 2 x 20.5/5.13 um. ``make sizing`` on that core with R1 at 90 segments of 0.69 by 0.53 um predicted 0.945%, above the 0.900% design point. The 90 heads of a 0.69 um segment gave 0.482% alone, because a head's sigma goes as 1/sqrt(w). The tool's split took R1 to 1.41 um (head share and TC held) and shrank M1/M2 by 0.355 in area, which would have brought back the short unit and its drift. ``make sizing`` now holds M1/M2 at its size (``--hold M1/M2``) and keeps R1 at or above Magic's least length, and its split on the adopted cells is the following.

.. list-table:: sigma(ISNK0)/ISNK0 at tt after the resize
   :header-rows: 1

   * - Netlist
     - M1/M2
     - PMOS mirror
     - Output mirrors
     - Resistors
     - Predicted
     - 200 samples (95% interval)
   * - Before (sizes above)
     - 0.401%
     - 0.481%
     - 0.597%
     - 0.218%
     - 0.892%
     - 0.888% (0.809 to 0.985%)
   * - R1 at 0.69 by 0.53 um, 8x cascodes
     - 0.259%
     - 0.488%
     - 0.597%
     - 0.482%
     - 0.945%
     - not sampled
   * - R1 at 1.41 by 0.6 um, 8x cascodes
     - 0.259%
     - 0.488%
     - 0.597%
     - 0.246%
     - 0.850%
     - 0.888% (0.809 to 0.985%)
   * - Adopted (R1 at 1.41 by 0.51 um, 16x cascodes)
     - 0.265%
     - 0.485%
     - 0.597%
     - 0.249%
     - 0.850%
     - 0.855% (0.779 to 0.949%)

Each prediction is ``make sizing`` and each sample ``make montecarlo`` (200 samples on the sign-off netlist with the extracted core). The 8x core's sampled figure equals the previous one to the printed digits, because the mirrors' draws, which hold most of the variance, fall on the same devices. The adopted core's 0.855% lies 0.6% above its prediction of 0.850%, well inside its interval. On the adopted cells, the tool chooses R1 at 1.41 um (174 segments of 1.41 by 0.51 um, 125 um^2 of body), which is what is drawn. It also proposes scales of 0.866 for the PMOS mirror and 0.877 for the output mirrors, to spend the margin under 0.900% on area. Those were not adopted, since the sources and the output mirrors sit in savir_bank, which keeps its copies as they are in this change, so the prediction stays at 0.850%.

When savir_bank was drawn, its reference copy xpr became two fingers of M4 (13.34/20 um), drawn like M4's, so the sizing tool now counts it with the PMOS mirror. ``make sizing`` predicts 0.830% (mirror 0.566%, output mirrors 0.489%, M1/M2 0.262%, resistors 0.248%), and the 200 samples of ``signoff run signoff/savir.toml`` with every block extracted read 0.875% (0.797 to 0.971%), 5% above the prediction, which lies inside the samples' 95% interval.

The device area (gate W L and resistor bodies, ``make sizing``) went from 3325 to 4464 um^2 in savir_core and from 2892 to 3015 um^2 in savir_bank with the replica, and to 5504 um^2 with the bank's filters (2100 um^2 of resistor body and the cn and timer capacitors). The drawn core went from 47,984 um^2 (268 by 179 um) to 43,880 um^2 (225.9 by 194.2 um), ``signoff run signoff/savir_drawn.toml``.

Supply rejection and noise
--------------------------

VBP sits inside the core's loop at about 130 kOhm, with about 18 pF of PMOS gate to VDD and about 0.85 pF to VSS, so it stops following VDD above about 2 kHz and every PMOS copy turns supply ripple into output current. savir_bank therefore takes its own copies of VBP, VCP and VCN through high-poly filters:

.. list-table:: bank filters (typical resistors, 27 C)
   :header-rows: 1

   * - Line
     - Series resistor
     - Capacitance
     - Corner
     - Bypass
   * - bp, from VBP
     - 20 segments of 0.35 by 100 um, 2.0 MOhm
     - the five copies' own 7.7 pF of gate to VDD
     - about 10 kHz
     - yes
   * - cp, from VCP
     - 30 segments, 3.0 MOhm
     - the three cascode gates to VDD, about 0.45 pF
     - about 120 kHz
     - yes
   * - cn, from VCN
     - 10 segments, 1.0 MOhm
     - a 10 by 10 um NMOS and the five NMOS cascode gates to VSS, about 1.5 pF
     - about 100 kHz
     - no

A transmission gate of minimum devices shorts the bp and cp resistors while PD is high and until a timer in the bank runs out. The timer charges a 16 by 16 um NMOS capacitor from a small copy of the sinks' reference current (taken from nr, so that no further gate loads VBP) and opens the bypass after the outputs have settled: 73.2 us after a PD release at ss_cold, 66.7 us at tt and 53.4 us at ff_hot (a scratch copy of the powerdown bench's run deck with a single release that saves the timer node, extracted blocks). The timer's inverter turns the NMOS switch off first and slowly, and a long-channel inverter then turns the PMOS switch off. In the same runs ISNK0 moves by up to 0.09% for less than 2 us at the opening, and both outputs lie within 0.04% of the value before it from 2 us on. PDI empties the timer through a 4 um switch, which resets it fully within a 10 ns PD pulse. The start-up's sense node SN, which falls only while the start-up injects, empties it through an inverter at every start from zero, and an NMOS diode from the timer node to VDD drains it while VDD is off (see Timer left charged by a power-off). Weak pull-ups on bp and cp, and a pull-down on cn, hold the filtered lines off while PD is high. The source cascodes are folded on a shared drain, which halves the drain junction to the n-well that carries VDD ripple straight into ISRC0 and ISRC1.

The filter resistor rows must be drawn over an n-well tied to VDD, and the bp and cp tracks over the PMOS n-well, which the schematic models by tying the resistors' substrate terminal and those wire loads to VDD. With the substrate terminal on VSS, the rows' own poly capacitance (about 70 fF on bp) set a floor near -40 dB on bp above 30 kHz, and ISRC0 read only -9.2 dB at 100 kHz at ss_cold.

The psrr bench (``benches/psrr.sp``) puts the sink loads on their own quiet supply, as the iq bench does, so that a rippling load no longer drives the sink pins. The rejection is 20 log10(abs(dI/I) / abs(dVDD/VDD)) of ISNK0 and ISRC0 in their reference loads from 10 Hz to 100 MHz, so 0 dB means that an output moves by the same fraction as the supply. The deck then drives each output pin alone with a test current at 10 MHz, with the supply quiet, and takes the pin's own admittance as the test current less the current that its load's ammeter reads. The bench's post step prints the capacitance of each pin from that admittance. ``signoff/savir.toml`` holds stretch rows of the project's own on the rejection of both outputs at every corner (at most -10 dB at 100 kHz, -20 dB at 1 MHz and 0 dB at 10 MHz). The 100 MHz figure is printed without a row, because above about 10 MHz the output's own drain junction to its well sets a floor that no bias filter removes.

The table gives the rejection before the filter and after it, both on the adopted core and bank, extracted core. Since savir_bank is drawn, a netlist without its filters can only be its schematic, so both columns simulate the bank from its schematic, with every other block extracted and the macro's routing loads. Before is a copy of the tracked files with ``curves/bank_without_filter.patch`` applied, which turns each filter resistor row into a short, so the bank's copies sit on VBP, VCP and VCN directly. After is a copy with ``curves/bank_schematic.patch`` alone, which only sets the bank to its schematic. ``make plots`` runs the psrr bench on both copies in ``build/`` (``build/plots/psrr_unfiltered`` and ``build/plots/psrr_filtered``). The drawn bank's own figures are in the datasheet and in the README.

.. list-table:: supply rejection in dB, before and after the filter
   :header-rows: 1

   * - Corner
     - Output
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
   * - tt
     - ISNK0
     - -2.0 / -20.8
     - -8.9 / -26.1
     - -5.6 / -23.2
     - +3.9 / -15.5
   * - tt
     - ISRC0
     - -1.8 / -19.0
     - 0.0 / -29.2
     - +11.6 / -4.6
     - +27.0 / +15.1
   * - ss_cold
     - ISNK0
     - +0.1 / -19.8
     - -8.0 / -23.0
     - -2.0 / -21.3
     - +5.9 / -15.4
   * - ss_cold
     - ISRC0
     - +0.4 / -17.2
     - +2.3 / -26.0
     - +14.0 / -2.0
     - +28.3 / +17.5
   * - ff_hot
     - ISNK0
     - -4.5 / -22.3
     - -10.4 / -30.3
     - -10.0 / -26.0
     - +1.4 / -16.2
   * - ff_hot
     - ISRC0
     - -4.4 / -21.2
     - -2.6 / -33.5
     - +8.5 / -7.9
     - +25.0 / +12.0

.. image:: plots/psrr_filter.png
   :width: 100%

The same runs as curves (``make plots``, psrr_filter.png): the bank's schematic with its filter rows shorted (dotted) and with the filters (solid).

The filter gains 18 to 20 dB at 100 kHz and 15 to 31 dB at 1 MHz, and 12 to 21 dB at 100 MHz, where the drawn routing loads the outputs. The earlier comparison, on the core before the resize with the bank's schematic and first wire loads, read ISNK0 3.5 and 8.2 dB worse with the filter at 100 MHz at tt and ss_cold, which these runs no longer show.

The pin capacitances are those of the IP alone, without the reference loads. They include the estimated wire loads of the bank and of the routing in savir_top (20 fF on each output). Both netlists carry the wire loads, the folded source cascodes and the replica-sized ISRC0 load, so the filter moves the pin capacitance by less than 0.5 fF.

.. list-table:: output pin capacitance in fF at 10 MHz, before and after the filter
   :header-rows: 1

   * - Corner
     - ISNK0 to ISNK3, each
     - ISRC0 and ISRC1, each
   * - tt
     - 32.1 / 32.1
     - 24.7 / 25.0
   * - ss_cold
     - 34.2 / 34.2
     - 25.2 / 25.5
   * - ff_hot
     - 30.4 / 30.4
     - 24.3 / 24.5

The old psrr bench tied the sink loads to the rippling VDD, so its ISNK0 figure measured the load (+21.5 dB at 100 MHz at tt in the earlier ``make curves`` runs, against -3.6 dB into a quiet load). The datasheet's earlier rejection rows came from that bench.

Routing loads
~~~~~~~~~~~~~

Every block is drawn now, so the tracks inside a block come from its extraction, and each block's schematic has dropped the estimated wire loads that it carried before. Sign-off lists the leaf cells only, so the routing between blocks is a group of capacitors in ``cells/savir_top.spice`` (and in the stability bench, which wires the leaves itself). They were first estimated at 0.1 fF/um of metal over the substrate, 10 to 35 fF a net. The drawn macro's own extraction (``signoff run signoff/savir_drawn.toml``) holds much more, and most of it between neighbouring trunks rather than to VSS. ``scripts/routing_loads.py`` takes the capacitance between every pair of the macro's nets in that extraction, less what the leaves hold themselves, and prints it as netlist lines, which ``cells/savir_top.spice`` now carries for every pair of 1 fF or more.

.. list-table:: routing capacitance of each net, ``python3 scripts/routing_loads.py``
   :header-rows: 1

   * - Net
     - First estimate (fF)
     - Drawn macro (fF)
     - Largest part
   * - VBP
     - 35
     - 126
     - 47 fF to PDI, 45 fF to VCN
   * - VCP
     - 35
     - 126
     - 42 fF to VCN, 41 fF to VGN
   * - VGN
     - 15
     - 84
     - 41 fF to VCP, 28 fF to VSS
   * - VCN
     - 10
     - 111
     - 45 fF to VBP, 42 fF to VCP
   * - PDI, PDB
     - none
     - 155, 142
     - 69 fF between them
   * - ISNK0 to ISNK3, ISRC0, ISRC1
     - 15 each
     - 67 to 81 each
     - 31 to 37 fF to the neighbouring output's trunk
   * - VGM
     - none
     - 28
     - 17 fF to ISRC1
   * - SN
     - none
     - 11
     - 7.5 fF to VSS

With these loads, at ss_cold on the extracted blocks, the startup bench read 38.31 us against 38.04 us, the powerdown bench 25.21 against 24.88 us, ISNK0's rejection at 1 MHz -21.7 against -22.6 dB and ISRC0's at 10 MHz -0.62 against -1.51 dB (``signoff sim signoff/savir.toml BENCH --corner ss_cold``). The 47 fF from PDI to VBP is a switching line beside a bias node, as the review of the first drawn core found inside it. PDI moves only at a PD edge, while the core is held or being released, so it does not disturb the settled outputs.

ISRC0's reference load is now a copy of the replica, two fingers on a shared drain with their junction areas, in ``benches/include/dut.sp`` (which the model bench includes) and in ``benches/stability.sp``. It follows the replica's size, 2 x 20.5/5.13 um since the resize for the gm drift. With the wire loads and that load alone (then 2 x 18.69/2.34 um, on the core before the resize), ISRC0's rejection at 1 MHz moved from -0.5 to +0.1 dB at tt and the settle times rose by 0.04 to 0.1 us (``signoff sim``, extracted core).

Settling with the filter
~~~~~~~~~~~~~~~~~~~~~~~~

The bypass keeps the filter out of the settling after a supply ramp or a PD release, but the filter rows' own capacitance still loads VBP and VCP, and bp trails VBP while the bypass does not conduct. The table gives the settle times of the startup and powerdown benches (worst output, and for powerdown the worst release), all on the extracted core, at each step of this change: the netlist as committed before it, with the wire loads alone and with the filter (both on the core before its resize for the gm drift), with the resize as well (16x self-cascodes), and with the start-up injector at L = 0.5 um, which is adopted. Each column is ``signoff sim signoff/savir.toml BENCH --corner tt,ss_cold,ff_hot`` on its netlist, and the last one ``signoff run signoff/savir.toml``.

.. list-table:: settle time in us, worst output (and worst release for powerdown)
   :header-rows: 1

   * - Bench
     - Corner
     - As committed before
     - With the wire loads
     - With the filter
     - With the resize
     - Injector at L = 0.5 um
   * - startup
     - tt
     - 32.75
     - 32.79
     - 33.08
     - 33.59
     - 31.47
   * - startup
     - ss_cold
     - 38.92
     - 38.95
     - 39.28
     - 40.00
     - 37.09
   * - startup
     - ff_hot
     - 29.14
     - 29.18
     - 29.36
     - 29.88
     - 28.28
   * - powerdown
     - tt
     - 20.21
     - 20.29
     - 20.58
     - 20.89
     - 18.73
   * - powerdown
     - ss_cold
     - 26.05
     - 26.15
     - 26.44
     - 26.93
     - 23.97
   * - powerdown
     - ff_hot
     - 16.58
     - 16.65
     - 16.83
     - 17.09
     - 15.55

The filter cost 0.2 to 0.3 us and the wire loads another 0.04 to 0.1 us, and the resize for the gm drift added 0.3 to 0.7 us, because the 16x self-cascodes double the cascodes' gate on VGN. At ss_cold the outputs then settled 1.1 us later than before this change from a ramp and 0.9 us later from a release.

A waveform of the startup bench at ss_cold (a scratch copy of its run deck that also saves the internal nodes) shows where the time goes. The supply ramp ends at 10 us, the sense node falls at 12.5 us, and the injector then takes VGN from 0.07 to 0.6 V by about 17 us. The core current overshoots, VCP is pulled to about 20 mV, and VBP slews down from 1.54 V at the current of M2 until about 25 us. VCN and the sinks' reference follow by 30 us, and the loop's slow tail sets the rest. In scratch copies of the netlist (startup and powerdown benches at ss_cold), a bypass held closed, a short in place of the VCN filter and the removal of every wire load inside the cells each moved the settle time by less than 0.05 us. On the schematic, an injector of twice the width read 37.7 and 24.4 us, and one at L = 0.5 um 36.9 and 23.6 us, against 39.8 and 26.5 us. The injector is the start-up's PMOS from VDD into VGN, and halving its length doubles the current that charges VGN's gate. Its width is shared with the sense-node clamp beside it in the drawn row, so the shorter length also keeps the start-up's 29.18 by 40.92 um. The kick bench (``signoff run signoff/savir_drawn.toml``, extracted start-up) reads 11.1 uA of kick at ss_cold (6.05 uA before) and 0.012 nA of residual at ff_hot (0.011 nA before). Every settle time is now shorter than before this change, by 1.8 us from a ramp and 2.1 us from a release at ss_cold.

Noise
~~~~~

``make curves`` runs the noise bench of ``curves/savir_curves.toml`` at tt, ss_cold and ff_hot on the extracted core. Before the noise bench was trusted, a scratch deck with the sign-off model includes ran ``.noise`` on one device of each kind at tt, each short-circuit current turned into a voltage by a current-controlled source. An R1 segment (623.4 Ohm) gave 5.157 pA/sqrt(Hz) and an R2 segment (416.1 Ohm) 6.311 pA/sqrt(Hz), both flat and equal to sqrt(4kT/R) to four digits, and an nfet_01v8 and a pfet_01v8 showed both flicker and thermal noise. The noise bench reads each output's current from the 0 V ammeter in series with its reference load, so the outputs see the same load as in the function bench, and the rms that its post step integrates agrees with ngspice's own total to 0.03% at tt. ngspice refuses ``.noise`` under ``option klu``, so the deck names the sparse solver.

A poly resistor's thermal noise reaches the copies' gates below the filter's corner. A scratch ``.noise`` deck at tt with the sign-off model includes shorted one filter row (five segments, 502.3 kOhm from its operating point) into an ammeter and read 0.1817 pA/sqrt(Hz), flat from 1 to 3 kHz and equal to sqrt(4kT/R) to four digits, so the noise bench sees the filter resistors. Before the bank was drawn, on the core resized for the gm drift, the noise density at 1 kHz at tt read 2.16 pA/sqrt(Hz) on ISNK0 and 1.35 pA/sqrt(Hz) on ISRC0 with the filter rows shorted (a scratch copy of the netlist, ``signoff sim curves/savir_curves.toml noise --corner tt``), and 3.01 and 2.48 pA/sqrt(Hz) with the filter (``make curves``, noise bench, extracted core), because the filter resistor's own noise reaches the copies' gates below its corner. The rms over 10 Hz to 100 MHz read 7.02 against 7.01 nA on ISNK0 and 4.71 against 4.66 nA on ISRC0, because the filter removes VBP's noise above its corner while adding its own below it. With every block drawn and extracted, and the trim ladder at code 00000, ``make curves`` reads 2.99 and 2.48 pA/sqrt(Hz) at 1 kHz and 5.92 and 4.56 nA rms at tt. On the core before the resize the filter had taken the rms from 7.83 to 7.02 nA and from 4.77 to 4.54 nA.

Crossing runs
-------------

``make crossings`` runs every block's shortest benches (function, headroom, supply, startup, powerdown, sense, sink, sink_floor and stability) at 14 crossings that the sign-off corners leave out, with ``scripts/crossings.py`` and the configuration ``crossings/savir_crossings.toml``, on the schematic netlists. The crossings are ss and ff at both temperature ends and both supply ends with the resistors high and low against the transistors, and sf and fs cold at 1.62 V and hot at 1.98 V, with typical and with adverse resistors. Each figure is judged against its row, the sense-sink figures against the start-up budget (sink below 0.5 of the core current, sense node down within 5 us), and the saturation margins against zero. The script writes the whole table into ``crossings/table.rst``. The last run, on the schematics of the drawn macro (every block finger by finger with its SA and SB) and the routing loads of ``cells/savir_top.spice``, met all 196 judged figures. The worst case of each figure is below.

.. list-table:: worst case over the 14 crossings, ``make crossings``
   :header-rows: 1

   * - Figure
     - Worst
     - Crossing
     - Judged against
   * - function.copy_error_pct
     - 0.099%
     - sf, -40 C, 1.98 V, R high
     - function, at most 2%
   * - supply.change_pct
     - 0.48%
     - ss, -40 C, 1.62 V, R high
     - supply, at most 2%
   * - startup.settle_us
     - 37.7 us
     - ss, -40 C, 1.62 V, R high
     - startup_settle, at most 50 us
   * - powerdown.settle_us
     - 24.5 us
     - ss, -40 C, 1.62 V, R high
     - powerdown_settle, at most 50 us
   * - powerdown.hold_supply_na
     - 12.7 nA
     - sf, 125 C, 1.98 V
     - powerdown_off_supply, at most 500 nA
   * - sense.sink_ratio
     - 0.392
     - ff, -40 C, 1.98 V, R high
     - start-up budget, at most 0.5
   * - sense.discharge_us
     - 0.0050 us
     - sf, -40 C, 1.62 V, R low
     - start-up budget, at most 5 us
   * - sink.spread_pct
     - 0.064%
     - ff, -40 C, 1.98 V, R high
     - sink, at most 2%
   * - sink_floor.floor_v
     - 0.215 V
     - ss, 125 C, 1.62 V, R low
     - 0.35 V compliance target
   * - stability.loop_gain_db
     - -9.01 dB
     - ss, -40 C, 1.62 V, R low
     - stability, at most -3 dB
   * - margin of M1 and M2
     - 10.2 mV (M1)
     - fs, -40 C, 1.62 V, R low
     - above 0 V
   * - margin of every other mirror and cascode
     - 57.7 mV (xcb.xncpc.xf1, the VCP copy's cascode)
     - sf, -40 C, 1.62 V, R low
     - above 0 V
   * - VCP
     - 0.140 V
     - sf, -40 C, 1.62 V, R low
     - recorded, no row

The lower devices of the M1 and M2 self-cascodes run at a V_DS of about U_T ln 17, which the 16x cascode sets, so their margin of ten millivolts or more is listed apart from the others. With the 8x cascode it was negative at every crossing (see Design failures). VCP falls below the 0.15 V of the headroom budget at one crossing (sf, -40 C, 1.62 V, resistors low, 0.140 V; the same with ss reads 0.165 V). No row holds VCP, and every PMOS cascode keeps a positive margin there, so it is recorded and not mended. The start-up copy in savir_startup sits in triode by design once the core runs, so its margin is recorded and not judged.

Verilog-A model
---------------

``model/savir.va`` is a behavioural model of SAVIR for system simulation, compiled with OpenVAF and loaded in ngspice as an OSDI device (``pre_osdi savir.osdi``, instance name starting with N). Its pins are those of savir_top in the same order (VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4), so that it can stand in for the transistors, and it gives the output current and the replica gm against temperature, supply and trim code. Each TRIM pin reads as 1 above half the supply, and the five bits form the two's-complement code of the trim ladder. The model codes the grounded-bulk loop:

.. code-block:: text

   b_i    = TRIMi above VDD/2                            i = 0 to 4
   w_i    = rtrimi (1 + rtrimi_tc1 (T - 30) + rtrimi_tc2 (T - 30)^2)
   R1     = r1 (1 + r1_tc1 (T - 30) + r1_tc2 (T - 30)^2)
   R2     = r2 (1 + r2_tc1 (T - 27) + r2_tc2 (T - 27)^2)
   R      = R1 (1 + w_0 b_0 + w_1 b_1 + w_2 b_2 + w_3 b_3 + w_4 b_4) + R2
   x      = ln((R1 + R2)/R)
   n      = n0 (1 + n_tc1 dT + n_tc2 dT^2) (1 + (n_level + n_level_t dT) x)     dT = T - 27 C
   m      = m0 (1 + m_tc1 dT + m_tc2 dT^2) (1 + (m_level + m_level_t dT) x)
   I_leak = ileak 2^((T - 125 C)/ileak_double)
   I_0    = (n/m) U_T ln K / R + I_leak
   V_R    = (n/m) U_T ln(K I_0/(I_0 - I_leak))
   I_out  = (V_R/R + I_leak) (1 + (ksup + ksup_tc dT) (VDD - 1.8 V))
   gm     = I_out/(n U_T)

Here R1 is the fixed part of R1 between ns and nr (134 segments), and R2 is everything between nr and VSS at code 00000: R2 itself and the ladder, with TRIM4's 40 segments in the string and the switches of the other four bits on. Every trim segment is one of R1's segments, so each bit moves R by a fixed share of R1, and w_i is that share. Its TCs against R1's carry what the bit's switch adds. rtrim4 is negative, because TRIM4 takes its 40 segments out of the string.

x is the trim's ln(I/I_0), taken from R so that the model needs no second loop. At code 00000 it is zero and the model is the untrimmed one. Across the trim range the circuit's current moves more than 1/R, because M1, M2 and the replica move in inversion level with the current and n rises with it. gm = ln K/(m R) does not hold n, so the replica gm still follows 1/R closely, as a constant-gm loop should. n_level and m_level carry that, with a linear change in temperature.

M4 carries I_leak and R does not, and M2 runs at I less I_leak, so the leakage appears twice. The replica is a diode on VGM that carries I_out at vgm0 (with its own TCs) and has the slope gm there. The four sinks and the two sources carry I_out above a soft knee of 50 mV and stop while PD is above half the supply. The model file lists what it leaves out.

``signoff sim signoff/savir.toml model --corner CORNER`` runs ``model/bench.py``, which takes every parameter from block simulations of the sign-off netlist at the corner and never from the output current that it is compared with. The blocks run at 1.8 V and at -40, -10, 27, 65, 105, 115 and 125 C.

.. list-table:: model blocks
   :header-rows: 1

   * - Block
     - Set-up
     - Parameters
   * - resistor string
     - extracted core with VDD at 1.8 V for the bit buffers, M1 to M4 and their cascodes off and VBP at 0 V, xcore.nr held at 60 mV, xcore.ns and VSS at 0 V, so that no junction of ns leaks. The TRIM pins are driven through 1 kOhm. Codes 00000 and the five single-bit codes run at every block temperature, every code at -40, 27 and 125 C, and the single-bit and extreme codes at 1.62 and 1.98 V at 27 C
     - r1 and r2 with their tc1 and tc2 at code 00000, fitted about 30 C and 27 C. rtrim0 to rtrim4 and their TCs from the single-bit codes, fitted about 30 C. A code that is more than 0.05% of R off the sum of its bits stops the bench
   * - core against supply
     - core, start-up and cascode bias at 1.62, 1.80 and 1.98 V
     - ksup and ksup_tc from v(xcore.ns), and VBP for the pair block
   * - replica
     - savir_bank with its copies off, the current forced into VGM, gm by small-signal injection
     - n from I/(gm U_T), vgm0 and its TCs
   * - M1/M2 pair
     - extracted core with the PMOS cascodes off, the current forced into VGN, VBP held at its level from the core block, and a behavioural source on xcore.ns that holds the current into VBP at the same value
     - V_R, and I_leak as the forced current less V_R/R and the source's own current. ileak and ileak_double from 105, 115 and 125 C, then m from V_R
   * - current level
     - the replica and pair blocks again, at the untrimmed current times R(00000)/R(code) for codes 10000 and 01111
     - n_level, n_level_t, m_level and m_level_t, against the last pass's own tables

The replica and pair blocks are forced at the model's own current, which depends on their results, so the bench repeats them until that current moves less than 0.01% (four passes at every corner), and then runs them once at each extreme code. The ratios of n and m are taken against the last pass's tables and not against the quadratic fits of n and m, which are good to only about 0.2% and would swamp a 1% change. The parameters go to ``savir.params`` in the run folder, which the bench reads back before it compiles and runs the model. A missing parameter, a line that is not ``name = number`` or a value that does not parse stops the bench with the file and line. The bench then runs the model and savir_top in the reference loads of ``benches/include/`` from -40 to 125 C in 5 K steps with 27 C, at the corner's supply, and prints ``iout_error_pct``, the largest relative difference of ISNK0. It writes the sweep to ``model_sweep.csv`` in the run folder (``build/signoff/savir/spec/model/CORNER/`` under ``make test``) with the columns temp_c, iout_model_ua, iout_circuit_ua, gm_model_us and gm_circuit_us. The same comparison then runs at codes 10000 and 01111, with the circuit's code set by ``alterparam`` on the trim sources of ``benches/include/dut.sp``, into ``model_trim_sweep.csv`` (the same columns with the signed code after temp_c). Its figures have no row.

.. list-table:: model parameters from the blocks, ``signoff sim signoff/savir.toml model --corner CORNER``, every block extracted
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - n0, n_tc1 (1/K), n_tc2 (1/K^2)
     - 1.6842, -4.676e-4, 2.858e-6
     - 1.6745, -4.526e-4, 2.780e-6
     - 1.6971, -4.839e-4, 2.946e-6
   * - m0, m_tc1, m_tc2
     - 1.3011, -1.164e-4, 9.290e-7
     - 1.3008, -1.145e-4, 9.394e-7
     - 1.3022, -1.175e-4, 9.085e-7
   * - n_level, n_level_t (1/K)
     - 0.0584, -9.153e-5
     - 0.0542, -1.011e-4
     - 0.0644, -7.913e-5
   * - m_level, m_level_t (1/K)
     - 0.0073, -2.020e-5
     - 0.0050, -2.906e-5
     - 0.0105, -9.861e-6
   * - r1 (kOhm at 30 C), r1_tc1, r1_tc2
     - 53.013, 2.269e-4, 5.385e-7
     - 59.515, 2.283e-4, 5.418e-7
     - 46.195, 2.236e-4, 5.308e-7
   * - r2 (kOhm at 27 C), r2_tc1, r2_tc2
     - 16.589, 2.578e-4, 5.300e-7
     - 18.652, 2.596e-4, 5.355e-7
     - 14.454, 2.582e-4, 5.179e-7
   * - rtrim0 (% of R1 at 30 C), rtrim0_tc1, rtrim0_tc2
     - +1.8540, -1.927e-5, -2.634e-8
     - +1.8544, -1.765e-5, -5.248e-8
     - +1.8536, -3.349e-5, 1.745e-8
   * - rtrim1 (% of R1 at 30 C), rtrim1_tc1, rtrim1_tc2
     - +3.7198, -1.062e-5, -4.550e-8
     - +3.7203, -9.926e-6, -6.254e-8
     - +3.7194, -1.762e-5, -1.939e-8
   * - rtrim2 (% of R1 at 30 C), rtrim2_tc1, rtrim2_tc2
     - +7.4516, -6.452e-6, -6.008e-8
     - +7.4521, -6.255e-6, -7.347e-8
     - +7.4510, -9.806e-6, -4.200e-8
   * - rtrim3 (% of R1 at 30 C), rtrim3_tc1, rtrim3_tc2
     - +14.9151, -4.514e-6, -7.137e-8
     - +14.9157, -4.595e-6, -8.386e-8
     - +14.9145, -5.998e-6, -5.633e-8
   * - rtrim4 (% of R1 at 30 C), rtrim4_tc1, rtrim4_tc2
     - -29.8276, -2.823e-6, -1.490e-8
     - -29.8285, -2.693e-6, -2.047e-8
     - -29.8266, -4.529e-6, -7.111e-9
   * - ileak (nA at 125 C), ileak_double (K)
     - 12.41, 9.30
     - 12.34, 9.18
     - 12.36, 9.17
   * - ksup (1/V), ksup_tc (1/V/K)
     - 8.601e-3, -4.253e-5
     - 8.805e-3, -4.427e-5
     - 8.450e-3, -4.101e-5
   * - vgm0 (V), vgm_tc1, vgm_tc2
     - 0.5101, -1.373e-3, 8.798e-7
     - 0.5196, -1.376e-3, 8.535e-7
     - 0.5016, -1.362e-3, 9.092e-7

K is 8 at every corner. The n of the replica is 1.65 to 1.76 over temperature, above the card's weak-inversion 1.42, because the replica runs in moderate inversion and its gm/I is about 0.87 of the weak-inversion value at 27 C (``scripts/drift_terms.py``). m takes up the same effect in V_R, so n/m stays near 1.29. The R1 fit is exact to the printed digits, since R1's zero-TC heads only add a constant to a quadratic body. The r2 fit is good to 0.006 to 0.010%, because r2 holds the four switches that are on at code 00000, whose resistance is not quadratic in temperature. On the previous core, the pair's V_R agreed with v(xcore.ns) of the closed core loop within 0.007% at tt.

.. list-table:: model against the whole circuit at code 00000, -40 to 125 C, ``signoff sim signoff/savir.toml model --corner CORNER``, every block extracted
   :header-rows: 1

   * - Corner
     - iout_error_pct
     - I_out error at 105 C, 125 C
     - gm error (largest)
     - iout_error_pct without the leakage term
   * - tt
     - 0.221 (+0.22% at -5 C)
     - -0.10%, +0.16%
     - 0.043%
     - 1.27 (at 125 C)
   * - ss_cold
     - 0.243 (+0.24% at -5 C)
     - -0.09%, +0.18%
     - 0.060%
     - 1.42 (at 125 C)
   * - ff_hot
     - 0.230 (+0.23% at -5 C)
     - -0.11%, +0.14%
     - 0.054%
     - 1.09 (at 125 C)

The remaining I_out error is the output bank's copy ratio, which the model takes as exact. Since the bank's reference copy became two fingers of M4, drawn like M4's, the error fell from 0.53 to 0.61% to 0.22 to 0.24% at the three corners (``signoff run signoff/savir.toml``, every block extracted), and the paragraph below describes the earlier bank. On the previous core, in a scratch copy of the bench's circuit deck at tt, the source ISRC0, which copies M4 in the same fingers, stayed within 0.17% of the model over temperature, while ISNK0, copied through the shorter reference copy xpr and the NMOS reference diode, ran 0.45% below the model at -40 C and 0.48% above it near 95 C. The bank is unchanged apart from the replica, and the error keeps that shape. The model carries the leakage term because the numbers need it. Without the term, the model falls 1.09 to 1.42% below the drawn circuit at 125 C (1.46 to 2.01% before the bank was drawn, past the 2% row at ss_cold), because the 16x self-cascodes carry 12.3 nA of leakage at 125 C. With it, the replica gm of the model turns at the same temperature as the circuit's (110 C at every corner) and rises to 125 C by 0.39, 0.51 and 0.26% at tt, ss_cold and ff_hot against the circuit's 0.33, 0.44 and 0.22%. The model's gm stays within 0.06% of the circuit over the whole range, and its I_out within 0.18% from 105 to 125 C. The bench prints these as ``iout_error_above_105c_pct``, ``gm_error_pct`` and ``iout_error_without_leakage_pct``.

Trim codes
~~~~~~~~~~

The ladder moves R in steps of 1.41 to 1.44% of R at 27 C (tt, every code of the resistor block), from -22.71% at code 10000 to +21.28% at 01111, and each bit's weight against R1 is the same at the three corners within 0.002% of R1. Every code agrees with the sum of its bits' weights within 0.015, 0.017 and 0.013% of R at tt, ss_cold and ff_hot, worst at 01111 and 125 C, and a single-bit code with its own quadratic fit within 0.004%. The supply moves R by at most 0.006, 0.007 and 0.003% from 1.62 to 1.98 V, so the model leaves the switches' supply dependence out. A first fit with one weight per bit and no TC, on a scratch ladder in the schematic before the drawn ladder was merged, missed the sum by 0.04% of R, because its LSB weight moved by 1.9% of itself from -40 to 125 C with its switch's resistance. One TC shared by the whole ladder did worse (0.06%), since the switches weigh differently in each bit, so each bit carries its own TCs.

At the extreme codes the model is compared with the whole circuit in the same sweep, with the circuit's code set by ``alterparam``. The figures have no row:

.. list-table:: model against the whole circuit at the extreme codes, -40 to 125 C, ``signoff sim signoff/savir.toml model --corner CORNER``, every block extracted
   :header-rows: 1

   * - Corner
     - Code
     - I_out at 27 C against 00000, circuit and model
     - iout error (largest)
     - gm error (largest)
     - iout error without n_level and m_level
   * - tt
     - 10000
     - +31.14%, +31.09%
     - 0.311% (-0.31% at -40 C)
     - 0.126%
     - 1.72%
   * - tt
     - 01111
     - -18.29%, -18.36%
     - 0.245% (-0.25% at 80 C)
     - 0.111%
     - 1.23%
   * - ss_cold
     - 10000
     - +31.04%, +31.01%
     - 0.240% (-0.24% at -40 C)
     - 0.124%
     - 1.61%
   * - ss_cold
     - 01111
     - -18.26%, -18.32%
     - 0.227% (-0.23% at 80 C)
     - 0.114%
     - 1.22%
   * - ff_hot
     - 10000
     - +31.26%, +31.18%
     - 0.337%
     - 0.155%
     - 1.82%
   * - ff_hot
     - 01111
     - -18.33%, -18.40%
     - 0.260%
     - 0.105%
     - 1.28%

The bench prints these as ``iout_error_code10000_pct``, ``gm_error_code10000_pct``, ``iout_error_code10000_without_level_pct``, ``trim_code10000_circuit_pct`` and ``trim_code10000_model_pct``, and the same for 01111, with the resistor fit's ``trim_fit_error_pct``, ``trim_bit_error_pct``, ``trim_supply_pct`` and ``trim_step_pct``. R falls 22.7% at 10000 and I_out rises 31.1%, where 1/R gives 29.4%, and at 01111 I_out falls 18.3% where 1/R gives 17.5%. Without n_level and m_level the model misses that by up to 1.82%, close to the 2% of the untrimmed row. With them the I_out error at the extreme codes stays within 0.34% and the gm error within 0.16% at the three corners. n_level is 0.054 to 0.064, so n rises about 2.6% from code 01111 to 10000 at tt, and the fit of n and m along ln(I/I_0) is good to 0.18% over both codes and every block temperature.

The model row judges I_out only, and n cancels in n/m, so it can't see a slip in the model's gm. The project's own row ``model_gm`` in ``signoff/savir.toml`` holds ``gm_error_pct`` to at most 0.25% at every corner. The model stands in for the transistors when you simulate a system that takes its gm from SAVIR, and a gm error of 0.25% at one end of the range and -0.25% at the other misstates the drift by 0.5%, a third of the 1.5% gm drift goal. Two slips in scratch copies of ``model/bench.py``, run with ``signoff sim signoff/savir.toml model --corner ss_cold`` on the extracted core, show why the row is needed:

.. list-table:: scratch slips in the fit, ss_cold
   :header-rows: 1

   * - Slip
     - iout_error_pct (model, at most 2%)
     - gm_error_pct (model_gm, at most 0.25%)
   * - none
     - 0.580
     - 0.043
   * - n doubled
     - 0.580
     - 50.0
   * - sign of ksup reversed
     - 0.902
     - 0.501

``tests/test_model.py`` checks the model on known answers from ``tests/cases/``: an ideal 60 kOhm resistor with tc1 = +1e-3/K in R1 or in R2 (current at 27 C, the ratio 1.451 of the 125 C and -40 C currents, and the slope at 27 C), gm = I_out/(n U_T), the supply term, and the leakage term against the loop equation solved by iteration. With bit weights that all differ, it checks the current at each single-bit code and at 01111 and 11111 against the ideal current over 1 plus the set weights, at 1.8 and at 1.62 V. It also checks that the bench's own copy of the equations follows the Verilog-A at codes 00000 and 10011 with the tt parameters, and at 10000, 01111 and 11111 with weight TCs far above the ladder's, and that a missing or garbled parameter file, one with an unknown or repeated name or a value of nan or inf, and a failed simulation stop the bench with a message that names the line.

The fit is tested without ngspice. ``fit_resistors``, ``fit_supply`` and ``fit_pair`` in ``model/bench.py`` take the block tables, and ``fit_parameters`` takes a function that returns the replica and pair tables at the currents that each pass forces. The tests build those tables with the model's own equations from ``tests/cases/model_fit_truth.params``, in which every TC, the leakage, the supply term, the five bit weights with their TCs and the current-level terms are non-zero, and require every parameter of a block fit back within 1e-6 of its value (the supply term with both signs). The whole fit, whose passes stop within 1e-4 of the current, is held to 1e-4. ``fit_trim`` gets the weights of a known ladder back, and of ladders with TRIM4's sign reversed, TRIM2's weight doubled or TRIM0 and TRIM1 swapped. It refuses a table in which one code is 0.2% off the sum of its bits, or which lacks a code, and it reports a supply dependence of known size. ``fit_level`` gets n_level and m_level back with the last pass at the model's own current and 0.2% off it. A factor of 2 or a sign slip in n, m, the quadratic fit, either resistor TC, the leakage, its doubling temperature or the supply term, each applied to a scratch copy of the bench, fails these tests. So do these slips in scratch copies of the bench and the Verilog-A: each bit weight taken against R instead of R1, with the wrong sign, with TRIM3 and TRIM4 swapped or with TRIM2 doubled, the weight TCs fitted about 27 C, the sign of x, the level blocks forced at the other code's current, the level ratios taken against the quadratic n, the m ratio without its leakage term, the trim applied to R instead of R1 or with the wrong sign, the TRIM threshold at VDD instead of half of it, and the sign of one weight's tc1 or of n_level_t. The split left the parameter file unchanged, because ``savir.params`` and ``model_sweep.csv`` from ``signoff sim signoff/savir.toml model --corner CORNER`` are identical before and after it at tt, ss_cold and ff_hot.

The planted fault ``sink0_width_slip`` enters the bottom device of the ISNK0 sink at w = 14.86 instead of 13.86 um. No block of the model sees the sinks, so only the circuit moves, and the model row reads 7.09 to 7.36% against its limit of 2%. With the ladder in the core, ``signoff sim signoff/savir.toml model --corner tt`` on a scratch copy with the patch applied reads 6.94%.

Matched core and start-up
-------------------------

The core was drawn again so that every matched finger has the same diffusion geometry as its partners, no unrelated metal crosses a matched device, and the resistor sits under one marker beside the devices. The cell is 130.1 by 171.7 um (22,341 um^2), and the start-up keeps its 1,193.9 um^2 layout, with only the names of its copy's gates added.

Floorplan
~~~~~~~~~

- The M1/M2 array on the left is unchanged: three rows of three units, M1 in the centre, dummy fingers at the row ends and substrate tap columns between the units.
- The spines stand between the array and a right-hand column, in two groups: the array's tracks end on the left group (n2, VGN2, PDI, ns, VGN, VBP) and the column's on the right group (ns, VGN, VBP, VCP, PDB). The three nets that both sides use are bridged on metal2 in a strip below every channel, so that no track of one side can meet a track of the other. Every track runs in a channel between device rows, so that no metal crosses a gate (0 of the 98 named gates has metal1 or metal2 over it).
- R1 is eight rows of 22 and 20 segments at a 2.01 um pitch, paired so that each pair faces one channel, under one P+ implant, nitride cut and resistor marker over the whole stack. Each row ends in a P+ poly dummy of the segment's shape with its two heads shorted to VSS. The pairs are joined by metal1 risers beside the stack. R2 is one row of its eight segments above R1, between two generic-poly dummies of its shape tied to VSS.
- The PMOS mirror sits in its n-well ring at the top of the column as M3 M4 over M4 M3, each 13.34 by 20 um finger on its own diffusion, with an n-tap between the two rows that keeps every finger within latch-up reach of the well contact. Each row faces its own channel, and p3 and p4 join the two channels through risers at the right end. The cascodes and the VBP pull-up sit at the row ends, with their gate bars on the far side and led round to the channel, because a bar on the channel side would cross the drain strip's drop.

About 9% of the box holds no shape within 5 um (8.3% of 10 um tiles are empty), against 43% (43.5%) of the earlier 43,880 um^2 cell. Only the top of the right-hand column, above the mirror, is left free, because the array sets the height.

SA and SB of the matched fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout script writes each matched gate's schematic instance name as text on layer 250/0, which the kit's Magic technology file does not read. ``layout/stress.py`` measures each named gate's distance to both ends of its diffusion in the GDS, checks every group of ``layout/matching.toml`` and compares the figures with the ``sa`` and ``sb`` on the schematic's fingers. It also counts the extracted transistors of each matched size, so that a finger drawn without a name is refused. The ``stress`` bench of ``signoff/savir_drawn.toml`` runs it, and its two rows hold the largest difference within a group and the largest difference from the schematic at 5 nm. Both read 0 um. A top-level group in the same file matches fingers of several cells, named ``cell:finger``: M3, M4 and their six copies in savir_bank and savir_cascode_bias, M1's unit with the replica and the cascode bias's copy, and M1's self-cascode with that copy's, finger position by finger position. The same script reports the area of metal 1 to 4 over every named gate, and the gate_metal row holds it at 0.05 um^2. It reads 0.011 um^2, where the via landings on the start-up copy's strips overhang the edges of its gates, and a track across a gate would cover at least 0.3 um^2. The planted fault ``mirror_finger_at_end`` draws the lower mirror row as one p3, VDD, p4 diffusion, which DRC and LVS pass, and the group row reads 20.29 um with it.

.. list-table:: drawn SA and SB (um)
   :header-rows: 1

   * - Group
     - Fingers
     - SA and SB
   * - M1/M2 units
     - 18
     - 0.29 and 5.71 (a unit's two fingers are mirror images)
   * - self-cascodes, by finger position
     - 72
     - 0.29 and 9.32, 1.58 and 8.03, 2.87 and 6.74, 4.16 and 5.45
   * - M3/M4
     - 4
     - 0.29 and 0.29
   * - PMOS cascodes
     - 4
     - 0.29 and 1.58
   * - start-up copy
     - 2
     - 0.29 and 15.16
   * - start-up copy cascode
     - 2
     - 12.58 and 13.87

The stress terms of the kit's cards are symmetric in SA and SB, so a finger matches its mirror image. The kit's subcircuits take ``sa`` and ``sb`` in um: on a 13.34/20 um pfet diode at 1 uA and tt, SA 0.29 and SB 61.16 um against 20.58 and 40.87 um (the end and inner fingers of the earlier 81 um diffusion) move V_SG by 1.94 mV, and the same values given in metres act as near-zero distances. On a 20.5/5.13 um nfet diode at 0.125 uA, SA 0.29 and SB 5.71 um against 20 and 20 um move V_GS by 3.7 mV, so the NMOS units are matched by drawing them alike.

Neither Magic's netlist nor the sign-off benches carry SA and SB, so the figures below come from scratch copies of the extraction with each matched finger's SA and SB added, simulated through the ``extracted`` key of a scratch configuration.

.. list-table:: M3/M4 copy error with SA and SB, function bench at tt
   :header-rows: 1

   * - Netlist
     - function.iout_ua
   * - sign-off extraction, no SA/SB (both layouts)
     - 0.99999 to 1.0001
   * - earlier layout, its SA/SB added
     - 1.0494 to 1.0497
   * - this layout, its SA/SB added
     - 0.9832 to 0.9834
   * - this layout, its SA/SB added, and the M4 copies of savir_bank and savir_cascode_bias given M4's SA and SB
     - 1.0001 to 1.0030

A two-finger mirror deck at tt, 1 uA, with the output drain held at the diode's voltage, reads I4/I3 = 0.9779 with the earlier SA and SB and 1.0000 with these. With M3 and M4 alike, what remains is M4's own stress against the copies in the other blocks, which read 1.7% low while only the core listed SA and SB. savir_bank and savir_cascode_bias now draw every copy of M4 like M4's fingers, on its own diffusion with 0.29 um strips, and list ``sa=0.29 sb=0.29``, so ``signoff sim signoff/savir.toml function --corner tt --schematic``, which sees every block's sa and sb, reads 1.0001 to 1.0010 uA.

Trim ladder
-----------

R is trimmed by a five-bit ladder of R1's own 1.41 by 0.51 um res_high_po segments at the VSS end of the string, after R2, so that the head share and the TC balance are the same at every code. TRIM is read as two's complement, c = -16 TRIM4 + 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0, and a larger c gives a larger R. One segment is 395 Ohm at tt (0.57% of R), so a step of 2.5 segments is 1.41 to 1.44% of R.

====== ========================================== ===================
Bit    Segment                                    In the string
====== ========================================== ===================
TRIM4  two halves of 20 segments, a switch each    while TRIM4 is low
TRIM3  20 segments                                while TRIM3 is high
TRIM2  10 segments                                while TRIM2 is high
TRIM1  4 segments and two parallel pairs (5)      while TRIM1 is high
TRIM0  1 segment and three parallel pairs (2.5)   while TRIM0 is high
====== ========================================== ===================

At code 00000 the string holds the 134 fixed segments, the 40 of TRIM4 and R2, which is the untrimmed 174 segments. The four switches that are on at that code add 25 Ohm at tt (0.036% of R), so R2's eight segments were shortened from 6.92 to 6.695 um to take it back. On the schematic (scratch deck of the string alone, 1 uA, tt) R reads 69,565.2 Ohm at code 00000 against 69,565.6 Ohm untrimmed, 53,763 Ohm (-22.7%) at 10000 and 84,365 Ohm (+21.3%) at 01111, and every step is 1.412 to 1.439% of R, the largest at the TRIM4 and TRIM3 boundaries, with no step reversed.

Each segment is shorted by an NMOS switch of eight 15/0.15 um fingers, whose gate is driven to VDD or VSS by an inverter of savir_pd's size (two in series for TRIM4). The table gives the switches' share of R against an ideal ladder of the same segments (scratch deck, string alone at the corner's core current).

============================= ========== ========== ==========
Process, temperature, supply  00000      10000      01111
============================= ========== ========== ==========
tt, 27 C, 1.8 V               +0.036%    +0.070%    0
ss, -40 C, 1.62 V, R high     +0.032%    +0.061%    0
ff, 125 C, 1.98 V, R low      +0.043%    +0.095%    -0.030%
ss, 125 C, 1.62 V, R high     +0.038%    +0.093%    -0.040%
============================= ========== ========== ==========

At 01111 every switch is off, and the negative share is the leakage of the off switches at 125 C, which shunts their segments. At code 00000 only TRIM4's two switches are off, and their leakage takes 0.006 to 0.009% of R at 125 C. TRIM4 is split into two halves so that each of its switches sees half of its 40 segments, like TRIM3's, which halves the leakage's effect on R against one switch of the same size across all 40.

The ladder is drawn as two pairs of rows of 22 and 19 segments at R1's pitch, below R1 and under the same P+ implant, nitride cut and marker, with a P+ dummy tied to VSS at each row end. Each row's elements are joined alternately on each side, a parallel pair as one element, so that every tap lands on the channel side. The switches stand in one row below the ladder, each between substrate taps, with their strips led up to the ladder's nets and their gate bars down to the buffers' outputs. The buffers sit beside them in their own n-well, which takes VDD from the mirror's n-well ring down the right of the resistor stack. The fingers of the six switches are matched by position in ``layout/matching.toml`` and read 0 um of SA and SB spread. The core is 130.1 by 180.3 um (23,449 um^2), and 0.4% of its 10 um tiles are empty (8.3% before), because the switch row filled the space above the mirror. TRIM0 to TRIM4 leave the macro on met4 at its lower edge beside the other pins.

Every binding row is judged at code 00000. The table gives ``signoff sim signoff/savir.toml BENCH --corner CORNER`` with every block extracted, on this build and on the build before the ladder.

========================= ============ ========================= =========================
Bench                     Corner       Code 00000                Before the ladder
========================= ============ ========================= =========================
function, iout            tt           0.99998 to 1.00003 uA     0.99998 to 1.00003 uA
gm, drift                 ff_hot       1.4899%                   1.4834%
supply, change            ss_cold      0.4866%                   0.4812%
startup, settle           ss_cold      38.31 us                  38.31 us
powerdown, settle         ss_cold      25.22 us                  25.21 us
stability, loop gain      ss_cold      -9.079 dB                 -9.079 dB
mismatch, 200 samples     tt           0.844%                    not run again
========================= ============ ========================= =========================

The gm drift at ff_hot rises from 1.4834% to 1.4899%. At code 00000 four switches carry 0.04% of R, and a switch's on-resistance rises about 0.3%/K (scratch deck, one 10/0.15 um nfet_01v8 at 1.62 and 1.98 V).

At the ends of the code range (``--at trim4=1`` for 10000, ``--at trim0=1 --at trim1=1 --at trim2=1 --at trim3=1`` for 01111), the extracted gm drift at ff_hot reads 1.6291% and 1.405%, the supply change at ss_cold 0.4908% and 0.4839%, and the function bench's outputs at tt 1.3114 to 1.3115 uA and 0.81708 to 0.81711 uA. The drift at 10000 is over the 1.5% goal. At that code the current is 31% higher, R2 takes a larger share of R and six switches carry 0.095% of R, and which of these sets the rise was not separated.

Trim search
-----------

``signoff sim signoff/savir.toml trim --corner CORNER`` runs ``benches/trim.py``, a command bench that finds the code at which the mean of the six outputs lies closest to 1.00 uA. You set the code at test, at room temperature, so the search runs at 27 C with the corner's process, resistors and supply. Each step is a 120 us transient with PD released at 2 us, and the outputs are read over its last 10 us, which must agree with the 10 us before within 0.02%. A bare operating point is never used for the current, because with PD high at the start it lands on the core's zero-current state (1.7 pA on ISNK0 in a scratch deck).

The bench reads the two end codes, bisects between them and then reads the chosen code's two neighbours, seven or eight transients in all. The end codes give the direction, so the search works whichever way the current moves with the code. If 1.00 uA lies outside the currents of the range, the bench takes the end code, prints ``at_end = 1`` and names the range. If a neighbour is closer than the bisection's code, the ladder is not monotonic there, and the bench prints ``monotonic = 0`` and takes the closer code. It then sweeps replica gm from -40 to 125 C (the gm bench's grid and method) and the supply from 1.62 to 1.98 V at -40 and 125 C (the supply bench's method) at the chosen code and at 00000, 11111, 10000 and 01111. Every operating point of those sweeps must show every output above 0.5 uA.

One ngspice process in pipe mode runs every step, and each code is set with ``alterparam trimN`` and ``reset``, so the whole search sees one mismatch sample. The chosen code's transient is run again last and must repeat within 0.01%. ``gm_error_pct`` compares the trimmed replica gm at 27 C with ``GM_TT`` in the script, the value at tt and code 00000 (22.9727 uS). The tt run without mismatch fails when the circuit no longer gives that value, so you must update ``GM_TT`` after any change that moves gm.

======= =========== ========= ================= ======== ================
Corner  Code        Untrimmed Trimmed outputs   gm error gm drift, supply
======= =========== ========= ================= ======== ================
tt      00000 (0)   -0.00003% -0.002 to +0.003% +0.0002% 1.4267%, 0.4708%
ss_cold 11000 (-8)  -11.598%  +0.299 to +0.312% +0.236%  1.3916%, 0.4880%
ff_hot  01011 (+11) +15.709%  -0.636 to -0.632% -0.550%  1.4265%, 0.4577%
======= =========== ========= ================= ======== ================

The drift and supply columns are at the chosen code. Over the five codes of each corner the drift spans 1.2942 to 1.6291% and the supply change 0.4575 to 0.4908%. These figures come from the extraction of every block.

``make trim`` runs the search alone (``--search-only``, through ``trim/montecarlo.toml``) over 200 mismatch samples at tt, and ``trim/share.py`` counts the outputs within 2% of 1.00 uA. All 1200 outputs lie within 2% (100%), from -1.804 to +1.740%. The untrimmed error spans -1.778 to +1.897% over the same samples, and the search chose c = -1 26 times, 0 146 times and +1 28 times. The run is at tt only, so it shows what mismatch leaves after trim, not the process spread.

The planted fault ``tests/faults/trim_bits_swapped.patch`` swaps the gates of the TRIM0 and TRIM3 switches in the schematic and in ``layout/core.py``. The faulted copy passes DRC and LVS, and code 00000 is unchanged. The search then lands on c = -13 at ss_cold, where the outputs read -2.955 to -2.942%, and on c = +5 at ff_hot (-1.909%). Both runs print ``monotonic = 0``.

Design failures
---------------

Sizing check tripped by the trim ladder
   With the ladder in the core, ``make sizing`` stopped with the resistor pieces 126% apart on d(ln I)/d(ln R), against its 1% check. The segments of TRIM0 to TRIM3 are shorted by their switches at code 00000, where the tool takes its operating point, so they move the current by almost nothing. They are now left out of the resistor group, which holds the 174 segments in R at that code.

Planted faults that no longer applied
   The trim ladder changed savir_top's ports and the bank's layout script, and the PD input faults and the ISNK0 width slip stopped applying, which sign-off reports as a failed build and not as a catch. The patches were made again on the new files, and every fault in ``signoff/savir.toml`` and ``signoff/savir_drawn.toml`` is caught by its row.

Self-cascode too narrow for moderate inversion
   With M1 at W/L 8 and its self-cascode at 8x, the lower device of M1 read -2.5 to -14.8 mV of V_DS - V_DSsat at all 14 crossings of ``make crossings``, worst hot, where it had kept 1.7 mV in weak inversion. The 8x cascode sets that device's V_DS near U_T ln 9, and moderate inversion raises its V_DSsat. The supply change at -40 C also rose from 0.58% to 0.99%. The self-cascodes are now 16x (eight 16/1 um fingers), and R1's segments were shortened to 0.51 um to win back the drift that the wider cascode costs.

Resistor segments shorter than Magic reads
   The first drawn R1 of 0.69 by 0.4 um segments failed Magic's P+poly.1a at 98 places, although KLayout passed it. Magic reads a res_high_po body 0.16 um shorter than drawn and wants 0.35 um. Every segment is now at least 0.51 um long, and the sizing tool skips shorter R1 options.

An odd segment count in the serpentine
   With 97 R1 segments the serpentine ended on the lower side of the last segment, while the link to R2 was drawn on its upper side, so Netgen found an extra net where R1 meets R2. The layout now draws an even count in each row and starts each row's serpentine on the side that leaves its free ends where the links are.

Narrow resistor heads
   R1 at 0.69 um gave its 90 heads 0.482% of sigma and raised the prediction to 0.945%, above the 0.900% design point. R1 moved to the sizing tool's 1.41 um option, which keeps the head share and TC and brings the resistors to 0.25%, and it is drawn in two rows to fit the floorplan.

A margin listing that named a removed device
   Once xncp became the M1 composite, the function and headroom benches stopped with "no such device" on xcb.xncp. They now list the copy's cascode finger, xcb.xncpc.xf1.

Sense sink judged against the copy
   The 16-device sense sink was first checked against the 2:1 start-up copy (0.31 of it at ff, -40 C, 1.98 V, resistors high), while the start-up budget bounds it at 0.5 of the core current. The crossing runs judged it against the core current and read 0.589 there (417 nA against 0.71 uA) and 0.551 with sf. The stack is now 24 devices of the same size, which reads 0.393 at that crossing. Start-up settling grew by 2.5 to 6 us, because the injector turns off at a lower core current.

Schematic widths that the layout did not draw
   The first extraction read 0.960 uA on the sinks at tt against 1.000 uA on the schematic, and 2.03% of gm drift against 2.81%. The drawn M3/M4 were 8 um fingers and the M1/M2 units 16 um fingers, while the schematic gave single devices of 16 and 32 um and the bank copied VBP into 16 um devices. Those widths fall in different model bins, so M4 needed 3.5 mV less V_SG for the same current and every copy moved. The schematic now lists every device as drawn, finger by finger (``savir_core_unit``, ``savir_core_cascode``, ``savir_core_mirror``), the bank sources and the VCN copy use the same 8 um fingers as M4, the replica the same 16 um fingers as M1, and the reference copy xpr was widened from 27.1 to 28.26 um to keep the sinks on the sources.

Resistor markers too close
   The first drawn resistor row gave every R1 segment its own resistor marker, 0.2 um from the next, against the 0.84 um spacing of rule rpm.2 (95 KLayout errors). One marker, implant and nitride cut now covers each run of R1 segments.

Taps out of reach
   The first drawn array tapped the substrate only in its ring, so the cascode fingers of the top rows lay more than 15 um from a tap (91 Magic LU.2 errors). Tap columns between the units fixed it.

Self-cascode too short
   In a scratch deck of the core alone, with VCP from an ideal source and a cascoded PMOS copy into the replica, the first self-cascodes on M1 and M2 (W = 64 um, L = 0.5 um) let the copy move 1.5% from 1.62 to 1.98 V at tt. The short channel raises their threshold and DIBL, so M2's drain still followed VBP. Cascodes of W = 128 um and L = 1 um (eight per M2) brought the change to 0.6% in that deck, and the supply bench now reads at most 0.57% at every corner and both temperature ends.

Fatal model bin
   The first sense sink used nfet W = 0.42 um, L = 20 um, whose ss bin has a negative Pclm, so ngspice stopped before the operating point at ss_cold. The same holds for pfet_01v8. The start-up now uses W = 0.5 um.

Sense sink stronger than the copy when cold
   With a four-device sink against a 1:1 copy, the sink carried 0.97 uA against 0.97 uA at tt and -40 C (an operating point in a scratch copy of the function deck, PD low). The injector stayed on, pushed 0.48 uA into VGN, and the supply bench read 40% from 1.62 to 1.98 V at -40 C, while the gm bench read 22% of drift. The sink became a 16-device stack against a 2:1 copy, and later a 24-device one (see "Sense sink judged against the copy").

Sense node slow to discharge
   A 32-device stack switched from PDB at its bottom took 11.3 us to pull the sense node down at ss, 125 C, because its internal nodes charged up in power-down and had to drain through 640 um of channel. The PDB switch is now a short device at the top of the stack, so the rest stays drained in power-down and the release pulls the sense node down by charge sharing in about 5 ns.

Sense node kicked above VDD
   A long PDB-gated device coupled the PDB edge onto the sense node through its gate-drain capacitance and took it to 2.38 V on a 1.98 V supply. The L = 1 um switch reduces this to 2.03 V.

Slow PD buffer
   The first PD buffer gave a 5.25 ns PDB rise at ss_cold. The wider second version gives edges of 2 ns or less.

Thin sink margins
   The first bank's bottom sink devices kept only 45 mV of V_DS - V_DSsat, because narrow cascodes (W = 4 um, L = 1 um) took most of VCN as V_GS. Wider cascodes (W = 16 um) and longer bottom devices (16/20 um, 13.86/17.32 um after the mismatch resize) keep at least 125 mV at the 14 crossings (headroom bench of ``make crossings``).

Output mirror mismatch
   The first bank's NMOS pair of 16 um^2 alone gave about 1.2% of sigma, and whole-IP mismatch was 1.46%. Bottom devices of 320 um^2 and a reference copy of L = 20 um brought the 30-sample figure to 0.79% at tt. Thirty samples were too few to judge it, because 200 samples of the same circuit read 1.13%, and the sizing tool later set the split (see Mismatch and the sizing tool).

Reference copy off by its length
   The L = 20 um reference copy ran 1.5% below the sources at M4's W/L, because the threshold depends on L between 12 and 20 um. Its width was set 1.7% above the scaled value, which kept the sinks within 0.2% of the sources at every corner. Every resize of M4 or of the output mirrors needs this trim again, so xpr is now 23.59/17.32 um, 2.1% over M4's W/L.

Integration ringing
   With trapezoidal integration, output currents alternated by 1 to 2% from one time point to the next at ss_cold, so the powerdown bench read 58 to 80 us of settling for a core that had settled in 13 us. Every simulation now uses ``method=gear``.

PD edge inside the settling window
   The PD buffer answers a rising PD edge before the edge crosses half of VDD, so the end of a settling window that ran up to that crossing caught the next power-down and read 80 us at ff_hot. Each window now ends 100 ns before the next PD rise, and the powered-down state is read 100 ns before a release.

A power-down that powers nothing down
   The first powerdown bench measured only the settling after each release, so a PD pin with no effect passed both power-down rows. The bench now reports the largest output and the supply current at the end of the 20 us hold, two rows of the project's own configuration hold them to 10 nA and 500 nA, and no settle figures are printed when either is exceeded. The planted fault ``pd_input_on_vss`` covers it.

A core that never settles read as an error
   The settling measurement first raised an error for a waveform still outside its band at the end of the run. With the sense sink gated from VGN, the core at ff_hot creeps up on leakage after release, so the powerdown rows read as errors there instead of failures. Such a waveform now reads as the whole window, a lower bound that fails the 50 us limit.

A model gm that nothing held
   The model bench printed ``gm_error_pct`` but no row judged it, and no test reached the fit. With n doubled in the fit, gm_error_pct read 50% while the model row and every test passed, because n cancels in n/m, and a sign slip in the supply fit read 0.902% at ss_cold, inside the 2% model row. The fit is now split into functions of the block tables with known-answer tests, and the row ``model_gm`` holds the gm error to 0.25%.

Wire resistance in the resistor string
   The capacitance-only extraction hid 2.35 kOhm of wiring in series with R (3.5%) on the core before the resize, in the joints between R1 segments and in the poly heads and contacts of R2. The RC extraction of ``make rc`` reads 3.4 to 4.1% less current at every corner on the adopted core. Not fixed: the sizes of R1 and R2 are still set on the capacitance-only extraction that sign-off runs, so the RC figures stand as recorded, and the string is not shortened to make up for the joints until the core is drawn again with its resistor folded.

Parameter named ln
   A scratch deck with ``.param ln=10`` failed with undefined model parameters, because ``ln`` is an ngspice function. Parameters in decks avoid function names.

Bypass opened before the core settled
   The first timer charged about 0.8 pF from a 1/40 copy of VBP and opened the bypass 6 us after the core current started. VBP was still 30 mV from its final value at ss_cold, so the outputs followed the filter's 20 us time constant, and the startup bench read 89.7 us at ss_cold (``signoff sim signoff/savir.toml startup``, extracted core). The timer now charges a 16 by 16 um NMOS capacitor from a small copy of the sinks' reference current, and opens the bypass 53 to 73 us after a release.

Filtered line tied to VSS by its own resistor
   With the filter rows' substrate terminal on VSS, their poly capacitance and the bp track held bp near 0.8% of the supply ripple from 30 kHz up, whatever the resistor, and ISRC0 read -9.2 dB at 100 kHz and -14.6 dB at 1 MHz at ss_cold. The rows and the filtered tracks are now placed over VDD's n-well, which gives -14 to -21 dB at 100 kHz and -25 to -31 dB at 1 MHz on ISRC0.

Sink rejection lost to VCN
   Filtering VBP and VCP alone took ISNK0 at 10 MHz from -6.1 to +4.2 dB at ss_cold. The VBP copy in savir_cascode_bias is unfiltered, so VCN kept its ripple, and it no longer partly cancelled the ripple through the reference copy. The bank now filters its copy of VCN to VSS, and ISNK0 reads -18.7 dB there.

Timer left half reset by a short PD pulse
   A 10 ns PD pulse took the timer only from 1.6 to 0.5 V through a 1 um reset switch. The bypass closed and then opened again 11 us later, while the core was still recovering, and that release settled in 29.0 us instead of 14.0 us at ss_cold (powerdown bench). A 4 um reset switch empties the timer within the pulse.

Settling slower than before the filter
   At ss_cold VTn + abs(VTp) exceeds the 1.62 V supply, so between about 0.75 and 1.2 V neither device of the bypass conducts and bp trails VBP while it falls. The bank's gate charge then reaches VBP late, which costs about 0.17 us in the first powerdown release at ss_cold (a scratch rerun with the bypass replaced by a 1 kOhm resistor), and the filter rows' own capacitance loads VBP and VCP. The startup and powerdown settle times read 0.2 to 0.4 us above their earlier figures at every corner (see Settling with the filter). A timer copy on VBP cost a further 0.15 us and was moved to nr. Added MOS capacitors of 0.42 pF on bp and cp cost a further 0.4 us at ss_cold (startup bench) and were removed, so the copies' own gates are the filter's capacitance to VDD. The 16x self-cascodes of the resize then added another 0.5 to 0.7 us. The start-up injector was shortened from L = 1 to 0.5 um, which charges VGN twice as fast and takes the settle times 1.8 to 2.1 us below their earlier figures at ss_cold (see Settling with the filter). The bypass still does not conduct between about 0.75 and 1.2 V at ss_cold.

Timer that never ran out at ff_hot
   A timer discharged from VDD into a PMOS capacitor ran out 48 us after a release at ss_cold and not within the 80 us windows of the powerdown bench at ff_hot. The PMOS capacitor is in depletion near VDD, and its threshold, and so its capacitance over the timer's swing, moves with the corner. The timer now charges an NMOS capacitor from VSS.

Timer left charged by a power-off
   The bypass timer was emptied only through PDI. When VDD fell, the drain junction of xtm to its n-well held the timer node about a diode drop above 0 V (0.43 V at ff_hot to 0.78 V at ss_cold after 1 us at 0 V), and no PD edge came before the next ramp. At ss_cold the timer's inverter read that as a timer that had run out, so the bypass never closed and bp and cp settled through the filters. The power-cycle bench read 123.5, 133.2 and 53.5 us at ss_cold after 1 us, 100 us and 1 ms at 0 V (``signoff sim signoff/savir.toml startup_cycle --corner ss_cold``, extracted blocks), against 50 us. The startup bench starts from a discharged circuit and the powerdown bench resets the timer through PD, so neither showed it.

   Four builds were run with the same bench on the extracted blocks. A reset node pulled up by a long PMOS gated from nr and pulled down by a copy of nr met the row on the schematic (32.0 to 36.1 us at ss_cold), but the PMOS gate on nr took ISNK0's rejection at ss_cold from -23.4 to -15.9 dB at 1 MHz and from -16.5 to -4.9 dB at 100 MHz (psrr bench, schematic), so it was dropped. The start-up's sense node alone, brought to the bank as the port SN, read 32.1 to 36.5 us at ss_cold but 67.6 us at tt after 1 us at 0 V. There the core kept enough charge to restart on its own, SN never fell, and the timer, left at 0.65 V, opened the bypass about 27 us after the ramp started, while the outputs were at 90%. With SN, xtm at L = 12 um and the 12 um inverter NMOS below, every corner met the row, but the bypass opened 98 to 130 us after a release, inside the 100 to 120 us windows of the iq, function and trim benches, and the iq bench read 5.32 uA at tt from the timer's inverter in mid-swing.

   The adopted bank empties the timer from SN through an inverter (xrkp, xrkn, xtk), drains it into VDD while VDD is off through an NMOS diode (xtq, which leaves 0.54 V at tt after 1 us at 0 V), lifts the first timer inverter's threshold with a 12 um NMOS, and charges the timer through xtm at L = 6 um. The power-cycle bench reads 31.0 to 33.0 us at tt, 32.1 to 36.5 us at ss_cold and 24.9 to 28.8 us at ff_hot, and after the tt restart on its own the bypass opens 44 us after the ramp starts. The planted fault ``timer_reset_missing`` (xtk left out) reads 123.7 us at ss_cold.

Opening spike on the sources
   With the bypass switched by fast inverters, opening it moved ISRC0 by 0.14% at ss_cold, and by up to 0.59% at ff_hot when the PMOS switch opened first. The charge of the switches reached the sources' gates and cascodes within tens of nanoseconds. The NMOS switch now opens first, driven straight from the slowly charging timer, and the PMOS switch follows through a long-channel inverter, which keeps the step at or under 0.037%.

Sizing check tripped by the solver's tolerance
   After the filter went in, ``make sizing`` stopped with the R1 pieces 1.18% apart from R2 on d(ln I)/d(ln R), against its 1% check. A 0.1% step of one R1 head moves ISNK0 by about 3e-6, and at reltol=1e-6 a fresh operating point of the filtered bank stopped up to 8e-8 short of the converged current, which a scratch deck showed by tightening the tolerances alone. The sizing decks now run at reltol=1e-9 and vntol=1e-12, and the spread read 0.401% with the prediction unchanged at 0.892% on the core before the resize. On the adopted core it reads 0.574%, with the prediction at 0.850%.

Trim deck that failed to load
   The first run of the trim search on a copy of the project read a savir_top with ten ports instead of fifteen, because the relative ``.include`` of ``benches/include/dut.sp`` is also tried against ngspice's source path, and from a copy two folders below the worktree it found the worktree's own old file. In pipe mode the load error did not stop ngspice, and the bench first failed on "no circuit loaded". The bench now voids the run on ngspice's load errors. Copies that run the bench must sit where that relative path leads nowhere.

Loop vectors in the wrong plot
   The first gm sweep of the trim search stopped with "RHS k + 1 invalid". After a transient the current plot is the transient's, so the loop counter went there and was lost when the first operating point opened a new plot. The sweep now starts with ``setplot const``.
