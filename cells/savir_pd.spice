* SAVIR power-down buffer

.subckt savir_pd VDD VSS PD PDI PDB

* PD to PDB
xn1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PDB to PDI
xn2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1 PDB VSS 40f
cw2 PDI VSS 40f
.ends savir_pd
