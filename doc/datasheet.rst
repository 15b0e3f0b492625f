SAVIR constant-gm bias reference
================================

SAVIR is a bias reference IP for SKY130 (sky130A) that delivers four 1.00 uA current sinks and two 1.00 uA current sources from a 1.62 to 1.98 V core supply over -40 to 125 C. Its current is set so that a transistor matched to the core's M1 keeps a nearly constant transconductance over temperature. Use it to bias amplifiers, PLLs, clock buffers and sensor front ends whose speed or gain depends on gm rather than on an absolute current. A pin-set trim code moves every output in steps of about 1.4% to bring it within 2% of 1.00 uA at 27 C (see Trim). Every figure in this datasheet is taken before trim, at code 00000, except in the Trim section.

Inside, a beta-multiplier in moderate inversion (M1, and M2 of eight units of M1, under a cascoded PMOS mirror) sets I = V_R/R, with V_R = (n/m) U_T ln 8 on a composite resistor of ``res_high_po`` and ``res_generic_po`` segments. A device matched to M1 then has gm = I/(n U_T) = ln 8/(m R). A cascoded output bank copies the core current to the six outputs. One source is meant to feed the replica of M1 at VGM, so that the gm that SAVIR holds can be measured or mirrored.

Pins
----

SAVIR is one macro, savir_top, of 374.1 by 214.5 um. Every pin is a met4 stub of 0.4 by 1.0 um at the lower edge, at 1 um pitch from the lower left corner, and the LEF abstract (``build/lef/savir_top.lef`` from ``make layout``) gives each pin's rectangle. The x position below is the stub's centre from the macro's left edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Edge, layer, position
     - Description
   * - VDD
     - supply
     - lower edge, met4, x = 14.25 um
     - core supply, 1.62 to 1.98 V
   * - VSS
     - supply
     - lower edge, met4, x = 13.25 um
     - ground, also the substrate tie
   * - PD
     - input
     - lower edge, met4, x = 12.25 um
     - power-down, active high, 1.8 V CMOS. High turns every output off and holds the core at zero.
   * - ISNK0
     - output
     - lower edge, met4, x = 11.25 um
     - 1.00 uA current sink into SAVIR
   * - ISNK1
     - output
     - lower edge, met4, x = 10.25 um
     - 1.00 uA current sink into SAVIR
   * - ISNK2
     - output
     - lower edge, met4, x = 9.25 um
     - 1.00 uA current sink into SAVIR
   * - ISNK3
     - output
     - lower edge, met4, x = 8.25 um
     - 1.00 uA current sink into SAVIR
   * - ISRC0
     - output
     - lower edge, met4, x = 7.25 um
     - 1.00 uA current source out of SAVIR
   * - ISRC1
     - output
     - lower edge, met4, x = 6.25 um
     - 1.00 uA current source out of SAVIR
   * - VGM
     - analog
     - lower edge, met4, x = 5.25 um
     - drain and gate of the replica of M1. Strap ISRC1 to VGM.
   * - TRIM0
     - input
     - lower edge, met4, x = 4.25 um
     - trim code, least significant bit, static 1.8 V CMOS (see Trim)
   * - TRIM1
     - input
     - lower edge, met4, x = 3.25 um
     - trim code, static 1.8 V CMOS
   * - TRIM2
     - input
     - lower edge, met4, x = 2.25 um
     - trim code, static 1.8 V CMOS
   * - TRIM3
     - input
     - lower edge, met4, x = 1.25 um
     - trim code, static 1.8 V CMOS
   * - TRIM4
     - input
     - lower edge, met4, x = 0.25 um
     - trim code, sign bit, static 1.8 V CMOS. Tie every TRIM pin low for the untrimmed design.

.. image:: plots/savir_top_layout.png
   :width: 100%

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 125
     - C
   * - Sink pin voltage (ISNK0 to ISNK3), for the stated accuracy
     - 0.35
     - 1.2
     - V

Load each sink with a weak-inversion PMOS mirror input (``pfet_01v8``, W/L of 30 or more, diode-connected to VDD), the input that the characterisation uses. Load each source with an NMOS diode of the replica's size (``nfet_01v8``, two 20.5 um fingers at L = 5.13 um) or a circuit of similar impedance. Keep ISRC1 strapped to VGM, even if VGM is not used, so that the source stays in its operating region. Drive PD through a real CMOS output. The source compliance has not been swept, so the figures below hold for a source pin near 0.5 V, where the NMOS diode load puts it.

Operation
---------

When PD falls, the sense sink in the start-up re-arms its injector, which lifts the core out of its zero-current state. Once the core current wins against the sense sink, the injector turns off with no gate drive, so it adds less than 1 nA to the core at 125 C (0.012 nA at ff_hot, kick bench of ``signoff run signoff/savir_drawn.toml``, extracted start-up). The outputs settle to within 1% of their final value in at most 38.3 us from the start of a 10 us supply ramp, and in at most 36.5 us when the ramp follows 1 us to 1 ms at 0 V with PD low, and in at most 25.6 us from the PD release edge, at every corner (startup, startup_cycle and powerdown benches of ``signoff run signoff/savir.toml``, every block extracted). The bank's filters are bypassed during a start. PD and the start-up's sense node empty the bypass timer, and a diode drains it while VDD is off, so a power-off does not leave it part-charged.

While PD is high, VGN and VGN2 are pulled to VSS, VBP and VCP to VDD and VCN to VSS, so every output carries at most 0.32 nA and the supply at most 12.2 nA at ff_hot (powerdown bench of ``signoff run signoff/savir.toml``, extracted core). A PD pulse as short as 1 ns is followed by a clean restart (the same bench's pulses of 1 ns to 1 us).

Electrical characteristics
--------------------------

Every figure is taken before trim, with every TRIM pin low (code 00000). The corners are tt (tt devices, typical resistors, 1.8 V, 27 C), ss_cold (ss devices, resistors and capacitors high, 1.62 V, -40 C) and ff_hot (ff devices, resistors and capacitors low, 1.98 V, 125 C). Min, typ and max are the least, the tt value and the greatest over these three corners unless the condition says otherwise. Where a bench gives several values at one corner (six outputs, two temperature ends), min is the least of all of them and typ and max are the worst at tt and over the corners. The source of a figure is "extracted" where every block is simulated from the Magic extraction of its drawn layout, with estimated loads on the routing between blocks, which is how ``signoff run signoff/savir.toml`` simulates every figure. That extraction holds the drawn devices and their capacitance only, with no wire resistance and no SA and SB (the distances of each finger to its diffusion's ends, which set its stress). Every matched finger is drawn with the same SA and SB as its partners, so the stress shifts them alike. An RC extraction of the core and the start-up as drawn before their matched layout (``make rc``) read 3.4 to 4.1% less output current at every corner (0.963 uA at tt), mostly from the wiring of the resistor string, and 0.07 to 0.10% less gm drift. Run names give the command.

.. list-table::
   :header-rows: 1
   :widths: 26 18 8 8 8 6 12 22

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Output current, each output
     - tt, 1.8 V, 27 C
     - 0.99997
     - 1.0000
     - 1.0000
     - uA
     - extracted
     - ``signoff run signoff/savir.toml``, function bench
   * - Output current, each output
     - over the three corners
     - 0.718
     - 1.000
     - 1.486
     - uA
     - extracted
     - ``signoff run signoff/savir.toml``, function bench
   * - Output copy error against the mean of the six
     - over the corners
     -
     - 0.003
     - 0.022
     - %
     - extracted
     - ``signoff run signoff/savir.toml``, function bench
   * - Replica gm at 27 C
     - at each corner's process and supply
     - 20.4
     - 23.0
     - 26.4
     - uS
     - extracted
     - ``signoff run signoff/savir.toml``, gm bench
   * - Replica gm drift, -40 to 125 C, against 27 C
     - at each corner's process and supply
     - 1.346
     - 1.427
     - 1.490
     - %
     - extracted
     - ``signoff run signoff/savir.toml``, gm bench
   * - Model against transistors, largest I_out difference
     - -40 to 125 C, ISNK0
     - 0.221
     - 0.221
     - 0.243
     - %
     - model, extracted
     - ``signoff run signoff/savir.toml``, model bench
   * - Output current change, 1.62 to 1.98 V
     - at -40 C and 125 C, each output
     - 0.18
     - 0.47
     - 0.49
     - %
     - extracted
     - ``signoff run signoff/savir.toml``, supply bench
   * - Output current mismatch, sigma/mean of ISNK0
     - tt, 200 samples
     -
     - 0.792
     -
     - %
     - extracted
     - ``signoff run signoff/savir.toml``, mismatch bench
   * - Sink current spread, pin at 0.5 to 1.2 V
     - ss_cold
     -
     -
     - 0.045
     - %
     - extracted
     - ``signoff run signoff/savir.toml``, sink bench
   * - Sink compliance floor, where a sink leaves a 2% band
     - 14 crossings of process, supply, temperature and resistors
     - 0.125
     -
     - 0.215
     - V
     - schematic
     - ``make crossings``, sink_floor bench
   * - Supply current, outputs excluded
     - over the corners
     - 3.73
     - 5.18
     - 7.63
     - uA
     - extracted
     - ``signoff run signoff/savir.toml`` (tt), ``signoff sim signoff/savir.toml iq --corner ss_cold,ff_hot``
   * - Supply current, PD high
     - end of a 20 us hold
     - 0.163
     - 0.205
     - 12.2
     - nA
     - extracted
     - ``signoff run signoff/savir.toml``, powerdown bench
   * - Output current, PD high
     - end of a 20 us hold, each output
     -
     - 0.004
     - 0.32
     - nA
     - extracted
     - ``signoff run signoff/savir.toml``, powerdown bench
   * - Settling after a 10 us supply ramp, to 1%
     - from the ramp start
     - 28.8
     - 32.3
     - 38.2
     - us
     - extracted
     - ``signoff run signoff/savir.toml``, startup bench
   * - Settling after a power cycle, to 1%
     - from the start of a 10 us ramp after 1 us, 100 us and 1 ms at 0 V, PD low, worst of the three
     - 28.8
     - 33.0
     - 36.5
     - us
     - extracted
     - ``signoff run signoff/savir.toml``, startup_cycle bench
   * - Settling after a PD release, to 1%
     - from the release edge, worst over PD pulses of 1 ns to 20 us
     - 16.4
     - 20.0
     - 25.5
     - us
     - extracted
     - ``signoff run signoff/savir.toml``, powerdown bench
   * - Core loop gain, peak magnitude
     - 1 Hz to 1 GHz
     - -9.28
     - -9.19
     - -9.08
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, stability bench
   * - Supply rejection of ISNK0, 20 log10 of (dI/I)/(dVDD/VDD)
     - 10 Hz, quiet load
     - -41.2
     - -36.5
     - -31.8
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISNK0
     - 100 kHz
     - -19.7
     - -17.9
     - -16.3
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISNK0
     - 1 MHz
     - -27.4
     - -24.2
     - -21.7
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISNK0
     - 10 MHz, routing couplings of 1 fF or more only
     - -24.2
     - -21.5
     - -19.5
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISNK0
     - 100 MHz, routing couplings of 1 fF or more only
     - -12.3
     - -11.9
     - -11.9
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISRC0, 20 log10 of (dI/I)/(dVDD/VDD)
     - 10 Hz, quiet load
     - -41.2
     - -36.5
     - -31.8
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISRC0
     - 100 kHz
     - -18.9
     - -16.8
     - -14.9
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISRC0
     - 1 MHz
     - -29.1
     - -26.1
     - -23.3
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISRC0
     - 10 MHz, routing couplings of 1 fF or more only
     - -8.5
     - -4.8
     - -1.7
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Supply rejection of ISRC0
     - 100 MHz, routing couplings of 1 fF or more only
     - +14.9
     - +18.1
     - +20.5
     - dB
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Output capacitance, ISNK0 to ISNK3, each
     - at 10 MHz, without the load
     - 78.7
     - 91.5
     - 92.9
     - fF
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Output capacitance, ISRC0 and ISRC1, each
     - at 10 MHz, without the load
     - 58.1
     - 78.9
     - 79.1
     - fF
     - extracted
     - ``signoff run signoff/savir.toml``, psrr bench
   * - Output current noise density, ISNK0
     - 1 kHz
     - 2.54
     - 2.99
     - 3.64
     - pA/sqrt(Hz)
     - extracted
     - ``make curves``, noise bench
   * - Output current noise, ISNK0
     - rms, 10 Hz to 100 MHz
     - 4.61
     - 5.92
     - 7.82
     - nA
     - extracted
     - ``make curves``, noise bench
   * - Output current noise density, ISRC0
     - 1 kHz
     - 2.12
     - 2.48
     - 3.02
     - pA/sqrt(Hz)
     - extracted
     - ``make curves``, noise bench
   * - Output current noise, ISRC0
     - rms, 10 Hz to 100 MHz
     - 3.73
     - 4.56
     - 5.81
     - nA
     - extracted
     - ``make curves``, noise bench

The output current runs roughly proportional to absolute temperature and follows the resistor corner, so it is 0.72 uA at ss_cold and 1.49 uA at ff_hot. It is the gm of a matched device, not the current, that SAVIR holds. The mismatch figure comes from 200 fixed-seed Monte Carlo samples at tt (95% confidence interval 0.768 to 0.936%). The sizing tool predicts 0.830% for the same output (``make sizing``).

SAVIR passes its PMOS bias lines to the outputs through on-chip low-pass filters to VDD (a corner near 10 kHz for the copies of the core's mirror gate), so into the loads named above a supply ripple reaches the outputs at least 14.8 dB below its own relative size at 100 kHz and 21.6 dB below it at 1 MHz, at every corner (psrr bench of ``signoff run signoff/savir.toml``, extracted core). ISRC0 reads -1.7 to -8.5 dB at 10 MHz and crosses 0 dB above it. Above 1 MHz these figures come from the routing couplings of 1 fF or more between top-level nets. The macro's own extraction also holds smaller couplings of the output trunks to the bias lines, and reads worse rejection there. The filters are bypassed for 53 to 73 us after a PD release, and for about as long after the core starts at a supply ramp, so they do not slow the start. Above about 10 MHz a source's own drain junction to its n-well carries the ripple straight to the pin, so ISRC0 and ISRC1 reach +14.9 to +20.5 dB at 100 MHz, which no bias filter can remove. Filter VDD where a consumer needs clean bias there. The sinks' figures hold only while the load's own supply is quiet. A load on the rippling VDD drives the sink pin through the output capacitance above, and the rejection is then the load's. The filter resistors add their thermal noise below the filters' corners, which raises the noise density at 1 kHz, while the rms noise over the band falls. The rejection and the capacitance come from the drawn blocks' extraction, joined by the couplings of 1 fF or more between top-level nets that the macro's extraction gives. Most of an output's capacitance is its trunk in the macro, and about half of that couples to the neighbouring output's trunk.

Trim
----

Untrimmed, the output current at 27 C follows the resistor corner (about -12% at ss_cold and +16% at ff_hot) and the mismatch, so replica gm at 27 C spans about 20.4 to 26.4 uS over the three corners. The five TRIM pins set a code that moves R, and with it every output and replica gm, in steps of about 1.4%. The code is read as two's complement, c = -16 TRIM4 + 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0, and a larger c gives a larger R and a smaller current. Code 00000 (c = 0, every pin low, as blank fuses give it) is the untrimmed design, which every other section of this datasheet describes. The range runs from 10000 (c = -16, R about 23% lower) to 01111 (c = +15, R about 21% higher).

.. list-table:: code table at tt, 1.8 V, 27 C (``signoff sim signoff/savir.toml function gm --corner tt --at trimN=B``, every block extracted, on the build before the bank's timer reset from SN)
   :header-rows: 1

   * - Code (c)
     - R against 00000 (%)
     - Every output (uA)
     - Replica gm (uS)
   * - 10000 (-16)
     - -22.7
     - 1.3114 to 1.3115
     - 29.64
   * - 10100 (-12)
     - -17.0
     - 1.2170
     - 27.64
   * - 11000 (-8)
     - -11.4
     - 1.1350
     - 25.89
   * - 11100 (-4)
     - -5.7
     - 1.0633 to 1.0634
     - 24.35
   * - 11111 (-1)
     - -1.4
     - 1.0153
     - 23.31
   * - 00000 (0)
     - 0
     - 0.99998 to 1.00003
     - 22.97
   * - 00001 (+1)
     - +1.4
     - 0.98539 to 0.98543
     - 22.66
   * - 00100 (+4)
     - +5.7
     - 0.94376 to 0.94380
     - 21.75
   * - 01000 (+8)
     - +11.4
     - 0.89337 to 0.89341
     - 20.64
   * - 01100 (+12)
     - +17.0
     - 0.84810 to 0.84813
     - 19.65
   * - 01111 (+15)
     - +21.3
     - 0.81708 to 0.81711
     - 18.96

To trim a part:

1. Tie the TRIM pins to the code of the fuses or register bits, with every pin static and driven to VDD or VSS by a CMOS output, and hold SAVIR powered up with PD low.
2. At 27 C and the part's supply, measure every output (each sink into a current meter held at 0.5 to 1.2 V, each source into the replica-sized load) with code 00000, and take their mean.
3. Each step of c moves the current by about -1.4%, so start from c = round((I_mean/1.00 uA - 1)/0.014), measure, and step c by one toward 1.00 uA until the mean crosses it. Keep the code whose mean is nearest to 1.00 uA.
4. Blow the fuses or store the code. The code holds over temperature and supply, because every trim step is made of the same resistor segments as R.

The table gives the trimmed figures of ``signoff run signoff/savir.toml`` (trim bench, every block extracted), in which the bench searches the code at 27 C with each corner's process, resistors and supply. These are figures after trim.

.. list-table:: after trim, trim bench
   :header-rows: 1

   * - Corner
     - Code (c)
     - Untrimmed error
     - Trimmed outputs against 1.00 uA
     - Replica gm against tt at 00000
     - gm drift, -40 to 125 C, at the code
     - Supply change at the code
   * - tt
     - 00000 (0)
     - -0.00003%
     - -0.002 to +0.003%
     - +0.0002%
     - 1.427%
     - 0.471%
   * - ss_cold
     - 11000 (-8)
     - -11.60%
     - +0.299 to +0.312%
     - +0.24%
     - 1.392%
     - 0.488%
   * - ff_hot
     - 01011 (+11)
     - +15.71%
     - -0.636 to -0.632%
     - -0.55%
     - 1.427%
     - 0.458%

Over 200 mismatch samples at tt (``make trim``, trim bench, every block extracted, on the build before the bank's timer reset from SN was added), the search chose c = -1, 0 and +1, and every one of the 1,200 outputs lay within 2% of 1.00 uA after trim, from -1.80 to +1.74%. That run holds the process at tt, so it shows what mismatch leaves after trim. The search reads the mean of the six outputs. A code chosen on one output alone leaves the others off by their copy mismatch, and can put one of them outside 2%. The gm drift at the trimmed code stays within the 8% of the untrimmed specification at every corner, and over the five codes that the bench reports at each corner (00000, the chosen code, 11111, 10000 and 01111) it spans 1.29 to 1.63%, highest at 10000 at ff_hot.

The Verilog-A model takes the TRIM pins and carries R at every code (see Behavioural model).

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` from the runs of ``make plots``, with savir_core and savir_startup simulated from their extraction and the other blocks from their schematic. The plots below were drawn by ``make plots`` before the bank's timer reset and its SN port were added, and were not drawn again for this build. On the extracted blocks that change moved the startup and powerdown settle times by less than 0.4 us.

.. image:: plots/iout_temperature.png
   :width: 80%

ISNK0 against temperature at each corner, transistors (extracted core) and model (model bench).

.. image:: plots/gm_temperature.png
   :width: 80%

Replica gm against temperature, relative to the transistors' 27 C value at each corner (gm and model benches).

.. image:: plots/iout_supply.png
   :width: 80%

Output current of ISNK0 and ISRC0 against VDD at -40 and 125 C, relative to its 1.80 V value (supply bench).

.. image:: plots/release.png
   :width: 80%

ISNK0 after a 10 us supply ramp and after the release of a 20 us PD hold (startup and powerdown benches).

.. image:: plots/mismatch_histogram.png
   :width: 80%

ISNK0 over 200 Monte Carlo samples at tt, with normal curves of the samples' own sigma and of the sizing tool's prediction (mismatch bench, ``make sizing``).

.. image:: plots/psrr.png
   :width: 80%

Relative supply rejection of ISNK0 and ISRC0 into quiet loads, 10 Hz to 100 MHz (psrr bench of ``signoff/savir.toml``).

.. image:: plots/noise.png
   :width: 80%

Output current noise density of ISNK0 and ISRC0 from ``.noise`` (noise bench of ``curves/savir_curves.toml``).

Behavioural model
-----------------

``model/savir.va`` is a Verilog-A model of SAVIR for system simulation. Compile it with OpenVAF and load it in ngspice as an OSDI device (``pre_osdi savir.osdi``, an instance name that starts with N). Its pins are savir_top's, in the same order (VDD, VSS, PD, ISNK0 to ISNK3, ISRC0, ISRC1, VGM, TRIM0 to TRIM4), so you can drop it in place of the transistors. A TRIM pin reads as 1 above VDD/2. The model gives the output currents and the replica gm against temperature, supply and trim code from the equations of the core:

.. code-block:: text

   I_out = (V_R/R + I_leak) (1 + k_sup (VDD - 1.8 V))
   V_R   = (n/m) U_T ln(K I_0/(I_0 - I_leak)),  I_0 = (n/m) U_T ln K / R + I_leak
   R     = R1 (T) (1 + sum of w_i (T) b_i) + R2 (T),  each with its own tc1 and tc2
   n, m  scaled by (1 + (level + level_t dT) ln(R(00000)/R)) away from code 00000
   gm    = I_out/(n U_T)

The parameters of each corner come from block simulations (the resistor string, the core against supply, the replica and the M1/M2 pair at forced equal currents) and never from the output current that the model is compared with. ``make model`` makes them at tt, and ``signoff run signoff/savir.toml`` at every corner. The model carries the junction leakage that M4 carries and R does not (I_leak, about 12 nA at 125 C, doubling every 9.2 K), so it follows the gm upturn above 110 C. Without that term it would fall up to 1.4% below the transistors at 125 C. With it, the model's output current lies within 0.25% of the transistors over -40 to 125 C at every corner, and its gm within 0.07% (model bench of ``signoff run signoff/savir.toml``, against the extracted blocks). Its largest remaining error is the bank's copy ratio, which the model takes as exact. The weight w_i of each trim bit is fitted from the resistor string at every code, and n and m carry the change of inversion level with the trimmed current. At the ends of the code range, 10000 and 01111, the model's output current lies within 0.34% of the transistors and its gm within 0.16% at every corner (model bench, recorded without a row).

The model leaves out the start-up, the power-down dynamics, the quiescent current, noise, mismatch, the supply rejection above DC and the copy errors between outputs. Use the transistor netlists for those. Records longer than the sign-off sweeps, such as fine grids of temperature and supply, should come from the model.

Resistor head TC
----------------

The contact heads of ``res_high_po`` carry no temperature coefficient in the kit's models that characterise SAVIR, while the kit's own commented head card gives them tc1 = -4.3e-4/K and tc2 = +12e-6/K^2 about 30 C. The heads hold about 56% of R1. With that head TC, the gm drift over -40 to 125 C is about 4.5 to 4.6% at every corner instead of 1.3 to 1.5% (``make decide``, schematic), which still meets the 8% limit of the specification.

Layout
------

Every block of SAVIR is drawn, and the macro savir_top places the five leaf cells and routes them. Every cell passes the kit's DRC in KLayout and in Magic and matches its schematic in Netgen, and the macro's LEF abstract passes its check (``signoff run signoff/savir_drawn.toml``). The LEF covers met1 to met3 over the whole macro with obstructions and met4 everywhere except around the pins, so route over SAVIR on met5 only.

.. list-table:: drawn cells, wells and guard rings included
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um^2)
   * - savir_top, the macro
     - 374.1 by 214.5
     - 80,237
   * - savir_core, with the trim ladder
     - 130.1 by 180.3
     - 23,449
   * - savir_bank
     - 195.5 by 114.4
     - 22,369
   * - savir_cascode_bias
     - 43.8 by 53.5
     - 2,346
   * - savir_startup
     - 29.2 by 40.9
     - 1,194
   * - savir_pd
     - 3.7 by 7.9
     - 29.4

.. image:: plots/savir_core_layout.png
   :width: 100%

The core above holds the M1/M2 array, a 3 by 3 common-centroid group of equal units with M1 in the centre, the PMOS mirror with every finger of M3 and M4 on its own diffusion, and R1 and R2 in rows at one pitch under one marker, with dummies tied to VSS. Every finger that must match another, in the core and in the other blocks, has the same distances to its diffusion's ends as its partners, and no metal crosses it.
