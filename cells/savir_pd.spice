* SAVIR power-down buffer

.subckt savir_pd VDD VSS PD PDI PDB

* PD to PDB
* PDB carries the largest gate load, so this stage is three times wider in the PMOS.
xn1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.45 as=0.45 pd=2.9 ps=2.9
xp1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=1.35 as=1.35 pd=6.9 ps=6.9

* PDB to PDI
xn2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.45 as=0.45 pd=2.9 ps=2.9
xp2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.9 as=0.9 pd=4.9 ps=4.9
.ends savir_pd
