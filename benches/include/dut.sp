* SAVIR under test with its source loads
.include ../../cells/savir_top.spice

xdut vdd vss pd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 vgm trim0 trim1 trim2 trim3 trim4 savir_top

* TRIM pins low through their drivers, code 00000 unless a run sets trimN
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0
vtrim0 trimsrc0 0 {trim0*vdd}
vtrim1 trimsrc1 0 {trim1*vdd}
vtrim2 trimsrc2 0 {trim2*vdd}
vtrim3 trimsrc3 0 {trim3*vdd}
vtrim4 trimsrc4 0 {trim4*vdd}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k

* ISRC0 into a copy of the replica, two fingers on a shared drain
vm4 isrc0 l4 0
xl4a l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58
xl4b l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58

* ISRC1 strapped to VGM
vm5 isrc1 vgm 0
