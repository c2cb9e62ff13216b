* two levels with every kind of device, hand-counted areas in the test
**.subckt leaf a b avss
XM1 a b avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ mult=1 m=3
XR1 a b avss sky130_fd_pr__res_high_po_0p35 W=0.35 L=10 mult=1 m=1
XC1 a avss sky130_fd_pr__cap_mim_m3_1 W=4 L=5 MF=1 m=2
**.ends

.subckt top a b avss vdd
xleaf1 a b avss leaf
xleaf2 b a avss leaf m=2
xcap a avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xbuf a avss avss vdd vdd b sky130_fd_sc_hd__buf_2
.ends top
