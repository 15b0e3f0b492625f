* SAVIR model bench input: a cell library that lacks savir_core
.subckt savir_pd VDD VSS PD PDI PDB
.ends savir_pd
