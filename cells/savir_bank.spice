* SAVIR output bank

* filter resistor row, five high-poly segments of about 100 kOhm
.subckt savir_bank_filter_row a b sub
xs1 a  s1 sub sky130_fd_pr__res_high_po w=0.35 l=100
xs2 s1 s2 sub sky130_fd_pr__res_high_po w=0.35 l=100
xs3 s2 s3 sub sky130_fd_pr__res_high_po w=0.35 l=100
xs4 s3 s4 sub sky130_fd_pr__res_high_po w=0.35 l=100
xs5 s4 b  sub sky130_fd_pr__res_high_po w=0.35 l=100
.ends savir_bank_filter_row

.subckt savir_bank VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM SN

* PMOS copy into the reference diode
* xpr is two fingers exactly like M4's, so nr carries the core current 1:1. Every matched finger
* sits on its own diffusion, and sa and sb (um) give its gate-to-diffusion-edge distances as drawn.
xpra pr  bp  VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xprb pr  bp  VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xprc nr  cp  pr  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=0.29
xnrc nr  cn  nr1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=0.29
xnr  nr1 nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3 sa=0.29 sb=0.29

* cascoded sinks
* The bottom devices are 240 um^2 each, sized for the least area at the mismatch target.
* Wide cascodes drop their V_GS off the fixed VCN, so the bottom devices keep over 120 mV
* of saturation margin while the output still complies down to 0.35 V at ss_cold.
xns0  s0    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3 sa=0.29 sb=0.29
xnsc0 ISNK0 cn  s0  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=0.29
xns1  s1    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3 sa=0.29 sb=0.29
xnsc1 ISNK1 cn  s1  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=0.29
xns2  s2    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3 sa=0.29 sb=0.29
xnsc2 ISNK2 cn  s2  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=0.29
xns3  s3    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3 sa=0.29 sb=0.29
xnsc3 ISNK3 cn  s3  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=0.29

* cascoded sources
* Each source is two 13.34 um fingers like M4, so that both sit in the same model bin.
* The cascodes are folded on a shared drain, which halves the drain junction to the n-well. That
* junction carries VDD ripple straight into the output and sets its rejection above 10 MHz.
xps0a ps0   bp  VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xps0b ps0   bp  VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xpsc0a ISRC0 cp ps0 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 sa=0.29 sb=1.58
xpsc0b ISRC0 cp ps0 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 sa=0.29 sb=1.58
xps1a ps1   bp  VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xps1b ps1   bp  VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xpsc1a ISRC1 cp ps1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 sa=0.29 sb=1.58
xpsc1b ISRC1 cp ps1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 sa=0.29 sb=1.58

* replica of M1
* Two 20.5 um fingers on a shared drain, exactly as M1 is drawn.
xrepa VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58 sa=0.29 sb=5.71
xrepb VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58 sa=5.71 sb=0.29

* VBP filter to VDD
* About 2 MOhm into the copies' own gates (1,600 um^2 of PMOS), a corner near 10 kHz. The
* copies' gates are the whole capacitor to VDD, because any added gate also loads VBP while the
* bypass is closed and slows the core's settling. Draw the rows over an n-well tied to VDD: their
* poly-to-substrate capacitance to VSS would otherwise set a floor near -40 dB on the filtered
* line above 1 MHz.
xrb1 VBP rb1 VDD savir_bank_filter_row
xrb2 rb1 rb2 VDD savir_bank_filter_row
xrb3 rb2 rb3 VDD savir_bank_filter_row
xrb4 rb3 bp  VDD savir_bank_filter_row

* VCP filter to VDD
* About 3 MOhm into the three cascode gates and a 20 by 10 um PMOS capacitor to VDD. The drawn
* cp wiring couples about 30 fF to VSS and to the unfiltered lines, which the cascode gates alone
* (0.45 pF) would follow enough to lift ISRC0's rejection at 10 MHz above 0 dB at ss_cold.
xcpa VDD cp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=1.45 as=2.9 pd=10.29 ps=20.58
xcpb VDD cp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=1.45 as=2.9 pd=10.29 ps=20.58
xrc1 VCP rc1 VDD savir_bank_filter_row
xrc2 rc1 rc2 VDD savir_bank_filter_row
xrc3 rc2 rc3 VDD savir_bank_filter_row
xrc4 rc3 rc4 VDD savir_bank_filter_row
xrc5 rc4 rc5 VDD savir_bank_filter_row
xrc6 rc5 cp  VDD savir_bank_filter_row

* VCN filter to VSS
* VCN comes from an unfiltered VBP copy in the cascode bias and would carry its ripple into the
* sinks above 1 MHz. This corner is near 100 kHz, and VCN settles before the outputs turn on,
* so cn needs no bypass.
xrn1 VCN rn1 VSS savir_bank_filter_row
xrn2 rn1 cn  VSS savir_bank_filter_row
xcn  VSS cn  VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* filter bypass, closed in power-down, during a start and until the timer runs out
* Minimum devices keep the opening step under 0.04% of the outputs. Between about 0.75 and 1.2 V
* at ss_cold neither device conducts, so bp trails VBP while it falls.
xsbn VBP byn bp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbp VBP byb bp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscn VCP byn cp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscp VCP byb cp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bypass timer
* A small copy of the sinks' reference current charges the timer, and the bypass opens 53 to
* 73 us after a release, after the outputs have settled at every corner. The copy is taken from nr and not from VBP, because every gate on VBP slows the core's
* settling.
xtn   td  nr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtd   td  td  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtm   tm  td  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtcap VSS tm  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The reset empties the capacitor within a 10 ns PD pulse. A partial reset retrips the timer
* while the core is still settling, and the outputs then follow the filter's slow tail.
xtr   tm  PDI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* timer reset at a start
* A power-off leaves tm about a diode drop above 0 V, held by the drain junction of xtm to its
* n-well, and the next ramp would read that as a timer that has run out. The start-up's sense
* node SN is low from the moment VDD can turn the core on until the core conducts, so its inverse
* empties the timer before a start from zero. SN sits near VDD while the core runs, so the inverter
* draws no current then.
xrkp  rk  SN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrkn  rk  SN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtk   tm  rk  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* After a power-off of a few microseconds the core keeps enough charge to restart on its own, so
* SN never falls. xtq then drains tm into VDD while VDD is down, to about 0.54 V at tt after 1 us
* at 0 V, and the bypass still opens 44 us after the ramp starts, after the restart has settled.
* It is off while VDD is up.
xtq   tm  tm  VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer output
* The long NMOS lifts the threshold toward mid-supply, above what xtq leaves on tm. The slowly
* charging timer makes byn fall over about a microsecond, and byb follows through a slow
* inverter, so the NMOS switch opens first and the opening spike on the outputs stays small.
xti1n byn tm  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xti1p byn tm  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xti2n byb byn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xti2p byb byn VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58

* power-down switches
xsnr nr PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The filtered lines' pull-ups are weak, so a short PD pulse barely moves them.
xspb bp PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspc cp PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspn cn PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends savir_bank
