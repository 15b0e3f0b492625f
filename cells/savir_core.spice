* SAVIR core

* R1 row of 29 high-poly segments
* Segments of 1.41 by 0.51 um give the zero-TC contact heads 56% of R1, which sets the gm drift.
* Magic wants no shorter body.
.subckt savir_core_r1row a b vss
xs1 a   s1  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs2 s1  s2  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs3 s2  s3  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs4 s3  s4  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs5 s4  s5  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs6 s5  s6  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs7 s6  s7  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs8 s7  s8  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs9 s8  s9  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs10 s9  s10 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs11 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs12 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs13 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs14 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs15 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs16 s15 s16 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs17 s16 s17 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs18 s17 s18 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs19 s18 s19 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs20 s19 s20 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs21 s20 s21 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs22 s21 s22 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs23 s22 s23 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs24 s23 s24 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs25 s24 s25 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs26 s25 s26 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs27 s26 s27 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs28 s27 s28 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs29 s28 b   vss sky130_fd_pr__res_high_po w=1.41 l=0.51
.ends savir_core_r1row

* M1 unit, two 20.5 um fingers on a shared drain
* Every matched finger carries its drawn SA and SB, which the GDS check in layout/stress.py compares.
* Fingers are simulated one by one, as drawn, because a finger and a device of twice its
* width fall in different model bins.
.subckt savir_core_unit d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58 sa=0.29 sb=5.71
xf2 d g s b sky130_fd_pr__nfet_01v8 w=20.5 l=5.13 ad=2.97 as=5.95 pd=20.79 ps=41.58 sa=5.71 sb=0.29
.ends savir_core_unit

* cascode unit, eight 16 um fingers with the drain on the four inner strips
.subckt savir_core_cascode d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58 sa=0.29 sb=9.32
xf2 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=1.58 sb=8.03
xf3 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=2.87 sb=6.74
xf4 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=4.16 sb=5.45
xf5 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=5.45 sb=4.16
xf6 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=6.74 sb=2.87
xf7 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 sa=8.03 sb=1.58
xf8 d g s b sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58 sa=9.32 sb=0.29
.ends savir_core_cascode

* PMOS mirror device, two 13.34 um fingers, each on its own diffusion
.subckt savir_core_mirror d g s b
xf1 d g s b sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
xf2 d g s b sky130_fd_pr__pfet_01v8 w=13.34 l=20 ad=3.87 as=3.87 pd=27.26 ps=27.26 sa=0.29 sb=0.29
.ends savir_core_mirror

* PMOS cascode, two 8 um fingers on a shared drain
.subckt savir_core_mirror_cascode d g s b
xf1 d g s b sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 sa=0.29 sb=1.58
xf2 d g s b sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 sa=1.58 sb=0.29
.ends savir_core_mirror_cascode

.subckt savir_core VDD VSS PDI PDB VBP VCP VGN VGN2

* M1 diode with its self-cascode
* M1 runs in moderate inversion at 1 uA (W/L = 8, gm/I_D about 0.87 of 1/(n U_T)), where the
* replica's gm/I_D rises with temperature and offsets part of R's TC. A deeper level drifted
* more. Its cascode is 16x wider in W/L, which keeps M1's lower device in saturation when hot.
xm1  n1  VGN VSS VSS savir_core_unit
xmc1 VGN VGN n1  VSS savir_core_cascode

* M2, eight units of M1, each with its cascode unit
* Junction leakage on VBP flows through M4 but not through R, so the cascodes' drains sit on
* the shared inner strips.
xm2a n2 VGN2 ns VSS savir_core_unit
xm2b n2 VGN2 ns VSS savir_core_unit
xm2c n2 VGN2 ns VSS savir_core_unit
xm2d n2 VGN2 ns VSS savir_core_unit
xm2e n2 VGN2 ns VSS savir_core_unit
xm2f n2 VGN2 ns VSS savir_core_unit
xm2g n2 VGN2 ns VSS savir_core_unit
xm2h n2 VGN2 ns VSS savir_core_unit
xmc2a VBP VGN2 n2 VSS savir_core_cascode
xmc2b VBP VGN2 n2 VSS savir_core_cascode
xmc2c VBP VGN2 n2 VSS savir_core_cascode
xmc2d VBP VGN2 n2 VSS savir_core_cascode
xmc2e VBP VGN2 n2 VSS savir_core_cascode
xmc2f VBP VGN2 n2 VSS savir_core_cascode
xmc2g VBP VGN2 n2 VSS savir_core_cascode
xmc2h VBP VGN2 n2 VSS savir_core_cascode

* PMOS mirror, wide-swing cascoded
* M3/M4 keep W/L = 4/3 at L = 20 um, 534 um^2 each, sized with M1/M2 and the output mirrors
* for the least area at the mismatch target.
xm3  p3  VBP VDD VDD savir_core_mirror
xm4  p4  VBP VDD VDD savir_core_mirror
xmc3 VGN VCP p3  VDD savir_core_mirror_cascode
xmc4 VBP VCP p4  VDD savir_core_mirror_cascode

* R = R1 + R2
* R1 is 174 segments of res_high_po at the kit width 1.41 um. R2 takes about 1.1% of R in eight
* res_generic_po segments, set from the simulated V_R for 1.00 uA at typical.
xr1a ns  r1a VSS savir_core_r1row
xr1b r1a r1b VSS savir_core_r1row
xr1c r1b r1c VSS savir_core_r1row
xr1d r1c r1d VSS savir_core_r1row
xr1e r1d r1e VSS savir_core_r1row
xr1f r1e nr  VSS savir_core_r1row
xr2a nr  r2a sky130_fd_pr__res_generic_po w=3.5 l=6.92
xr2b r2a r2b sky130_fd_pr__res_generic_po w=3.5 l=6.92
xr2c r2b r2c sky130_fd_pr__res_generic_po w=3.5 l=6.92
xr2d r2c r2d sky130_fd_pr__res_generic_po w=3.5 l=6.92
xr2e r2d r2e sky130_fd_pr__res_generic_po w=3.5 l=6.92
xr2f r2e r2f sky130_fd_pr__res_generic_po w=3.5 l=6.92
xr2g r2f r2g sky130_fd_pr__res_generic_po w=3.5 l=6.92
xr2h r2g VSS sky130_fd_pr__res_generic_po w=3.5 l=6.92

* power-down switches
* Long channels keep their off-state leakage low.
xsgn  VGN  PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgn2 VGN2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbp  VBP  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends savir_core
