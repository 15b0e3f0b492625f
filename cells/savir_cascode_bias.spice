* SAVIR cascode bias

.subckt savir_cascode_bias VDD VSS PDI PDB VBP VGN VCP VCN

* VCP branch, pulled by an M1 copy on VGN
* The diode runs 0.25 to 0.48 V more V_SG than the core's PMOS cascodes over the corners, which is the mirror's V_SD.
xncp VCP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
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
