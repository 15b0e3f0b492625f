* stand-in made for tests/test_plots.py, not a bench run
* savir_core, extracted by Magic
.subckt savir_core VDD VSS PDI PDB VBP VCP VGN VGN2
.ends savir_core
