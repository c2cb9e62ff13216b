v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=ibn0}
C {devices/iopin.sym} -200 -480 0 0 {name=p4 lab=ibn1}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=ibp0}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=ibp1}
C {devices/opin.sym} -200 -360 0 0 {name=p7 lab=vcmi}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Mcorea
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
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -570 2 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -600 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {W/L 16/1: 10 uA unit, same as the OTA's diode so mirrors match} 180 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=Mcoreb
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
C {devices/lab_pin.sym} 1020 -630 2 0 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -570 2 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -600 2 0 {name=l8 sig_type=std_logic lab=avdd}
T {W/L 16/1: diode of the PMOS mirror, matched to Mcorea} 980 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=Mcorediode
W=4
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
C {devices/lab_pin.sym} 1820 -630 2 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 -570 2 0 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1820 -600 2 0 {name=l12 sig_type=std_logic lab=avss}
T {W/L 4/2: 10 uA unit, long for a clean square law} 1780 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -600 0 0 {name=Mcorewide0
W=4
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
C {devices/lab_pin.sym} 2620 -630 2 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2620 -570 2 0 {name=l15 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 2620 -600 2 0 {name=l16 sig_type=std_logic lab=avss}
T {W/L 4/2: one of 4 units, K = 4 sets gm = 1/R times a constant} 2580 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=Mcorewide1
W=4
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
C {devices/lab_pin.sym} 220 -390 2 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l19 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 220 -360 2 0 {name=l20 sig_type=std_logic lab=avss}
T {W/L 4/2: one of 4 units, K = 4 sets gm = 1/R times a constant} 180 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=Mcorewide2
W=4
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
C {devices/lab_pin.sym} 1020 -390 2 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 -330 2 0 {name=l23 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1020 -360 2 0 {name=l24 sig_type=std_logic lab=avss}
T {W/L 4/2: one of 4 units, K = 4 sets gm = 1/R times a constant} 980 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -360 0 0 {name=Mcorewide3
W=4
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
C {devices/lab_pin.sym} 1820 -390 2 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 -330 2 0 {name=l27 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1820 -360 2 0 {name=l28 sig_type=std_logic lab=avss}
T {W/L 4/2: one of 4 units, K = 4 sets gm = 1/R times a constant} 1780 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -360 0 0 {name=Rdegen
W=1
L=25.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -390 2 0 {name=l29 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 2600 -330 2 0 {name=l30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2580 -360 0 0 {name=l31 sig_type=std_logic lab=avss}
T {W/L 1/25.5: sets 10 uA, gm of the unit tracks 1/R} 2580 -315 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=Mstartpull
W=0.42
L=20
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
C {devices/lab_pin.sym} 220 -150 2 0 {name=l32 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l33 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 -90 2 0 {name=l34 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 220 -120 2 0 {name=l35 sig_type=std_logic lab=avdd}
T {W/L 0.42/20: weak pull-up, about 0.5 uA, lifts the start-up node while the core is off} 180 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=Mstartsense
W=2
L=1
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
C {devices/lab_pin.sym} 1020 -150 2 0 {name=l36 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 -90 2 0 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 -120 2 0 {name=l39 sig_type=std_logic lab=avss}
T {W/L 2/1: pulls the start-up node down once vbn conducts} 980 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=Mstartkick
W=1
L=1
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
C {devices/lab_pin.sym} 1820 -150 2 0 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l41 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1820 -90 2 0 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1820 -120 2 0 {name=l43 sig_type=std_logic lab=avss}
T {W/L 1/1: draws current from the PMOS diode until the core runs} 1780 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -120 0 0 {name=Msinkzero
W=4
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
C {devices/lab_pin.sym} 2620 -150 2 0 {name=l44 sig_type=std_logic lab=ibn0}
C {devices/lab_pin.sym} 2580 -120 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2620 -90 2 0 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2620 -120 2 0 {name=l47 sig_type=std_logic lab=avss}
T {W/L 4/2: 10 uA sink, matched to Mcorediode} 2580 -75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=Msinkone
W=4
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
C {devices/lab_pin.sym} 220 90 2 0 {name=l48 sig_type=std_logic lab=ibn1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 150 2 0 {name=l50 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 120 2 0 {name=l51 sig_type=std_logic lab=avss}
T {W/L 4/2: 10 uA sink, matched to Mcorediode} 180 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=Msourcezero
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
C {devices/lab_pin.sym} 1020 90 2 0 {name=l52 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 980 120 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 150 2 0 {name=l54 sig_type=std_logic lab=ibp0}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l55 sig_type=std_logic lab=avdd}
T {W/L 16/1: 10 uA source} 980 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 120 0 0 {name=Msourceone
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
C {devices/lab_pin.sym} 1820 90 2 0 {name=l56 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 150 2 0 {name=l58 sig_type=std_logic lab=ibp1}
C {devices/lab_pin.sym} 1820 120 2 0 {name=l59 sig_type=std_logic lab=avdd}
T {W/L 16/1: 10 uA source} 1780 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 120 0 0 {name=Mvcmi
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
C {devices/lab_pin.sym} 2620 90 2 0 {name=l60 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2580 120 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2620 150 2 0 {name=l62 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2620 120 2 0 {name=l63 sig_type=std_logic lab=avdd}
T {W/L 16/1: 10 uA into the replica resistor} 2580 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=Rvcmi
W=1
L=138
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 330 2 0 {name=l64 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 200 390 2 0 {name=l65 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 180 360 0 0 {name=l66 sig_type=std_logic lab=avss}
T {W/L 1/138: 10 uA gives about 0.45 V, same material as Rdegen} 180 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 360 0 0 {name=Cvcmi0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 2 0 {name=l67 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1000 390 2 0 {name=l68 sig_type=std_logic lab=avss}
T {30 x 30 um: 1.8 pF, holds vcmi against top-plate charge} 980 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 360 0 0 {name=Cvcmi1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 2 0 {name=l69 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1800 390 2 0 {name=l70 sig_type=std_logic lab=avss}
T {30 x 30 um: 1.8 pF, holds vcmi against top-plate charge} 1780 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 360 0 0 {name=Cvcmi2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 330 2 0 {name=l71 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2600 390 2 0 {name=l72 sig_type=std_logic lab=avss}
T {30 x 30 um: 1.8 pF, holds vcmi against top-plate charge} 2580 405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=Cvcmi3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 2 0 {name=l73 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 200 630 2 0 {name=l74 sig_type=std_logic lab=avss}
T {30 x 30 um: 1.8 pF, holds vcmi against top-plate charge} 180 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Cvbn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 2 0 {name=l75 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1000 630 2 0 {name=l76 sig_type=std_logic lab=avss}
T {10 x 10 um: filters vbn against supply and substrate steps} 980 645 0 0 0.25 0.25 {}
