* SAVIR under test with its source loads
.include ../../cells/savir_top.spice

xdut vdd vss pd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 vgm savir_top

* ISRC0 into a copy of the replica, two fingers on a shared drain
vm4 isrc0 l4 0
xl4a l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
xl4b l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58

* ISRC1 strapped to VGM
vm5 isrc1 vgm 0
