v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=avss}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -440 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 -400 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -200 -320 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} -200 -280 0 0 {name=p9 lab=ph1}
C {devices/ipin.sym} -200 -240 0 0 {name=p10 lab=ph2}
C {devices/opin.sym} -200 -200 0 0 {name=p11 lab=cmfb_sense}
C {devices/ipin.sym} -200 -160 0 0 {name=p12 lab=cmfb_ctrl}
C {devices/ipin.sym} -200 -120 0 0 {name=p13 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Mbias
W=16
L=1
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
C {devices/lab_pin.sym} 220 -630 2 0 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -570 2 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -600 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {W/L 16/1: 10 uA diode at the ibias pin, Vov about 0.13 V so the output loads keep 0.3 V headroom} 180 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=Mtail
W=80
L=1
nf=8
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
C {devices/lab_pin.sym} 1020 -630 2 0 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 -570 2 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -600 2 0 {name=l8 sig_type=std_logic lab=avdd}
T {W/L 80/1: five units of Mbias, 50 uA tail, Vov 0.13 V} 980 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=Minp
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 1820 -630 2 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1820 -570 2 0 {name=l11 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1820 -600 2 0 {name=l12 sig_type=std_logic lab=tail}
T {W/L 40/1: lvt pair, gm 0.27 mS at 25 uA, 40 um2 for 3 mV offset sigma} 1780 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -600 0 0 {name=Minn
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 2620 -630 2 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2620 -570 2 0 {name=l15 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 2620 -600 2 0 {name=l16 sig_type=std_logic lab=tail}
T {W/L 40/1: matched to Minp} 2580 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=Mloadn
W=12
L=2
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
C {devices/lab_pin.sym} 220 -390 2 0 {name=l17 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l18 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l19 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 -360 2 0 {name=l20 sig_type=std_logic lab=avss}
T {W/L 12/2: 25 uA first-stage load, long for output resistance} 180 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=Mloadp
W=12
L=2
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
C {devices/lab_pin.sym} 1020 -390 2 0 {name=l21 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l22 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 1020 -330 2 0 {name=l23 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 -360 2 0 {name=l24 sig_type=std_logic lab=avss}
T {W/L 12/2: matched to Mloadn} 980 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -360 0 0 {name=Mcmctrl
W=32
L=1
nf=2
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
C {devices/lab_pin.sym} 1820 -390 2 0 {name=l25 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=l26 sig_type=std_logic lab=cmfb_ctrl}
C {devices/lab_pin.sym} 1820 -330 2 0 {name=l27 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 1820 -360 2 0 {name=l28 sig_type=std_logic lab=avdd}
T {W/L 32/1: two units of Mbias, 20 uA when cmfb_ctrl equals ibias} 1780 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -360 0 0 {name=Mcmdiode
W=9.6
L=2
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
C {devices/lab_pin.sym} 2620 -390 2 0 {name=l29 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 2580 -360 0 0 {name=l30 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 2620 -330 2 0 {name=l31 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2620 -360 2 0 {name=l32 sig_type=std_logic lab=avss}
T {W/L 9.6/2: 20 uA diode, mirrors 1.25 times into each first-stage load} 2580 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=Moutn
W=52
L=2
nf=4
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
C {devices/lab_pin.sym} 220 -150 2 0 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l34 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 220 -90 2 0 {name=l35 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 -120 2 0 {name=l36 sig_type=std_logic lab=avss}
T {W/L 52/2: lvt holds the first stage near 0.6 V, gm 1 mS at 80 uA, long for gain at ff_hot} 180 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=Moutp
W=52
L=2
nf=4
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
C {devices/lab_pin.sym} 1020 -150 2 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l38 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1020 -90 2 0 {name=l39 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 -120 2 0 {name=l40 sig_type=std_logic lab=avss}
T {W/L 52/2: matched to Moutn} 980 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -120 0 0 {name=Mloadoutn
W=128
L=1
nf=16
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
C {devices/lab_pin.sym} 1820 -150 2 0 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 -90 2 0 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1820 -120 2 0 {name=l44 sig_type=std_logic lab=avdd}
T {W/L 128/1: eight units, 80 uA, saturated up to 1.3 V at 1.62 V} 1780 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -120 0 0 {name=Mloadoutp
W=128
L=1
nf=16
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
C {devices/lab_pin.sym} 2620 -150 2 0 {name=l45 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2580 -120 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2620 -90 2 0 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2620 -120 2 0 {name=l48 sig_type=std_logic lab=avdd}
T {W/L 128/1: matched to Mloadoutn} 2580 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=Rzn
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 90 2 0 {name=l49 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 200 150 2 0 {name=l50 sig_type=std_logic lab=zeron}
C {devices/lab_pin.sym} 180 120 0 0 {name=l51 sig_type=std_logic lab=avss}
T {W/L 1/14: about 4.6 kOhm, puts the Miller zero in the left half plane} 180 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 120 0 0 {name=Rzp
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 90 2 0 {name=l52 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1000 150 2 0 {name=l53 sig_type=std_logic lab=zerop}
C {devices/lab_pin.sym} 980 120 0 0 {name=l54 sig_type=std_logic lab=avss}
T {W/L 1/14: matched to Rzn} 980 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 120 0 0 {name=Ccn model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 90 2 0 {name=l55 sig_type=std_logic lab=zeron}
C {devices/lab_pin.sym} 1800 150 2 0 {name=l56 sig_type=std_logic lab=outn}
T {18 x 18 um: 0.65 pF Miller capacitor, loop crossover 20 MHz at ss_cold} 1780 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 120 0 0 {name=Ccp model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 90 2 0 {name=l57 sig_type=std_logic lab=zerop}
C {devices/lab_pin.sym} 2600 150 2 0 {name=l58 sig_type=std_logic lab=outp}
T {18 x 18 um: matched to Ccn} 2580 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 360 0 0 {name=Cctrl model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 330 2 0 {name=l59 sig_type=std_logic lab=cmfb_ctrl}
C {devices/lab_pin.sym} 200 390 2 0 {name=l60 sig_type=std_logic lab=avdd}
T {20 x 20 um: 0.8 pF, lowers the common-mode feedback factor for 60 degrees} 180 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 360 0 0 {name=Csensep model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 2 0 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 390 2 0 {name=l62 sig_type=std_logic lab=cmfb_sense}
T {7 x 7 um: 100 fF sense capacitor, small against the 1.3 pF load} 980 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 360 0 0 {name=Csensen model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 2 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 390 2 0 {name=l64 sig_type=std_logic lab=cmfb_sense}
T {7 x 7 um: matched to Csensep} 1780 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 360 0 0 {name=Crefreshp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 330 2 0 {name=l65 sig_type=std_logic lab=refreshp_out}
C {devices/lab_pin.sym} 2600 390 2 0 {name=l66 sig_type=std_logic lab=refreshp_ctrl}
T {5 x 5 um: 50 fF, half the sense capacitor, refreshed each period} 2580 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=Crefreshn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 2 0 {name=l67 sig_type=std_logic lab=refreshn_out}
C {devices/lab_pin.sym} 200 630 2 0 {name=l68 sig_type=std_logic lab=refreshn_ctrl}
T {5 x 5 um: matched to Crefreshp} 180 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=Mloopoutp_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l69 sig_type=std_logic lab=refreshp_out}
C {devices/lab_pin.sym} 980 600 0 0 {name=l70 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l72 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 980 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=Mloopoutp_pmos
W=0.84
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
C {devices/lab_pin.sym} 1820 570 2 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l74 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 1820 630 2 0 {name=l75 sig_type=std_logic lab=refreshp_out}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l76 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 1780 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 600 0 0 {name=Mloopoutn_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 570 2 0 {name=l77 sig_type=std_logic lab=refreshn_out}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l78 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2620 630 2 0 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2620 600 2 0 {name=l80 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 2580 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 840 0 0 {name=Mloopoutn_pmos
W=0.84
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
C {devices/lab_pin.sym} 220 810 2 0 {name=l81 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 840 0 0 {name=l82 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 220 870 2 0 {name=l83 sig_type=std_logic lab=refreshn_out}
C {devices/lab_pin.sym} 220 840 2 0 {name=l84 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 180 885 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 840 0 0 {name=Mloopctrlp_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 810 2 0 {name=l85 sig_type=std_logic lab=refreshp_ctrl}
C {devices/lab_pin.sym} 980 840 0 0 {name=l86 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1020 870 2 0 {name=l87 sig_type=std_logic lab=cmfb_sense}
C {devices/lab_pin.sym} 1020 840 2 0 {name=l88 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 980 885 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 840 0 0 {name=Mloopctrlp_pmos
W=0.84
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
C {devices/lab_pin.sym} 1820 810 2 0 {name=l89 sig_type=std_logic lab=cmfb_sense}
C {devices/lab_pin.sym} 1780 840 0 0 {name=l90 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 1820 870 2 0 {name=l91 sig_type=std_logic lab=refreshp_ctrl}
C {devices/lab_pin.sym} 1820 840 2 0 {name=l92 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 1780 885 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 840 0 0 {name=Mloopctrln_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 810 2 0 {name=l93 sig_type=std_logic lab=refreshn_ctrl}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l94 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2620 870 2 0 {name=l95 sig_type=std_logic lab=cmfb_sense}
C {devices/lab_pin.sym} 2620 840 2 0 {name=l96 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 2580 885 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1080 0 0 {name=Mloopctrln_pmos
W=0.84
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
C {devices/lab_pin.sym} 220 1050 2 0 {name=l97 sig_type=std_logic lab=cmfb_sense}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l98 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 220 1110 2 0 {name=l99 sig_type=std_logic lab=refreshn_ctrl}
C {devices/lab_pin.sym} 220 1080 2 0 {name=l100 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 180 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1080 0 0 {name=Mrefreshoutp_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1050 2 0 {name=l101 sig_type=std_logic lab=refreshp_out}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l102 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1020 1110 2 0 {name=l103 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 1080 2 0 {name=l104 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 980 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1080 0 0 {name=Mrefreshoutp_pmos
W=0.84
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
C {devices/lab_pin.sym} 1820 1050 2 0 {name=l105 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1780 1080 0 0 {name=l106 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 1820 1110 2 0 {name=l107 sig_type=std_logic lab=refreshp_out}
C {devices/lab_pin.sym} 1820 1080 2 0 {name=l108 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 1780 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1080 0 0 {name=Mrefreshoutn_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1050 2 0 {name=l109 sig_type=std_logic lab=refreshn_out}
C {devices/lab_pin.sym} 2580 1080 0 0 {name=l110 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 2620 1110 2 0 {name=l111 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2620 1080 2 0 {name=l112 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 2580 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1320 0 0 {name=Mrefreshoutn_pmos
W=0.84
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
C {devices/lab_pin.sym} 220 1290 2 0 {name=l113 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l114 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 220 1350 2 0 {name=l115 sig_type=std_logic lab=refreshn_out}
C {devices/lab_pin.sym} 220 1320 2 0 {name=l116 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 180 1365 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1320 0 0 {name=Mrefreshctrlp_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1290 2 0 {name=l117 sig_type=std_logic lab=refreshp_ctrl}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l118 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1020 1350 2 0 {name=l119 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 1320 2 0 {name=l120 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 980 1365 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1320 0 0 {name=Mrefreshctrlp_pmos
W=0.84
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
C {devices/lab_pin.sym} 1820 1290 2 0 {name=l121 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l122 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 1820 1350 2 0 {name=l123 sig_type=std_logic lab=refreshp_ctrl}
C {devices/lab_pin.sym} 1820 1320 2 0 {name=l124 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 1780 1365 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1320 0 0 {name=Mrefreshctrln_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1290 2 0 {name=l125 sig_type=std_logic lab=refreshn_ctrl}
C {devices/lab_pin.sym} 2580 1320 0 0 {name=l126 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 2620 1350 2 0 {name=l127 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2620 1320 2 0 {name=l128 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection} 2580 1365 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1560 0 0 {name=Mrefreshctrln_pmos
W=0.84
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
C {devices/lab_pin.sym} 220 1530 2 0 {name=l129 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l130 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 220 1590 2 0 {name=l131 sig_type=std_logic lab=refreshn_ctrl}
C {devices/lab_pin.sym} 220 1560 2 0 {name=l132 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the upper half of the output swing} 180 1605 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1560 0 0 {name=Minvertph1_nmos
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
C {devices/lab_pin.sym} 1020 1530 2 0 {name=l133 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l134 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1020 1590 2 0 {name=l135 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 1560 2 0 {name=l136 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: local complement for the transmission gates} 980 1605 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=Minvertph1_pmos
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
C {devices/lab_pin.sym} 1820 1530 2 0 {name=l137 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l138 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1820 1590 2 0 {name=l139 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 1820 1560 2 0 {name=l140 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: local complement for the transmission gates} 1780 1605 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1560 0 0 {name=Minvertph2_nmos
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
C {devices/lab_pin.sym} 2620 1530 2 0 {name=l141 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 2580 1560 0 0 {name=l142 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 2620 1590 2 0 {name=l143 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2620 1560 2 0 {name=l144 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: local complement for the transmission gates} 2580 1605 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=Minvertph2_pmos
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
C {devices/lab_pin.sym} 220 1770 2 0 {name=l145 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l146 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 220 1830 2 0 {name=l147 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 220 1800 2 0 {name=l148 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: local complement for the transmission gates} 180 1845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2280 0 0 {name=Mholdoutp_nmos
W=2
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
C {devices/lab_pin.sym} 220 2250 2 0 {name=l300 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l301 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 2310 2 0 {name=l302 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 2280 2 0 {name=l303 sig_type=std_logic lab=avss}
T {W/L 2/0.15: lvt, holds outp at vcm in reset against the 80 uA output load} 180 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2280 0 0 {name=Mholdoutp_pmos
W=8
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
C {devices/lab_pin.sym} 1020 2250 2 0 {name=l304 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 2280 0 0 {name=l305 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1020 2310 2 0 {name=l306 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 2280 2 0 {name=l307 sig_type=std_logic lab=avdd}
T {W/L 8/0.35: lvt, sinks the 80 uA where the nmos has no overdrive at 1.62 V} 980 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2280 0 0 {name=Mholdoutn_nmos
W=2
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
C {devices/lab_pin.sym} 1820 2250 2 0 {name=l308 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1780 2280 0 0 {name=l309 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1820 2310 2 0 {name=l310 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 2280 2 0 {name=l311 sig_type=std_logic lab=avss}
T {W/L 2/0.15: matched to Mholdoutp_nmos} 1780 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2280 0 0 {name=Mholdoutn_pmos
W=8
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
C {devices/lab_pin.sym} 2620 2250 2 0 {name=l312 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2580 2280 0 0 {name=l313 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2620 2310 2 0 {name=l314 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2620 2280 2 0 {name=l315 sig_type=std_logic lab=avdd}
T {W/L 8/0.35: matched to Mholdoutp_pmos} 2580 2325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2520 0 0 {name=Mholdcmfb_nmos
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2490 2 0 {name=l316 sig_type=std_logic lab=cmfb_sense}
C {devices/lab_pin.sym} 180 2520 0 0 {name=l317 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 2550 2 0 {name=l318 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 2520 2 0 {name=l319 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: lvt, sets the control node to its refresh level in reset} 180 2565 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2520 0 0 {name=Mholdcmfb_pmos
W=0.84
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
C {devices/lab_pin.sym} 1020 2490 2 0 {name=l320 sig_type=std_logic lab=cmfb_sense}
C {devices/lab_pin.sym} 980 2520 0 0 {name=l321 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1020 2550 2 0 {name=l322 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 2520 2 0 {name=l323 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.35: lvt, passes the refresh level near the upper rail} 980 2565 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2520 0 0 {name=Minvertrst_nmos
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
C {devices/lab_pin.sym} 1820 2490 2 0 {name=l324 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1780 2520 0 0 {name=l325 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1820 2550 2 0 {name=l326 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1820 2520 2 0 {name=l327 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: local complement of rst} 1780 2565 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2520 0 0 {name=Minvertrst_pmos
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
C {devices/lab_pin.sym} 2620 2490 2 0 {name=l328 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2580 2520 0 0 {name=l329 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2620 2550 2 0 {name=l330 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2620 2520 2 0 {name=l331 sig_type=std_logic lab=avdd}
T {W/L 0.84/0.15: local complement of rst} 2580 2565 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2760 0 0 {name=Mreleasen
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
C {devices/lab_pin.sym} 220 2730 2 0 {name=l340 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 180 2760 0 0 {name=l341 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 2790 2 0 {name=l342 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 2760 2 0 {name=l343 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: turns the output device off in reset, so the hold meets only the load current} 180 2805 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2760 0 0 {name=Mreleasep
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
C {devices/lab_pin.sym} 1020 2730 2 0 {name=l344 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 980 2760 0 0 {name=l345 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1020 2790 2 0 {name=l346 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 2760 2 0 {name=l347 sig_type=std_logic lab=avss}
T {W/L 0.42/0.15: matched to Mreleasen} 980 2805 0 0 0.25 0.25 {}
