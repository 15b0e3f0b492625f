* SAVIR cascode bias

* sa and sb are in um, like w and l, because the kit's models set scale=1u. A 13.34/20 pfet
* at sa=0.29 sb=61.16 and at sa=20.58 sb=40.87 differs by 1.9 mV in V_T, the review's figure.

* copy of the M1 unit, two 20.5 um fingers on a shared drain
* The core's subcircuits are gone once the core is extracted, so this cell keeps its own copies.
.subckt savir_cascode_bias_unit d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58 sa=0.29 sb=5.71
xf2 d g s b sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58 sa=5.71 sb=0.29
.ends savir_cascode_bias_unit

* copy of the M1 self-cascode, eight 16 um fingers on one diffusion, drains on the inner strips
.subckt savir_cascode_bias_cascode d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58 sa=0.29 sb=9.32
xf2 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=1.58 sb=8.03
xf3 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=2.87 sb=6.74
xf4 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=4.16 sb=5.45
xf5 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=5.45 sb=4.16
xf6 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=6.74 sb=2.87
xf7 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=8.03 sb=1.58
xf8 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58 sa=9.32 sb=0.29
.ends savir_cascode_bias_cascode

.subckt savir_cascode_bias VDD VSS PDI PDB VBP VGN VCP VCN

* VCP branch, pulled by a copy of the M1 composite on VGN
* The copy carries the core current at every M1 size, so the diode keeps its V_SG over the
* core's PMOS cascodes, which is the mirror's V_SD.
xncp  ncp VGN VSS VSS savir_cascode_bias_unit
xncpc VCP VGN ncp VSS savir_cascode_bias_cascode
xpcp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCN branch, a cascoded M4 copy into a long NMOS diode
* Each M4 finger sits alone on its own diffusion, as M4's fingers do in the core.
xpcna pcn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xpcnb pcn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xpcnc VCN VCP pcn VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncn  VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down switches
xsvcp VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.45 as=0.45 pd=2.9 ps=2.9
xsvcn VCN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends savir_cascode_bias
