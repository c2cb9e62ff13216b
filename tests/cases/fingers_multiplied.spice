* a flat extraction with multiplied fingers, written for the finger-joining test: one nfet drawn as
* a finger with m=2 and a plain finger the other way round, and a pfet finger given as mult=3 m=3
.subckt cell_flat avss avdd in out
X0 out in avss avss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=1 l=0.15 m=2
X1 avss in out avss sky130_fd_pr__nfet_01v8 ad=0.9 pd=7.8 as=0.3 ps=2.6 w=1 l=0.15
X2 out in avdd avdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=3 m=3
.ends
