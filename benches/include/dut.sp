* SAVIR under test with its source loads
.include ../../cells/savir_top.spice

xdut vdd vss pd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 vgm savir_top

* ISRC0 into a replica-sized NMOS diode
vm4 isrc0 l4 0
xl4 l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ISRC1 strapped to VGM
vm5 isrc1 vgm 0
