v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=avss}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=vinn}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=outp}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=ph1}
C {devices/ipin.sym} -200 -320 0 0 {name=p8 lab=ph2}
C {devices/ipin.sym} -200 -280 0 0 {name=p9 lab=cmp_sel}
C {devices/ipin.sym} -200 -240 0 0 {name=p10 lab=tap_hi}
C {devices/ipin.sym} -200 -200 0 0 {name=p11 lab=tap_lo}
C {devices/opin.sym} -200 -160 0 0 {name=p12 lab=cmpp}
C {devices/opin.sym} -200 -120 0 0 {name=p13 lab=cmpn}
C {devices/opin.sym} -200 -80 0 0 {name=p14 lab=refhi}
C {devices/opin.sym} -200 -40 0 0 {name=p15 lab=reflo}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 2 0 {name=l1 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 220 230 2 0 {name=l3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 200 2 0 {name=l4 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: local clock complement, smallest balanced size} 180 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 170 2 0 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l6 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 740 230 2 0 {name=l7 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 740 200 2 0 {name=l8 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: local clock complement, smallest balanced size} 700 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 170 2 0 {name=l9 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l10 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1260 230 2 0 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l12 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: local clock complement, smallest balanced size} 1220 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=M4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 170 2 0 {name=l13 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l14 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1780 230 2 0 {name=l15 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l16 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: local clock complement, smallest balanced size} 1740 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 2 0 {name=l17 sig_type=std_logic lab=sel_q_m}
C {devices/lab_pin.sym} 180 460 0 0 {name=l18 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 220 490 2 0 {name=l19 sig_type=std_logic lab=cmp_sel}
C {devices/lab_pin.sym} 220 460 2 0 {name=l20 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: select latch, smallest balanced size} 180 505 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 430 2 0 {name=l21 sig_type=std_logic lab=cmp_sel}
C {devices/lab_pin.sym} 700 460 0 0 {name=l22 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 740 490 2 0 {name=l23 sig_type=std_logic lab=sel_q_m}
C {devices/lab_pin.sym} 740 460 2 0 {name=l24 sig_type=std_logic lab=avdd}
T {W/L 0.42/0.15: select latch, smallest balanced size} 700 505 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 430 2 0 {name=l25 sig_type=std_logic lab=sel_qb}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l26 sig_type=std_logic lab=sel_q_m}
C {devices/lab_pin.sym} 1260 490 2 0 {name=l27 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1260 460 2 0 {name=l28 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: select latch, smallest balanced size} 1220 505 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 460 0 0 {name=M8
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 430 2 0 {name=l29 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1740 460 0 0 {name=l30 sig_type=std_logic lab=sel_q_m}
C {devices/lab_pin.sym} 1780 490 2 0 {name=l31 sig_type=std_logic lab=sel_qb}
C {devices/lab_pin.sym} 1780 460 2 0 {name=l32 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: select latch, smallest balanced size} 1740 505 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 460 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 430 2 0 {name=l33 sig_type=std_logic lab=sel_q}
C {devices/lab_pin.sym} 2260 460 0 0 {name=l34 sig_type=std_logic lab=sel_qb}
C {devices/lab_pin.sym} 2300 490 2 0 {name=l35 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2300 460 2 0 {name=l36 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: select latch, smallest balanced size} 2260 505 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 460 0 0 {name=M10
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 430 2 0 {name=l37 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2780 460 0 0 {name=l38 sig_type=std_logic lab=sel_qb}
C {devices/lab_pin.sym} 2820 490 2 0 {name=l39 sig_type=std_logic lab=sel_q}
C {devices/lab_pin.sym} 2820 460 2 0 {name=l40 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: select latch, smallest balanced size} 2780 505 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 690 2 0 {name=l41 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 180 720 0 0 {name=l42 sig_type=std_logic lab=sel_qb}
C {devices/lab_pin.sym} 220 750 2 0 {name=l43 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 720 2 0 {name=l44 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: smallest balanced size} 180 765 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=M12
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 690 2 0 {name=l45 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 700 720 0 0 {name=l46 sig_type=std_logic lab=sel_qb}
C {devices/lab_pin.sym} 740 750 2 0 {name=l47 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 740 720 2 0 {name=l48 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: smallest balanced size} 700 765 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 720 0 0 {name=M13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 690 2 0 {name=l49 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l50 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1260 750 2 0 {name=l51 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1260 720 2 0 {name=l52 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: smallest balanced size} 1220 765 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 720 0 0 {name=M14
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 690 2 0 {name=l53 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1740 720 0 0 {name=l54 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1780 750 2 0 {name=l55 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1780 720 2 0 {name=l56 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: smallest balanced size} 1740 765 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M15
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 950 2 0 {name=l57 sig_type=std_logic lab=track_in_b_n0}
C {devices/lab_pin.sym} 180 980 0 0 {name=l58 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 220 1010 2 0 {name=l59 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 980 2 0 {name=l60 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: track gate, smallest size} 180 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 980 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 950 2 0 {name=l61 sig_type=std_logic lab=track_in_b}
C {devices/lab_pin.sym} 700 980 0 0 {name=l62 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 740 1010 2 0 {name=l63 sig_type=std_logic lab=track_in_b_n0}
C {devices/lab_pin.sym} 740 980 2 0 {name=l64 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: track gate, smallest size} 700 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 980 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 950 2 0 {name=l65 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l66 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1260 1010 2 0 {name=l67 sig_type=std_logic lab=track_in_b}
C {devices/lab_pin.sym} 1260 980 2 0 {name=l68 sig_type=std_logic lab=avdd}
T {W/L 0.42/0.15: track gate, smallest size} 1220 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 980 0 0 {name=M18
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 950 2 0 {name=l69 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1740 980 0 0 {name=l70 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1780 1010 2 0 {name=l71 sig_type=std_logic lab=track_in_b}
C {devices/lab_pin.sym} 1780 980 2 0 {name=l72 sig_type=std_logic lab=avdd}
T {W/L 0.42/0.15: track gate, smallest size} 1740 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 980 0 0 {name=M19
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 950 2 0 {name=l73 sig_type=std_logic lab=track_in}
C {devices/lab_pin.sym} 2260 980 0 0 {name=l74 sig_type=std_logic lab=track_in_b}
C {devices/lab_pin.sym} 2300 1010 2 0 {name=l75 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2300 980 2 0 {name=l76 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: drives two switch gates, smallest balanced size} 2260 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 980 0 0 {name=M20
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 950 2 0 {name=l77 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2780 980 0 0 {name=l78 sig_type=std_logic lab=track_in_b}
C {devices/lab_pin.sym} 2820 1010 2 0 {name=l79 sig_type=std_logic lab=track_in}
C {devices/lab_pin.sym} 2820 980 2 0 {name=l80 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: drives two switch gates, smallest balanced size} 2780 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=M21
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1210 2 0 {name=l81 sig_type=std_logic lab=track_out_b_n0}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l82 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 220 1270 2 0 {name=l83 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 1240 2 0 {name=l84 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: track gate, smallest size} 180 1285 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1240 0 0 {name=M22
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1210 2 0 {name=l85 sig_type=std_logic lab=track_out_b}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l86 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 740 1270 2 0 {name=l87 sig_type=std_logic lab=track_out_b_n0}
C {devices/lab_pin.sym} 740 1240 2 0 {name=l88 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: track gate, smallest size} 700 1285 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1240 0 0 {name=M23
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1210 2 0 {name=l89 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 1240 0 0 {name=l90 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1260 1270 2 0 {name=l91 sig_type=std_logic lab=track_out_b}
C {devices/lab_pin.sym} 1260 1240 2 0 {name=l92 sig_type=std_logic lab=avdd}
T {W/L 0.42/0.15: track gate, smallest size} 1220 1285 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1240 0 0 {name=M24
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1210 2 0 {name=l93 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1740 1240 0 0 {name=l94 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1780 1270 2 0 {name=l95 sig_type=std_logic lab=track_out_b}
C {devices/lab_pin.sym} 1780 1240 2 0 {name=l96 sig_type=std_logic lab=avdd}
T {W/L 0.42/0.15: track gate, smallest size} 1740 1285 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1240 0 0 {name=M25
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 1210 2 0 {name=l97 sig_type=std_logic lab=track_out}
C {devices/lab_pin.sym} 2260 1240 0 0 {name=l98 sig_type=std_logic lab=track_out_b}
C {devices/lab_pin.sym} 2300 1270 2 0 {name=l99 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2300 1240 2 0 {name=l100 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: drives two switch gates, smallest balanced size} 2260 1285 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1240 0 0 {name=M26
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1210 2 0 {name=l101 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l102 sig_type=std_logic lab=track_out_b}
C {devices/lab_pin.sym} 2820 1270 2 0 {name=l103 sig_type=std_logic lab=track_out}
C {devices/lab_pin.sym} 2820 1240 2 0 {name=l104 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: drives two switch gates, smallest balanced size} 2780 1285 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=M27
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1470 2 0 {name=l105 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l106 sig_type=std_logic lab=track_in}
C {devices/lab_pin.sym} 220 1530 2 0 {name=l107 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 220 1500 2 0 {name=l108 sig_type=std_logic lab=avss}
T {W/L 1/0.15: low Vt for mid-rail, small input load} 180 1545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1500 0 0 {name=M28
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1470 2 0 {name=l109 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l110 sig_type=std_logic lab=track_in_b}
C {devices/lab_pin.sym} 740 1530 2 0 {name=l111 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 740 1500 2 0 {name=l112 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: low Vt for mid-rail, small input load} 700 1545 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1500 0 0 {name=M29
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1470 2 0 {name=l113 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l114 sig_type=std_logic lab=track_in}
C {devices/lab_pin.sym} 1260 1530 2 0 {name=l115 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 1260 1500 2 0 {name=l116 sig_type=std_logic lab=avss}
T {W/L 1/0.15: low Vt for mid-rail, small input load} 1220 1545 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1500 0 0 {name=M30
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1470 2 0 {name=l117 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 1740 1500 0 0 {name=l118 sig_type=std_logic lab=track_in_b}
C {devices/lab_pin.sym} 1780 1530 2 0 {name=l119 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 1780 1500 2 0 {name=l120 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: low Vt for mid-rail, small input load} 1740 1545 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1760 0 0 {name=M31
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1730 2 0 {name=l121 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l122 sig_type=std_logic lab=track_out}
C {devices/lab_pin.sym} 220 1790 2 0 {name=l123 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 1760 2 0 {name=l124 sig_type=std_logic lab=avss}
T {W/L 1/0.15: low Vt for mid-rail, small input load} 180 1805 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1760 0 0 {name=M32
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1730 2 0 {name=l125 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l126 sig_type=std_logic lab=track_out_b}
C {devices/lab_pin.sym} 740 1790 2 0 {name=l127 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 740 1760 2 0 {name=l128 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: low Vt for mid-rail, small input load} 700 1805 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1760 0 0 {name=M33
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1730 2 0 {name=l129 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l130 sig_type=std_logic lab=track_out}
C {devices/lab_pin.sym} 1260 1790 2 0 {name=l131 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 1760 2 0 {name=l132 sig_type=std_logic lab=avss}
T {W/L 1/0.15: low Vt for mid-rail, small input load} 1220 1805 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1760 0 0 {name=M34
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1730 2 0 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1740 1760 0 0 {name=l134 sig_type=std_logic lab=track_out_b}
C {devices/lab_pin.sym} 1780 1790 2 0 {name=l135 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 1780 1760 2 0 {name=l136 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: low Vt for mid-rail, small input load} 1740 1805 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2020 0 0 {name=M35
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1990 2 0 {name=l137 sig_type=std_logic lab=refhi}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l138 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 220 2050 2 0 {name=l139 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 220 2020 2 0 {name=l140 sig_type=std_logic lab=avss}
T {W/L 1/0.15: copy of the input switch, equal kickback path} 180 2065 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2020 0 0 {name=M36
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1990 2 0 {name=l141 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 700 2020 0 0 {name=l142 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 740 2050 2 0 {name=l143 sig_type=std_logic lab=refhi}
C {devices/lab_pin.sym} 740 2020 2 0 {name=l144 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: copy of the input switch, equal kickback path} 700 2065 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2020 0 0 {name=M37
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1990 2 0 {name=l145 sig_type=std_logic lab=reflo}
C {devices/lab_pin.sym} 1220 2020 0 0 {name=l146 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1260 2050 2 0 {name=l147 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1260 2020 2 0 {name=l148 sig_type=std_logic lab=avss}
T {W/L 1/0.15: copy of the input switch, equal kickback path} 1220 2065 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2020 0 0 {name=M38
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1990 2 0 {name=l149 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1740 2020 0 0 {name=l150 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 1780 2050 2 0 {name=l151 sig_type=std_logic lab=reflo}
C {devices/lab_pin.sym} 1780 2020 2 0 {name=l152 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: copy of the input switch, equal kickback path} 1740 2065 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2280 0 0 {name=M39
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2250 2 0 {name=l153 sig_type=std_logic lab=refhi}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l154 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 2310 2 0 {name=l155 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 220 2280 2 0 {name=l156 sig_type=std_logic lab=avss}
T {W/L 1/0.15: copy of the input switch, equal kickback path, off} 180 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2280 0 0 {name=M40
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2250 2 0 {name=l157 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 700 2280 0 0 {name=l158 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 740 2310 2 0 {name=l159 sig_type=std_logic lab=refhi}
C {devices/lab_pin.sym} 740 2280 2 0 {name=l160 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: copy of the input switch, equal kickback path, off} 700 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2280 0 0 {name=M41
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2250 2 0 {name=l161 sig_type=std_logic lab=reflo}
C {devices/lab_pin.sym} 1220 2280 0 0 {name=l162 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1260 2310 2 0 {name=l163 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1260 2280 2 0 {name=l164 sig_type=std_logic lab=avss}
T {W/L 1/0.15: copy of the input switch, equal kickback path, off} 1220 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2280 0 0 {name=M42
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 2250 2 0 {name=l165 sig_type=std_logic lab=tap_lo}
C {devices/lab_pin.sym} 1740 2280 0 0 {name=l166 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 2310 2 0 {name=l167 sig_type=std_logic lab=reflo}
C {devices/lab_pin.sym} 1780 2280 2 0 {name=l168 sig_type=std_logic lab=avdd}
T {W/L 2/0.35: copy of the input switch, equal kickback path, off} 1740 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2540 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2510 2 0 {name=l169 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 200 2570 2 0 {name=l170 sig_type=std_logic lab=avss}
T {W/L 3.5/3.5: 26 fF holds the kick of two comparators} 180 2585 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2540 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2510 2 0 {name=l171 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 720 2570 2 0 {name=l172 sig_type=std_logic lab=avss}
T {W/L 3.5/3.5: 26 fF holds the kick of two comparators} 700 2585 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2540 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2510 2 0 {name=l173 sig_type=std_logic lab=refhi}
C {devices/lab_pin.sym} 1240 2570 2 0 {name=l174 sig_type=std_logic lab=avss}
T {W/L 3.5/3.5: 26 fF holds the kick of two comparators} 1220 2585 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2540 0 0 {name=C4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 2510 2 0 {name=l175 sig_type=std_logic lab=reflo}
C {devices/lab_pin.sym} 1760 2570 2 0 {name=l176 sig_type=std_logic lab=avss}
T {W/L 3.5/3.5: 26 fF holds the kick of two comparators} 1740 2585 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 2800 0 0 {name=C5
m=1
value=3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 200 2770 2 0 {name=l177 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 200 2830 2 0 {name=l178 sig_type=std_logic lab=avss}
T {3f: wire-load estimate} 180 2845 0 0 0.25 0.25 {}
C {devices/capa.sym} 720 2800 0 0 {name=C6
m=1
value=3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 720 2770 2 0 {name=l179 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 720 2830 2 0 {name=l180 sig_type=std_logic lab=avss}
T {3f: wire-load estimate} 700 2845 0 0 0.25 0.25 {}
C {devices/capa.sym} 1240 2800 0 0 {name=C7
m=1
value=3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1240 2770 2 0 {name=l181 sig_type=std_logic lab=refhi}
C {devices/lab_pin.sym} 1240 2830 2 0 {name=l182 sig_type=std_logic lab=avss}
T {3f: wire-load estimate} 1220 2845 0 0 0.25 0.25 {}
C {devices/capa.sym} 1760 2800 0 0 {name=C8
m=1
value=3f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1760 2770 2 0 {name=l183 sig_type=std_logic lab=reflo}
C {devices/lab_pin.sym} 1760 2830 2 0 {name=l184 sig_type=std_logic lab=avss}
T {3f: wire-load estimate} 1740 2845 0 0 0.25 0.25 {}
