* SAVIR cascode bias

* copy of the M1 unit, two 20.5 um fingers on a shared drain
* The core's subcircuits are gone once the core is extracted, so this cell keeps its own copies.
.subckt savir_cascode_bias_unit d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
xf2 d g s b sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
.ends savir_cascode_bias_unit

* copy of the M1 self-cascode, eight 16 um fingers
.subckt savir_cascode_bias_cascode d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58
xf2 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
xf3 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
xf4 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
xf5 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
xf6 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
xf7 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29
xf8 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58
.ends savir_cascode_bias_cascode

.subckt savir_cascode_bias VDD VSS PDI PDB VBP VGN VCP VCN

* VCP branch, pulled by a copy of the M1 composite on VGN
* The copy carries the core current at every M1 size, so the diode keeps its V_SG over the
* core's PMOS cascodes, which is the mirror's V_SD.
xncp  ncp VGN VSS VSS savir_cascode_bias_unit
xncpc VCP VGN ncp VSS savir_cascode_bias_cascode
xpcp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCN branch, a cascoded M4 copy into a long NMOS diode
xpcna pcn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
xpcnb pcn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=1.93 as=1.93 pd=13.63 ps=13.63
xpcnc VCN VCP pcn VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncn  VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down switches
xsvcp VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvcn VCN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
* Metal over the substrate is taken at 0.1 fF/um, all to VSS. VCP and VCN are held at the 300 um
* that the first build gave them, more than their tracks in a block of about 60 um need.
cw1 VCP VSS 30f
cw2 VCN VSS 30f
* VBP crosses the two fingers of xpcna and xpcnb, about 50 um.
cw3 VBP VSS 5f
* VGN reaches the gate of xncp, about 50 um.
cw4 VGN VSS 5f
.ends savir_cascode_bias
