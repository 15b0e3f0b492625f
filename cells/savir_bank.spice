* SAVIR output bank

.subckt savir_bank VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM

* PMOS copy into the reference diode
* xpr takes the output mirrors' L, set with them for the least area at the mismatch target. Its
* W/L is 2.1% over M4's to cancel the Vt shift between the two lengths, which keeps the sinks
* within 0.5% of the sources at the sign-off corners.
xpr  pr  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=23.59 l=17.32 ad=6.84 as=6.84 pd=47.76 ps=47.76
xprc nr  VCP pr  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnrc nr  VCN nr1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnr  nr1 nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3

* cascoded sinks
* The bottom devices are 240 um^2 each, sized with xpr for the least area at the mismatch target.
* Wide cascodes drop their V_GS off the fixed VCN, so the bottom devices keep over 130 mV
* of saturation margin while the output still complies down to 0.35 V at ss_cold.
xns0  s0    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3
xnsc0 ISNK0 VCN s0  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns1  s1    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3
xnsc1 ISNK1 VCN s1  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns2  s2    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3
xnsc2 ISNK2 VCN s2  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns3  s3    nr  VSS VSS sky130_fd_pr__nfet_01v8 w=13.86 l=17.32 ad=4.02 as=4.02 pd=28.3 ps=28.3
xnsc3 ISNK3 VCN s3  VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded sources
* Each source is two 13.34 um fingers like M4, so that both sit in the same model bin.
xps0a ps0   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
xps0b ps0   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
xpsc0 ISRC0 VCP ps0 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xps1a ps1   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
xps1b ps1   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
xpsc1 ISRC1 VCP ps1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica of M1
* Two 20.5 um fingers on a shared drain, exactly as M1 is drawn.
xrepa VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
xrepb VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58

* power-down switch
xsnr nr PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw1 nr VSS 50f
cw2 VCN VSS 20f
.ends savir_bank
