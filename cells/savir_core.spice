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

* R1's last row, 18 segments
.subckt savir_core_r1tail a b vss
xs1 a s1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs7 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs8 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs10 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs11 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs12 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs13 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs14 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs15 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs16 s15 s16 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs17 s16 s17 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs18 s17 b vss sky130_fd_pr__res_high_po w=1.41 l=0.51
.ends savir_core_r1tail

* trim segment of 20 R1 segments, the weight of TRIM3 and of each half of TRIM4
.subckt savir_core_trim20 a b vss
xs1 a s1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs7 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs8 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs10 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs11 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs12 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs13 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs14 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs15 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs16 s15 s16 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs17 s16 s17 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs18 s17 s18 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs19 s18 s19 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs20 s19 b vss sky130_fd_pr__res_high_po w=1.41 l=0.51
.ends savir_core_trim20

* trim segment of 10 R1 segments, TRIM2
.subckt savir_core_trim10 a b vss
xs1 a s1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs7 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs8 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs10 s9 b vss sky130_fd_pr__res_high_po w=1.41 l=0.51
.ends savir_core_trim10

* trim segment of 5 R1 segments, TRIM1: four in series, then two parallel pairs
.subckt savir_core_trim5 a b vss
xs1 a  s1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs6 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs7 s5 b  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs8 s5 b  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
.ends savir_core_trim5

* trim segment of 2.5 R1 segments, TRIM0: one, then three parallel pairs
.subckt savir_core_trim2 a b vss
xs1 a  s1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs3 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs4 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs5 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs6 s3 b  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xs7 s3 b  vss sky130_fd_pr__res_high_po w=1.41 l=0.51
.ends savir_core_trim2

* trim switch, eight 15 um fingers at minimum length
* Eight fingers on one diffusion hold the on-resistance of six switches in series under 0.1% of R.
.subckt savir_core_trim_switch d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=6.75 pd=15.45 ps=30.9 sa=0.45 sb=4.65
xf2 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=3.38 pd=15.45 ps=15.45 sa=1.05 sb=4.05
xf3 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=3.38 pd=15.45 ps=15.45 sa=1.65 sb=3.45
xf4 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=3.38 pd=15.45 ps=15.45 sa=2.25 sb=2.85
xf5 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=3.38 pd=15.45 ps=15.45 sa=2.85 sb=2.25
xf6 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=3.38 pd=15.45 ps=15.45 sa=3.45 sb=1.65
xf7 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=3.38 pd=15.45 ps=15.45 sa=4.05 sb=1.05
xf8 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=3.38 as=6.75 pd=15.45 ps=30.9 sa=4.65 sb=0.45
.ends savir_core_trim_switch

* trim bit inverter, sized as savir_pd's
.subckt savir_core_trim_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.45 as=0.45 pd=2.9 ps=2.9
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.9 as=0.9 pd=4.9 ps=4.9
.ends savir_core_trim_inverter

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

.subckt savir_core VDD VSS PDI PDB VBP VCP VGN VGN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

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

* R = R1 + R2 + trim ladder
* At code 00000 R holds 174 R1 segments and eight res_generic_po segments of R2, as untrimmed,
* with the TRIM4 halves in and the other bits shorted. R2 is shortened to take back the four
* switches that are on at that code.
xr1a ns  r1a VSS savir_core_r1row
xr1b r1a r1b VSS savir_core_r1row
xr1c r1b r1c VSS savir_core_r1row
xr1d r1c r1d VSS savir_core_r1row
xr1e r1d nr  VSS savir_core_r1tail
xr2a nr  r2a sky130_fd_pr__res_generic_po w=3.5 l=6.695
xr2b r2a r2b sky130_fd_pr__res_generic_po w=3.5 l=6.695
xr2c r2b r2c sky130_fd_pr__res_generic_po w=3.5 l=6.695
xr2d r2c r2d sky130_fd_pr__res_generic_po w=3.5 l=6.695
xr2e r2d r2e sky130_fd_pr__res_generic_po w=3.5 l=6.695
xr2f r2e r2f sky130_fd_pr__res_generic_po w=3.5 l=6.695
xr2g r2f r2g sky130_fd_pr__res_generic_po w=3.5 l=6.695
xr2h r2g t6  sky130_fd_pr__res_generic_po w=3.5 l=6.695

* trim ladder at the VSS end, one switch across each segment
* TRIM4 weighs -16 steps, so its two halves are in the string while it is low. The others weigh
* 8, 4, 2 and 1 steps of 2.5 segments (1.4% of R) and are shorted while their bit is low.
xt4a t6 t5  VSS savir_core_trim20
xt4b t5 t4  VSS savir_core_trim20
xt3  t4 t3  VSS savir_core_trim20
xt2  t3 t2  VSS savir_core_trim10
xt1  t2 t1  VSS savir_core_trim5
xt0  t1 VSS VSS savir_core_trim2
xs4a t6 g4 t5  VSS savir_core_trim_switch
xs4b t5 g4 t4  VSS savir_core_trim_switch
xs3  t4 g3 t3  VSS savir_core_trim_switch
xs2  t3 g2 t2  VSS savir_core_trim_switch
xs1  t2 g1 t1  VSS savir_core_trim_switch
xs0  t1 g0 VSS VSS savir_core_trim_switch

* bit buffers: an inverter for TRIM0 to TRIM3, two for TRIM4
xb0  TRIM0 g0  VDD VSS savir_core_trim_inverter
xb1  TRIM1 g1  VDD VSS savir_core_trim_inverter
xb2  TRIM2 g2  VDD VSS savir_core_trim_inverter
xb3  TRIM3 g3  VDD VSS savir_core_trim_inverter
xb4a TRIM4 g4b VDD VSS savir_core_trim_inverter
xb4b g4b   g4  VDD VSS savir_core_trim_inverter

* power-down switches
* Long channels keep their off-state leakage low.
xsgn  VGN  PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgn2 VGN2 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbp  VBP  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends savir_core
