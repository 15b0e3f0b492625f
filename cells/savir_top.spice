* SAVIR top level

.subckt savir_top VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM
xpd    VDD VSS PD PDI PDB savir_pd
xcore  VDD VSS PDI PDB VBP VCP VGN VGN savir_core
xstart VDD VSS PDI PDB VBP VCP VGN savir_startup
xcb    VDD VSS PDI PDB VBP VGN VCP VCN savir_cascode_bias
xbank  VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM savir_bank

* estimated wire loads of the routing between blocks
* Metal2 over the substrate is taken at 0.1 fF/um, fringe and neighbours included, all to VSS.
* VBP and VCP run from the core's spine past the cascode bias to the bank, about 350 um.
cw1 VBP VSS 35f
cw2 VCP VSS 35f
* VGN runs from the core's spine to the cascode bias, about 150 um.
cw3 VGN VSS 15f
* VCN runs from the cascode bias to the bank, about 100 um.
cw4 VCN VSS 10f
* Each output runs from the bank to its pin on the macro's edge, about 150 um.
cw5 ISNK0 VSS 15f
cw6 ISNK1 VSS 15f
cw7 ISNK2 VSS 15f
cw8 ISNK3 VSS 15f
cw9 ISRC0 VSS 15f
cw10 ISRC1 VSS 15f
.ends savir_top
