* SAVIR top level

.subckt savir_top VDD VSS PD ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM
xpd    VDD VSS PD PDI PDB savir_pd
xcore  VDD VSS PDI PDB VBP VCP VGN VGN savir_core
xstart VDD VSS PDI PDB VBP VCP VGN savir_startup
xcb    VDD VSS PDI PDB VBP VGN VCP VCN savir_cascode_bias
xbank  VDD VSS PDI PDB VBP VCP VCN ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 VGM savir_bank

* wire loads of the routing between blocks
* Taken from the Magic extraction of the drawn macro less its leaves' own capacitance, as
* scripts/routing_loads.py prints it after `signoff run signoff/savir_drawn.toml`, every pair of
* nets at 1 fF or more. Run it again and copy its lines here when the macro's routing changes.
cw1 VDD VSS 85.2f
cw2 PDB PDI 69.8f
cw3 PDI VBP 47.0f
cw4 PD VSS 46.3f
cw5 VBP VCN 44.6f
cw6 VCN VCP 42.2f
cw7 VCP VGN 41.9f
cw8 ISNK0 ISNK1 37.4f
cw9 ISRC0 ISRC1 36.0f
cw10 ISNK1 ISNK2 33.6f
cw11 ISNK2 ISNK3 31.9f
cw12 ISNK3 ISRC0 31.2f
cw13 VGN VSS 28.1f
cw14 PDB VSS 28.0f
cw15 ISNK0 VSS 26.1f
cw16 PDI VSS 23.3f
cw17 VCP VSS 21.1f
cw18 VCN VSS 17.4f
cw19 PD PDB 17.4f
cw20 ISRC1 VGM 17.0f
cw21 PDB VGM 15.3f
cw22 VBP VSS 12.1f
cw23 VBP VCP 11.9f
cw24 ISRC1 VSS 8.3f
cw25 ISNK1 VSS 7.8f
cw26 ISRC0 VSS 7.5f
cw27 ISNK2 VSS 6.5f
cw28 VGM VSS 6.4f
cw29 VBP VDD 6.2f
cw30 ISNK3 VSS 6.0f
cw31 ISRC1 PDB 5.6f
cw32 PDB VCP 4.7f
cw33 ISRC1 PDI 4.6f
cw34 PDB VGN 3.9f
cw35 PDI VDD 3.8f
cw36 VCN VDD 3.6f
cw37 PDI VGN 2.4f
cw38 VDD VGN 2.2f
cw39 VBP VGN 2.1f
cw40 PDI VCN 1.9f
cw41 ISNK0 PD 1.9f
cw42 PDB VDD 1.7f
cw43 VCP VDD 1.3f
.ends savir_top
