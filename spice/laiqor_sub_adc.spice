.subckt laiqor_sub_adc avdd avss vinp vinn outp outn vrefp vrefn ph1 ph2 strobe cmp_sel dhi dlo

* input select latched in ph2, tracking in ph1 and holding in ph2, with matching switches on the taps
xmux avdd avss vinp vinn outp outn ph1 ph2 cmp_sel tap_hi tap_lo cmpp cmpn refhi reflo laiqor_sub_adc_mux

* threshold ladder, 3:2:3 of equal units from vrefp to vrefn
xr1 vrefp ladder1 avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1
xr2 ladder1 ladder2 avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1
xr3 ladder2 tap_hi avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1
xr4 tap_hi ladder3 avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1
xr5 ladder3 tap_lo avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1
xr6 tap_lo ladder4 avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1
xr7 ladder4 ladder5 avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1
xr8 ladder5 vrefn avss sky130_fd_pr__res_high_po w=1 l=28 mult=1 m=1

* tap decoupling, sized like the array on the inputs so that kickback cancels
xc1 tap_hi avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xc2 tap_lo avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* comparators at +0.2 V and -0.2 V
xhi avdd avss cmpp cmpn refhi reflo strobe dhi hi_outlo laiqor_comparator
xlo avdd avss cmpp cmpn reflo refhi strobe lo_outhi dlo laiqor_comparator

.ends laiqor_sub_adc
