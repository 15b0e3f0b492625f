SAVIR design review
===================

The plan was reviewed before design by working concrete cases through it at the worst corners. A second review of the plan and the specification added two cases (11 and 12). The first build was then reviewed as netlists and waveforms and run beyond its own benches (cases B1 to B6), and the revised plan was worked by hand against the kit's model files (cases C1 to C3). The tables keep each case that held, how the design answers it, and the test or run that covers it. Benches are run with ``signoff sim signoff/savir.toml BENCH --corner CORNER`` on the schematic, and the whole set with ``make test``.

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
     - The gm sweep was run once with the kit's commented head TC for each segment length, and the result was weighed in the choice of 1.5 um segments.
     - ``make decide`` (second run, ``--head-tc``); design notes

Drawn build: supply rejection and wire loads
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D6
     - VBP stops following VDD from about 2 kHz, so into quiet loads ISRC0 read -2.1 dB at 100 kHz, -0.5 dB at 1 MHz and +10.6 dB at 10 MHz at tt.
     - a risk for the PLL and clock-buffer consumers
     - savir_bank filters its copies of VBP and VCP to VDD and of VCN to VSS through high-poly resistors, with a timed bypass and power-down pull-ups. ISRC0 now reads -17.8, -28.1 and -4.3 dB there.
     - psrr rows of the project's own (stretch) at every corner; startup and powerdown rows
   * - D7
     - The psrr bench tied the sink loads to the rippling VDD, so its ISNK0 figure measured the load.
     - a datasheet figure that measured the bench
     - The sink loads sit on their own quiet supply, and the bench prints each output pin's capacitance from a test current at 10 MHz.
     - psrr bench in ``signoff/savir.toml``; ``tests/test_measure.py``
   * - D8
     - No wire load sat on VBP, VGN, the bank's VCP or the six outputs outside the drawn core.
     - figures without their loads
     - Estimated wire loads on VBP, VCP, VGN, VCN and the outputs in savir_top, savir_bank and savir_cascode_bias, and in the stability bench's wiring, each with its basis.
     - every bench through savir_top; design notes
   * - D9
     - ISRC0's reference load was one 32/2 um NMOS, not the replica's two 18.69/2.34 um fingers.
     - minor
     - The load is a copy of the replica's fingers with their junction areas.
     - function, psrr and stability benches; the model bench through ``benches/include/dut.sp``
   * - E4
     - A 1 MOhm filter on the bank's 7.7 pF of gate settles in about 56 us from VDD, past the 50 us rows.
     - breaks startup_settle and powerdown_settle
     - A transmission gate bypasses the bp and cp resistors until a timer, charged from a copy of the sinks' reference, runs out 39 to 54 us after a release. The settle times still read 0.2 to 0.4 us above their earlier figures, because the bypass does not conduct between about 0.75 and 1.2 V at ss_cold.
     - startup and powerdown rows at every corner; design notes (Settling with the filter)
