* a small flat extraction written for the finger-joining test: a three-finger pfet (the middle
* finger drawn the other way round), a single nfet, two fingers of another pfet on another gate,
* a MIM unit and two parasitic capacitances
.subckt cell_flat avdd avss in out
+ bias
X0 out in mid avdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35
X1 mid in out avdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X2 out in mid avdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.35
X3 mid bias avss avss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 out bias mid avdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X5 mid bias out avdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X6 out avss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
C0 out in 1.5e-15
C1 mid avss 2.25e-15
.ends
