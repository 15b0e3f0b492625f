SAVIR design notes
==================

These notes keep the choices that were settled by simulation and every design failure met on the way, with its cause and fix. Unless a note says otherwise, a figure comes from ``signoff sim signoff/savir.toml BENCH --corner CORNER`` on the schematic netlists in ``cells/``. Scratch runs are named as such; they are not committed.

Core decisions
--------------

The bulk connection of M2 and the share of R2 in R were settled on the gm bench before anything is drawn. ``make decide`` reruns them in a scratch worktree with ``scripts/decide_core.py``, which rewrites the core's resistor as a flat string of ``res_high_po`` segments (w = 1 um) plus one ``res_generic_po`` section, keeps R at about 1.00 uA for each bulk connection (69.2 kOhm grounded, 83.2 kOhm with M2 in its own well), and runs the gm bench at tt, ss_cold and ff_hot. The run below was made with the first-cut bank and an interim start-up, before R was set for 1.00 uA; the 5% case read 2.535% at tt then, against 2.48% for the final netlist with its smaller R2.

.. list-table:: gm.drift_pct (%) from ``make decide``
   :header-rows: 1

   * - M2 bulk
     - segment
     - R2 share
     - tt
     - ss_cold
     - ff_hot
   * - VSS
     - 2 um
     - 0
     - 2.340
     - 2.307
     - 2.346
   * - VSS
     - 2 um
     - 5%
     - 2.535
     - 2.508
     - 2.539
   * - VSS
     - 2 um
     - 10%
     - 2.727
     - 2.707
     - 2.729
   * - VSS
     - 2 um
     - 20%
     - 3.114
     - 3.107
     - 3.133
   * - VSS
     - 5 um
     - 0
     - 2.965
     - 2.925
     - 2.996
   * - VSS
     - 5 um
     - 5%
     - 3.127
     - 3.094
     - 3.166
   * - VSS
     - 5 um
     - 20%
     - 3.616
     - 3.585
     - 3.666
   * - own well
     - 2 um
     - 0
     - 2.340
     - 2.286
     - 2.366
   * - own well
     - 2 um
     - 5%
     - 2.534
     - 2.489
     - 2.570
   * - own well
     - 2 um
     - 20%
     - 3.131
     - 3.085
     - 3.177
   * - own well
     - 5 um
     - 5%
     - 3.158
     - 3.077
     - 3.216

The two bulk connections differ by less than 0.05% of drift at every corner, and grounded bulks leave 5.5% of margin on the 8% row. M2 therefore stays on the grounded substrate, which also keeps the one-in-eight common-centroid array free of well spacing. Because both resistor TCs are positive, every step of R2 share adds drift (about 0.04% for each percent of share) and longer segments add more, since the zero-TC contact heads then hold a smaller part of R1. R1 is built of 2 um segments, and R2 is kept small. After R was set for 1.00 uA at tt, R2 holds about 3.5% of R (46 um of ``res_generic_po``), and the gm bench gives 2.45 to 2.48% at the three corners. The 3% stretch row is met on the schematic with an R2 share up to about 15%. Keeping it will need the extracted core to add less than 0.5% of drift, and the later R2 trim ladder to trim within that share.

Crossing runs
-------------

The blocks' own checks at crossings that no sign-off corner covers were run on scratch copies of a bench deck with the corner's parameter files swapped.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Result
   * - Sinks, ss, -40 C, 1.62 V, resistors low (0.94 uA)
     - spread from 0.35 to 1.2 V
     - 0.054%
   * - Sinks, ss_cold
     - spread from 0.35 to 1.2 V
     - 0.062%
   * - Start-up, ff, -40 C, 1.98 V, resistors high (core 0.70 uA)
     - sense sink against copy current
     - 417 nA against 1354 nA, a ratio of 0.31 (limit 0.5)
   * - Start-up, ss, 125 C, 1.62 V, resistors low
     - sense-node discharge after release
     - 5 ns after a 20 us hold, 0.23 us after a 100 ns pulse (limit 5 us)
   * - Start-up, ff_hot
     - injector leakage with the core running
     - 0.17 pA (limit 1 nA)

The copy current at the crossings was read from a copy of the start-up copy added in the scratch deck with its drain at VDD/2, because the copy in the running circuit sits in triode and carries exactly the sink current.

Design failures
---------------

Self-cascode too short
   In a scratch deck of the core alone, with VCP from an ideal source and a cascoded PMOS copy into the replica, the first self-cascodes on M1 and M2 (W = 64 um, L = 0.5 um) let the copy move 1.5% from 1.62 to 1.98 V at tt. The short channel raises their threshold and DIBL, so M2's drain still followed VBP. Cascodes of W = 128 um and L = 1 um (eight per M2) brought the change to 0.6% in that deck, and the supply bench now reads at most 0.57% at every corner and both temperature ends.

Fatal model bin
   The first sense sink used nfet W = 0.42 um, L = 20 um, whose ss bin has a negative Pclm, so ngspice stopped before the operating point at ss_cold. The same holds for pfet_01v8. The start-up now uses W = 0.5 um.

Sense sink stronger than the copy when cold
   With a four-device sink against a 1:1 copy, the sink carried 0.97 uA against 0.97 uA at tt and -40 C (an operating point in a scratch copy of the function deck, PD low). The injector stayed on, pushed 0.48 uA into VGN, and the supply bench read 40% from 1.62 to 1.98 V at -40 C, while the gm bench read 22% of drift. The sink is now a 16-device stack against a 2:1 copy (ratio 0.31 at the strongest crossing).

Sense node slow to discharge
   A 32-device stack switched from PDB at its bottom took 11.3 us to pull the sense node down at ss, 125 C, because its internal nodes charged up in power-down and had to drain through 640 um of channel. The PDB switch is now a short device at the top of the stack, so the rest stays drained in power-down and the release pulls the sense node down by charge sharing in about 5 ns.

Sense node kicked above VDD
   A long PDB-gated device coupled the PDB edge onto the sense node through its gate-drain capacitance and took it to 2.38 V on a 1.98 V supply. The L = 1 um switch reduces this to 2.03 V.

Slow PD buffer
   The first PD buffer gave a 5.25 ns PDB rise at ss_cold. The wider second version gives edges of 2 ns or less.

Thin sink margins
   The first bank's bottom sink devices kept only 45 mV of V_DS - V_DSsat, because narrow cascodes (W = 4 um, L = 1 um) took most of VCN as V_GS. Wider cascodes (W = 16 um) and bottom devices of W = 16 um, L = 20 um keep at least 137 mV at every corner.

Output mirror mismatch
   The first bank's NMOS pair of 16 um^2 alone gave about 1.2% of sigma, and whole-IP mismatch was 1.46%. Bottom devices of 320 um^2 and a reference copy of L = 20 um bring the 30-sample figure to 0.79% at tt.

Reference copy off by its length
   The L = 20 um reference copy ran 1.5% below the sources at M4's W/L, because the threshold depends on L between 12 and 20 um. Its width is 1.7% above the scaled value, which keeps the sinks within 0.2% of the sources at every corner.

Integration ringing
   With trapezoidal integration, output currents alternated by 1 to 2% from one time point to the next at ss_cold, so the powerdown bench read 58 to 80 us of settling for a core that had settled in 13 us. Every simulation now uses ``method=gear``.

PD edge inside the settling window
   The PD buffer answers a rising PD edge before the edge crosses half of VDD, so the end of a settling window that ran up to that crossing caught the next power-down and read 80 us at ff_hot. Each window now ends 100 ns before the next PD rise, and the powered-down state is read 100 ns before a release.

A power-down that powers nothing down
   The first powerdown bench measured only the settling after each release, so a PD pin with no effect passed both power-down rows. The bench now reports the largest output and the supply current at the end of the 20 us hold, two rows of the project's own configuration hold them to 10 nA and 500 nA, and no settle figures are printed when either is exceeded. The planted fault ``pd_input_on_vss`` covers it.

A core that never settles read as an error
   The settling measurement first raised an error for a waveform still outside its band at the end of the run. With the sense sink gated from VGN, the core at ff_hot creeps up on leakage after release, so the powerdown rows read as errors there instead of failures. Such a waveform now reads as the whole window, a lower bound that fails the 50 us limit.

Parameter named ln
   A scratch deck with ``.param ln=10`` failed with undefined model parameters, because ``ln`` is an ngspice function. Parameters in decks avoid function names.
