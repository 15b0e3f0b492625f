SAVIR design review
===================

The plan was reviewed before design by working concrete cases through it at the worst corners. A second review of the plan and the specification added two cases (11 and 12). The first build was then reviewed as netlists and waveforms and run beyond its own benches (cases B1 to B6), and the revised plan was worked by hand against the kit's model files (cases C1 to C3). The drawn build was reviewed last (cases D1 to D12), with the plan for its repairs and for the trim ladder (cases E1 to E5). The tables keep each case that held, how the design answers it, and the test or run that covers it. Benches are run with ``signoff sim signoff/savir.toml BENCH --corner CORNER`` on the schematic, and the whole set with ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - res_high_po (+5.14e-4/K body, zero-TC heads) and res_generic_po (+8.92e-4/K) have TCs of the same sign in the models that sign-off loads, so TC_R = 0 has no solution with both parts present. res_xhigh_po loses its body TC in ngspice.
     - misses the technique as written
     - The weighting target is the least replica-gm drift. R1 is built of 2 um segments so that the contact heads hold about 29% of R1. R2 keeps about 3.5% of R, which costs about 0.15% of drift. res_xhigh_po is not used.
     - gm bench at every corner (gm_drift); the R2-share and segment-length sweep in ``make decide``
   * - 2
     - The gm drift budget summed to 7.8% at 125 C against the 8% row, before R2.
     - misses gm_drift
     - Both bulk connections were simulated at every corner. Grounded bulks leave 5.5% of margin, so M2 stays out of a deep n-well.
     - gm bench at every corner; ``make decide``
   * - 3
     - M2's drain follows VBP and the supply, and DIBL moves the core current by 2 to 3% from 1.62 to 1.98 V.
     - misses supply
     - M1 and M2 carry self-cascodes on VGN and VGN2 (8 times their W/L, L = 1 um), which exist whenever VGN does.
     - supply bench at every corner, -40 and 125 C
   * - 4
     - At ss_cold and 1.62 V, a strong-inversion PMOS diode leaves VCP near 0 V and the PMOS mirror in triode.
     - blocks the product at ss_cold
     - M3/M4 run at gm/I near 11/V (W = 16 um, L = 12 um), the PMOS cascodes in weak inversion, and VCP stays at 0.17 V at ss_cold. The function bench prints every mirror and cascode margin.
     - function bench at ss_cold; supply bench at 1.62 V and -40 C
   * - 5
     - A PMOS mirror input from VDD puts a sink pin at 0.25 to 0.48 V at ss_cold, below the 0.5 V first budgeted.
     - misses function at ss_cold
     - Every deck loads each sink with a weak-inversion pfet_01v8 mirror input (W = 30 um, L = 1 um). The sinks are sized for 0.35 V of compliance.
     - function bench at every corner; sink bench at ss_cold
   * - 6
     - A loop probe at the top level opens a side path, and one inside the core opens M1's own diode loop.
     - the stability row is never shown
     - savir_core has a separate M2-gate port VGN2, joined to VGN in savir_top. The stability bench wires the leaf cells with a Tian probe between VGN and VGN2.
     - stability bench at every corner; the known answer 1/(1 + ln 8) = -9.8 dB in ``tests/test_benches.py``
   * - 7
     - R from the one-slope equation gives 1.1 to 1.2 uA.
     - misses iout
     - R was set from the simulated V_R (69 mV at tt) to about 68 kOhm.
     - function bench at tt (iout)
   * - 8
     - A sense sink gated from the core floats when the core is off, and one gated from a rail follows (VDD - V_T)^2.
     - misses powerdown_alive
     - The sense sink is a long NMOS stack gated from PDB, weaker than half the core current at the strongest crossing and able to discharge the sense node at the weakest.
     - startup and powerdown benches at every corner; the crossing runs in the design notes; the planted fault ``sense_sink_on_vgn``
   * - 9
     - A deep-n-well M2 conflicts with the one-in-eight common-centroid array.
     - risk to gm_drift after extraction
     - Grounded bulks were kept (case 2), so M1 and M2 share the substrate and the array needs no well spacing.
     - ``make decide``; LVS of the drawn core when it is drawn
   * - 10
     - A sweep from -40 C in 5 K steps never lands on 27 C.
     - risk to gm_drift
     - The gm bench adds 27 C to its grid, and the drift computation refuses a grid without it.
     - gm bench; ``tests/test_measure.py``
   * - 11
     - A PD pulse of about 10 ns takes VGN to VSS and VCP to VDD but barely lifts VBP. An uncascoded start-up copy then still carries most of the core current, keeps the sense node high and the injector off, and the core rests at zero.
     - misses powerdown_alive
     - The start-up copy is cascoded from VCP (a port added to savir_startup), so it conducts only when the core can.
     - powerdown bench with PD pulses of 1 ns, 10 ns, 100 ns and 1 us at every corner
   * - 12
     - With PD stuck inactive or the switches missing, the outputs stay at 1 uA through the hold, settle_us reads 0 and both power-down rows pass.
     - power-down never verified
     - At the end of the 20 us hold the powerdown bench requires every output below 10 nA and the supply current below 0.5 uA, and prints no figures otherwise.
     - powerdown bench; ``tests/test_measure.py``; the planted fault ``pd_input_on_vss``

First build
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Thirty fixed Monte Carlo seeds read sigma/mean 0.79% at tt, while 200 samples of the same bench read 1.13%. The claim that the 1% stretch row was met rested on the short run.
     - the stretch row was reported met
     - The locked mismatch rows take 200 samples, and the README reports the 200-sample figure. The sizing tool predicts sigma and is set beside that run.
     - ``signoff run signoff/savir.toml``, mismatch row at tt with 200 samples; ``make montecarlo``
   * - B2
     - R1 was drawn 1 um wide, which is not one of the kit's P+ poly widths and which Magic can't extract as res_high_po.
     - blocks the drawn core
     - R1 is 104 segments at the kit width 1.41 um and 1.5 um long, chosen on the gm bench against 2 and 3 um (design notes). R2 and R were set again for 1.00 uA.
     - ``make decide``; function and gm benches; LVS of savir_core in ``signoff/savir_drawn.toml``
   * - B3
     - Replica gm turned up by about 1% from 105 to 125 C at every corner.
     - risk to gm_drift and to the model
     - The cause is junction leakage of the n+ diffusions on VBP and on the M2 cascode node to the grounded substrate, which M4 carries and R does not. The M2 cascodes now keep their drains on shared inner strips, which leaves an upturn of 0.07 to 0.22%. The remaining leakage is physical and is recorded for the model.
     - gm bench at every corner; the leakage account in the design notes; the model's leakage term, from the pair block, on the model row
   * - B4
     - The iq and stability rows are upper limits, so a core that never runs passes both.
     - a dead core passes two rows
     - Both benches print no figure unless every output carries at least half its current.
     - planted faults ``pd_input_on_vdd`` (iq) and ``pdi_from_pd`` (stability); ``tests/test_measure.py``
   * - B5
     - Crossings that the sign-off corners leave out had been run for the bank and the start-up only.
     - corners not closed
     - Every block's shortest bench runs at the crossings, and each case is recorded.
     - ``make crossings``; crossing table in the design notes
   * - B6
     - Above about 100 kHz a supply ripple reaches the source currents up to about 16 times its relative size.
     - not a row, a risk for consumers
     - The supply rejection of a sink and of a source against frequency is measured from 10 Hz to 100 MHz and stated in the datasheet. ISRC0 crosses 0 dB between 0.1 and 3.2 MHz and ISNK0 between 5.6 and 12.6 MHz, and they reach +18 to +27 dB at 100 MHz on the extracted core. A circuit fix is later work.
     - ``make curves`` (psrr bench at tt, ss_cold and ff_hot); the datasheet's electrical characteristics

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The planned model used the form for M2 in its own well, I = n U_T ln K/R, which is about 27% high in gm for grounded bulks.
     - misses the model row
     - The model takes the grounded-bulk form I = (n/m) U_T ln K/R, with V_R and R taken from block simulations at several temperatures of each corner.
     - model row at every corner; ``tests/test_model.py``
   * - C2
     - A sensitivity to a group's threshold shifted as a whole cancels in ln K, and ngspice's .sens gives no usable delvto sensitivity on kit devices.
     - the sizing tool would shrink the matched devices
     - The sizing tool takes a finite difference for each flattened device and each resistor body and head, and sums the squares within each group. Each sigma comes from the kit's own mismatch expression.
     - ``tests/test_sizing.py`` (lone 1:8 pair, common shift of every device); ``make sizing`` beside ``make montecarlo``
   * - C3
     - The res_high_po contact heads carry no TC in the models that sign-off loads.
     - a silicon risk, no row fails
     - The gm sweep is run again with the kit's commented head TC for each segment length. The first build weighed it in its choice of 1.5 um segments. The resize for the gm drift chose 0.51 um segments, the least drift without the head TC, and with it they read 4.5 to 4.6% at every corner, inside the 8% row.
     - ``make decide`` (second run, ``--head-tc``); design notes

Drawn build
-----------

The drawn build, with savir_core and savir_startup extracted, was reviewed again as GDS, netlists and runs (cases D1 to D12), and the plan for its repairs and for the trim ladder was worked by hand against the kit's models (cases E1 to E5). D1 to D4 concerned the drawing of the core, and they were closed when every block was drawn again as a matched layout. The figures of the fixes come from ``signoff run signoff/savir.toml`` (extracted core) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - M3 and M4 shared one diffusion of four fingers, M3 at its two ends and M4 inside it, so the two devices saw different stress (SA and SB). The pfet card's stress terms give them about 1.9 mV apart, and a run with the drawn SA and SB moves ISNK at tt to 1.051 uA, past the iout row. Neither the schematic nor Magic's netlist carried SA and SB, so no run saw it.
     - breaks iout on silicon, unseen
     - Closed. Every finger of M3 and M4 and of the six copies of M4 in the bank and the cascode bias sits on its own 13.34 by 20.58 um diffusion, with SA = SB = 0.29 um, and M1's unit, its copies, M2's units, the sinks and their reference are drawn alike. The schematics list each matched finger's sa and sb as drawn. A mirror deck at tt reads I4/I3 = 0.978 with the old SA and SB and 1.000 with the new. The function bench at tt on scratch copies of the extraction with every matched finger's SA and SB added reads 1.0494 to 1.0497 uA on the old layout and 1.0001 to 1.0030 uA on the new one, and ``signoff sim signoff/savir.toml function --corner tt --schematic`` reads 1.0001 to 1.0010 uA with every block's sa and sb.
     - matched_sasb and schematic_sasb rows of ``signoff/savir_drawn.toml`` (``layout/stress.py`` on every matched group, within and across cells); planted fault ``mirror_finger_at_end``, which moves an M3 finger back to a diffusion end (both rows read 20.29 um); ``tests/test_layout.py``
   * - D2
     - Metal-2 tracks crossed the gates of three of the eight M2 units and the cascodes of some, while M1 and the other units had none, and the switching PDB coupled about 1.2 fF onto VGN2.
     - risk to mismatch and to the 1:8 ratio
     - Closed. The core's spines stand between the array and a column on its right, and no metal crosses a matched device in any leaf cell. The 1.24 fF from PDB to VGN2 is gone from the extraction. The macro's wires keep off every device above 20 um^2 of diffusion and every resistor.
     - gate_metal row of ``signoff/savir_drawn.toml``: at most 0.011 um^2 of metal over any named gate, the via landings on the start-up copy's strips
   * - D3
     - Much of the core's box held no shape: after the resize for the gm drift, the area beside the upper two array rows was empty, about 40% of the cell (43,880 um^2).
     - area
     - Closed. The resistor is folded into eight R1 rows and one R2 row beside the array and the mirror. The core is 130.1 by 171.7 um (22,341 um^2), and about 9% of its box lies more than 5 um from any shape (43% before, by the same measure).
     - core_area row of ``signoff/savir_drawn.toml``, tightened from 60,000 to 22,500 um^2
   * - D4
     - The resistor rows' end dummies were plain poly without implant or marker and floated, the marker and implant broke at each R2 slot, and R2 had no dummies.
     - risk to the R1 to R2 weighting that holds the drift
     - Closed. R1's 174 segments stand in eight rows at one 2.01 um pitch under one continuous P+ implant, nitride cut and resistor marker, each row ended by a P+ poly dummy of the segment's shape with both heads tied to VSS. R2's eight segments stand in one row between two generic-poly dummies tied to VSS.
     - LVS of savir_core (the 18 dummies extract as resistors shorted to VSS); the gm bench at every corner
   * - D5
     - The figures called extracted come from a capacitance-only extraction without SA, SB or wire resistance, while the README called them figures of the drawn layout.
     - a claim beyond its run
     - The README and the datasheet state what the extraction holds. ``make rc`` (outside CI) runs the function and gm benches on an RC extraction beside the sign-off one: 3.4 to 4.1% less current (0.963 uA at tt), mostly from the joints of the resistor string, and 0.07 to 0.10% less gm drift.
     - README and datasheet wording; ``make rc``; design notes (RC extraction)
   * - D6
     - VBP stops following VDD from about 2 kHz, so into quiet loads ISRC0 read -2.0 dB at 100 kHz, -0.1 dB at 1 MHz and +11.1 dB at 10 MHz at tt (the adopted circuit with the filter rows shorted).
     - a risk for the PLL and clock-buffer consumers
     - savir_bank filters its copies of VBP and VCP to VDD and of VCN to VSS through high-poly resistors, with a timed bypass and power-down pull-ups. With every block drawn and the trim ladder at code 00000, ISRC0 now reads -16.8, -26.1 and -4.8 dB there, and both outputs meet the project's own stretch rows at every corner (worst -14.9 dB at 100 kHz, ISRC0, -21.7 dB at 1 MHz, ISNK0, and -1.7 dB at 10 MHz, ISRC0, all at ss_cold).
     - psrr rows of the project's own (stretch) at every corner; startup and powerdown rows
   * - D7
     - The psrr bench tied the sink loads to the rippling VDD, so its ISNK0 figure measured the load.
     - a datasheet figure that measured the bench
     - The sink loads sit on their own quiet supply, and the bench prints each output pin's capacitance from a test current at 10 MHz (78 to 92 fF on a sink and 59 to 78 fF on a source with the drawn macro's routing, of which about half couples to the neighbouring output).
     - psrr bench in ``signoff/savir.toml``; ``tests/test_measure.py`` (pin capacitance known answer)
   * - D8
     - No wire load sat on VBP, VGN, the bank's VCP or the six outputs outside the drawn core.
     - figures without their loads
     - Estimated wire loads on VBP, VCP, VGN, VCN and the outputs, each with its basis. Once every block was drawn, the blocks' own loads gave way to their extraction, and the routing between blocks in savir_top and the stability bench to the capacitance between each pair of nets in the drawn macro's extraction (``scripts/routing_loads.py``).
     - every bench through savir_top; design notes (Routing loads)
   * - D9
     - ISRC0's reference load was one 32/2 um NMOS, not a copy of the replica.
     - minor
     - The load is a copy of the replica's two fingers with their junction areas, 2 x 20.5/5.13 um since the resize.
     - function, psrr and stability benches; the model bench through ``benches/include/dut.sp``
   * - D10
     - Nothing guarded the model's gm: with n doubled in the fit, the model's gm error read 50% while the model row and every test passed, because n cancels in n/m. A sign slip in the supply fit also passed.
     - a model figure that can't fail
     - The fit is split into functions with known-answer tests on synthetic block tables, in which a factor of 2 or a sign slip in n, m, the resistor TCs, the leakage or the supply term fails. The project's own row model_gm holds the model's gm error to at most 0.25% at every corner (0.036 to 0.054%).
     - ``tests/test_model.py``; model_gm row
   * - D11
     - The lowest end current with one dead output among five live ones, the resistor group's sigma, a parameter file with an unknown, a repeated or a non-finite entry, and a nan in a table could each be broken with every test passing.
     - a test that can't fail
     - A case for each, in both orders where a pick is made.
     - ``tests/test_measure.py`` (lowest end current with one dead output, both orders; nan and inf in a table); ``tests/test_sizing.py`` (resistor group sigma against its hand formula); ``tests/test_model.py`` (bad parameter files)
   * - D12
     - Replica gm drifted monotonically, +1.2% at -40 C to -2.7% near 115 C, as much as a plain PTAT cell's on the same load, with M1 and the replica at an inversion coefficient of about 0.3.
     - the product's distinguishing figure equals a peer's
     - The drift was taken apart term by term (resistor TC, loop, leakage, slope factor, replica inversion). In this kit a deeper inversion level drifted more, so the core moved the other way: M1, M2 and the replica at W/L 8 and L = 5.13 um, 16x self-cascodes, and R1 in 174 segments of 1.41 by 0.51 um whose zero-TC heads carry 56% of R1. The drift is now 1.42, 1.34 and 1.48% at tt, ss_cold and ff_hot, and the project's own stretch row at 1.5% is met.
     - gm bench at every corner with the gm_drift_goal row; ``scripts/drift_terms.py``; design notes (gm drift, term by term)
   * - E2
     - An inversion coefficient of 0.1 needs about three times the unit W/L, and at the same area the self-cascodes and the junction area on VBP and n2 grow about three times, so the leakage term would exceed the whole 1.5% goal at 125 C.
     - the drift fix undoes itself
     - Leakage is a term of its own in the drift table. Scratch runs at W/L 32 and 48 drifted more, with 2.3 and 3.4% of leakage lift at 125 C, so the core stops where the terms balance, at W/L 8. The 16x self-cascodes keep their drains on shared inner strips and carry 12.3 nA at 125 C, which lifts gm by 1.2 to 1.6% there.
     - the drift table in the design notes; gm at every corner
   * - E3
     - xncp in the cascode bias was a single device, not a copy of M1, so a resized M1 would starve the VCP branch and leave the PMOS mirror about 0.1 V of V_SD at the worst corner.
     - blocks the product at ss_cold
     - xncp is an exact copy of the M1 composite (two 20.5/5.13 um fingers under a 16x self-cascode), so it scales with it. The worst margin of any mirror or cascode outside M1 and M2 over the 14 crossings is 57.6 mV, on that copy's cascode.
     - function and headroom benches at ss_cold; ``make crossings``
   * - E4
     - A 1 MOhm filter on the bank's 7.7 pF of gate settles in about 56 us from VDD, past the 50 us rows.
     - breaks startup_settle and powerdown_settle
     - A transmission gate bypasses the bp and cp resistors until a timer, charged from a copy of the sinks' reference, runs out 53 to 73 us after a release, with the outputs within 0.04% of their value 2 us after the opening. The bypass still does not conduct between about 0.75 and 1.2 V at ss_cold, and with the resized core the settling was 1.1 us slower than before at ss_cold. The start-up injector at L = 0.5 um now charges VGN twice as fast, and the settle times read 38.2 us from a ramp and 25.5 us from a release at ss_cold on the drawn macro, against 38.9 and 26.1 us before the filter.
     - startup and powerdown rows at every corner; design notes (Settling with the filter)
   * - E6
     - A power-off left the bypass timer charged, so the next ramp settled in 133 us.
     - breaks settling
     - SN empties the timer at a start and a diode drains it at power-off (36.5 us).
     - startup_cycle rows; fault timer_reset_missing
   * - E1
     - A trim switch of about 0.2% of R, with up to four on at a mid code, brings a triode resistance that rises about 0.4%/K and falls 27% over the supply range, which would move gm by a further 0.3% at 125 C and the supply figure by 0.2%.
     - breaks the TC balance at other codes; eats the supply margin
     - Each trim segment is shorted by an NMOS switch of eight 15/0.15 um fingers at the VSS end of R, where its gate drive is full, so the switches together carry at most 0.095% of R (at 10000, ff, 125 C; 0.036% at code 00000 at tt). TRIM4's 40 segments are split into two halves with a switch each, so the off switches' leakage at 125 C takes 0.006 to 0.009% of R at code 00000 and 0.03 to 0.04% at 01111. The trim bench prints the gm drift and the supply change at 00000, at the chosen code, at 11111, 10000 and 01111: 1.29 to 1.63% and 0.458 to 0.491% over the three corners.
     - trim bench at every corner (``signoff run signoff/savir.toml``), with the trim_gm_drift row and its 1.5% stretch row; design notes (Trim ladder)
   * - E5
     - The spread needs R to move -14.4 to +20.2%. Steps of 1.3% about the middle fall short at the top, the segment quantises the step, and blank fuses (00000) at one end of the range would fail the untrimmed row.
     - misses the trim goal; breaks iout at the blank code
     - The code is two's complement, so 00000 is the untrimmed design (R within 0.001% of the untrimmed string on the schematic, and I_out unchanged on the extraction). An R1 segment is 395 Ohm (0.57% of R), so a step is 2.5 segments in series-parallel, 1.41 to 1.44% of R, and the range runs from -22.7% (10000) to +21.3% (01111). The trim search brings every output within 0.64% of 1.00 uA at the three corners, and over 200 mismatch samples at tt every one of the 1,200 outputs lies within 2%.
     - trim_iout row at every corner; ``make trim`` (200 samples at tt); planted fault ``trim_bits_swapped``
