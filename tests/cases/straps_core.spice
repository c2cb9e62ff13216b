* the parent extracted flat: a strap on mid (0.5 fF to vss), coupling between the leaves (in to
* mid, 0.25 fF), a pin on out (0.8 fF), a strap over in that shields 0.1 fF of it from vss, and
* 0.1 fF from mid to a net inside leaf one
.subckt top vdd vss in out
X0 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X1 out mid vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X2 vdd a_5_5# sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 in vss 1.9f
C1 mid vss 3.0f
C2 mid out 0.2f
C3 in mid 2.5e-16
C4 out vss 0.8f
C5 in a_5_5# 0.3f
C6 mid a_5_5# 0.1f
.ends
