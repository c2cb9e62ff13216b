* leaf two extracted flat
.subckt leaf_two avdd avss inp outp
X0 outp inp avss avss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X1 avdd avss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 inp avss 1.5f
C1 outp inp 0.2f
.ends
