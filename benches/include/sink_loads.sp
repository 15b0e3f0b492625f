* sink loads: weak-inversion PMOS mirror inputs from vload
vm0 vload l0 0
xl0 isnk0 isnk0 l0 l0 sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vm1 vload l1 0
xl1 isnk1 isnk1 l1 l1 sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vm2 vload l2 0
xl2 isnk2 isnk2 l2 l2 sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vm3 vload l3 0
xl3 isnk3 isnk3 l3 l3 sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
