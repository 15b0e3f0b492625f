* SAVIR top level as drawn

* The wiring of cells/savir_top.spice without its estimated wire loads, which LVS of the macro
* can't take. tests/test_top.py keeps the two alike.
.subckt savir_top VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xpd    VDD VSS PD PDI PDB savir_pd
xcore  VDD VSS PDI PDB VBP VCP VGN VGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 savir_core
xstart VDD VSS PDI PDB VBP VCP VGN SN savir_startup
xcb    VDD VSS PDI PDB VBP VGN VCP VCN savir_cascode_bias
xbank  VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM SN savir_bank
.ends savir_top
