* SAVIR power-down buffer

.subckt savir_pd VDD VSS PD PDI PDB

* PD to PDB
* PDB carries the largest gate load, so this stage is three times wider in the PMOS.
xn1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PDB to PDI
xn2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw1 PDB VSS 40f
cw2 PDI VSS 40f
.ends savir_pd
