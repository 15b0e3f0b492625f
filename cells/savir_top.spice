* SAVIR top level

.subckt savir_top VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xpd    VDD VSS PD PDI PDB savir_pd
xcore  VDD VSS PDI PDB VBP VCP VGN VGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 savir_core
xstart VDD VSS PDI PDB VBP VCP VGN SN savir_startup
xcb    VDD VSS PDI PDB VBP VGN VCP VCN savir_cascode_bias
xbank  VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM SN savir_bank

* wire loads of the routing between blocks
* Taken from the Magic extraction of the drawn macro less its leaves' own capacitance, as
* scripts/routing_loads.py prints it after `signoff run signoff/savir_drawn.toml`, every pair of
* nets at 1 fF or more. Run it again and copy its lines here when the macro's routing changes.
cw1 VDD VSS 82.6f
cw2 PDB PDI 68.9f
cw3 PDI VBP 47.2f
cw4 VBP VCN 44.4f
cw5 VCN VCP 42.4f
cw6 PD VSS 41.4f
cw7 VCP VGN 41.3f
cw8 ISNK0 ISNK1 37.8f
cw9 ISRC0 ISRC1 36.4f
cw10 ISNK1 ISNK2 34.1f
cw11 PD PDB 33.2f
cw12 ISNK2 ISNK3 32.3f
cw13 ISNK3 ISRC0 31.6f
cw14 VGN VSS 27.9f
cw15 ISNK0 VSS 26.1f
cw16 PDB VSS 24.2f
cw17 PDI VSS 23.5f
cw18 VCP VSS 21.0f
cw19 VCN VSS 19.3f
cw20 ISRC1 VGM 17.4f
cw21 VBP VCP 12.2f
cw22 VBP VSS 11.8f
cw23 ISRC1 VSS 10.8f
cw24 ISNK1 VSS 7.8f
cw25 ISRC0 VSS 7.5f
cw26 SN VSS 7.5f
cw27 VGM VSS 7.2f
cw28 ISNK2 VSS 6.5f
cw29 VBP VDD 6.2f
cw30 ISNK3 VSS 6.0f
cw31 PDB VGN 4.9f
cw32 ISRC1 PDI 4.6f
cw33 PDB VCP 4.6f
cw34 PDI VDD 3.6f
cw35 PDI VGN 2.9f
cw36 VDD VGN 2.6f
cw37 VBP VGN 2.5f
cw38 VCN VDD 2.3f
cw39 ISNK0 PD 2.3f
cw40 ISRC1 PDB 1.8f
cw41 PDB VDD 1.3f
cw42 PDI VCN 1.3f
cw43 VCP VDD 1.3f
cw44 PDI SN 1.2f
.ends savir_top
