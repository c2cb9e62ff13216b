OTA differential and common-mode loop gain in the amplify phase
.option num_threads=1
.include $ROOT/spice/laiqor_sub_adc.spice
.include $ROOT/build/extracted/laiqor_mdac_straps.spice

vsupply avdd 0 {vdd}
xbias avdd 0 ibias bias_spare_sink bias_spare_zero bias_spare_one vcmi laiqor_bias

* references through the package, decoupled on chip
vrefp_source vrefp_pin 0 1.3
rrefp vrefp_pin vrefp_pkg 10
lrefp vrefp_pkg vrefp 2n
xdecouple_p vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
vrefn_source vrefn_pin 0 0.5
rrefn vrefn_pin vrefn_pkg 10
lrefn vrefn_pkg vrefn 2n
xdecouple_n vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
vcm_source vcm_pin 0 0.9
rcm vcm_pin vcm_pkg 10
lcm vcm_pkg vcm 2n
xdecouple_cm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
vinp vinp 0 0.9
vinn vinn 0 0.9

* static gate levels of P1: set a amplifies with d = 0, set b samples the output
vhigh high_source 0 {vdd}
rhigh high_source high_in 200
vlow low_source 0 0
rlow low_source low_in 200
xgate_on high_in 0 0 avdd avdd gate_on sky130_fd_sc_hd__buf_2
xgate_off low_in 0 0 avdd avdd gate_off sky130_fd_sc_hd__buf_2

xarray avdd 0 vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ gate_off gate_on gate_off gate_on gate_off gate_on gate_on gate_off
+ gate_off gate_on gate_on gate_off gate_off gate_on gate_off gate_on
+ gate_on gate_off gate_off gate_on gate_on gate_off gate_on gate_off
+ gate_off gate_on gate_off gate_on gate_off gate_on gate_off gate_on
+ gate_off gate_on laiqor_mdac_array
xota avdd 0 sump sumn driven_p driven_n vcm ibias gate_on gate_off sense control gate_off laiqor_ota

* Straps between the OTA and the array, the core's extraction less its two leaves' (make extracted).
* The loop is broken between the leaves, so the flattened core can't be used here. The straps of
* the outputs and of cmfb sit on the network's side of each probe.
xstraps avdd 0 vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ gate_off gate_on gate_off gate_on gate_off gate_on gate_on gate_off
+ gate_off gate_on gate_on gate_off gate_off gate_on gate_off gate_on
+ gate_on gate_off gate_off gate_on gate_on gate_off gate_on gate_off
+ gate_off gate_on gate_off gate_on gate_off gate_on gate_off gate_on
+ gate_off gate_on ibias gate_on gate_off gate_off sense laiqor_mdac_straps

* The sub-ADC as it is in amplify: mux tracking the outputs (cmp_sel low), comparators not strobed.
* Its ph2 is held high to keep the select latch transparent, because with static phases a closed
* latch holds whatever level the operating point leaves on it; ph2 reaches nothing else in it.
xsub_adc avdd 0 vinp vinn outp outn vrefp vrefn gate_on gate_on gate_off gate_off sub_dhi sub_dlo
+ laiqor_sub_adc

* differential probe between the OTA outputs (driven) and the array (outp, outn)
vprobe_p outp driven_p dc 0 ac 0.5
vprobe_n outn driven_n dc 0 ac 0.5 180
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* common-mode probe between the network output (sense) and the OTA's control input
vprobe_cm control sense dc 0 ac 0
iprobe_cm 0 control dc 0 ac 0

* the capacitors hold the loops' dc state by charge, which a dc solution cannot see: these
* sources set it (summing nodes at vcmi, cmfb_ctrl at ibias + output common mode - vcm) and
* the 1 MH inductors keep them out of the ac loops
lhold_p outp hold_p 1e6
lhold_n outn hold_n 1e6
bhold_p hold_p sump v = v(vcm) - v(vcmi)
bhold_n hold_n sumn v = v(vcm) - v(vcmi)
bservo servo 0 v = v(ibias) + (v(outp) + v(outn))/2 - v(vcm)
lservo servo control 1e6

.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.45 v(sumn)=0.45 v(control)='vdd-1.1' v(ibias)='vdd-1.1' v(vcmi)=0.45
.nodeset v(xbias.vbn)=0.74 v(xbias.vbp)='vdd-1.1' v(xota.firstp)=0.6 v(xota.firstn)=0.6 v(xota.loadgate)=0.6 v(xota.tail)=1.1

.control
set num_threads=1
* A first Newton solve from the nodesets can land the extracted bias in a false state with ibias
* above the supply; going straight to gmin stepping finds the working one, which is checked below.
option noopiter
op
let out_cm = (v(outp) + v(outn))/2
let sum_cm = (v(sump) + v(sumn))/2
echo "out_cm_v = $&out_cm"
echo "sum_cm_v = $&sum_cm"
set working = 1
if abs(out_cm - v(vcm)) gt 0.05
  set working = 0
end
if abs(sum_cm - v(vcmi)) gt 0.05
  set working = 0
end
let mux_out = v(xsub_adc.xmux.track_out)
let mux_in = v(xsub_adc.xmux.track_in)
echo "mux_track_out_v = $&mux_out"
echo "mux_track_in_v = $&mux_in"
if mux_out lt 0.9*v(avdd) or mux_in gt 0.1*v(avdd)
  set working = 0
end

* differential loop, voltage then current injection
ac dec 40 1e4 3e9
let tv = -(v(driven_p) - v(driven_n))/(v(outp) - v(outn))
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = 0.5
alter @iprobe_n[acphase] = 180
ac dec 40 1e4 3e9
let driver = i(vprobe_p) - i(vprobe_n)
let ti = driver/(1 - driver)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(tloop)
let tphase = 180/pi*cph(tloop)
wrdata loop_differential.txt tmag tphase
meas ac crossover_hz when tmag=0 fall=1
meas ac loop_phase_deg find tphase at=crossover_hz
let margin = 180 + loop_phase_deg
set margin_text = "$&margin"

* common-mode loop
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
alter vprobe_cm acmag = 1
ac dec 40 1e4 3e9
let cm_tv = -v(sense)/v(control)
alter vprobe_cm acmag = 0
alter iprobe_cm acmag = 1
ac dec 40 1e4 3e9
let cm_driver = i(vprobe_cm)
let cm_ti = cm_driver/(1 - cm_driver)
let cm_loop = (ac3.cm_tv*cm_ti - 1)/(ac3.cm_tv + cm_ti + 2)
let cm_mag = db(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)
wrdata loop_common_mode.txt cm_mag cm_phase
meas ac cm_crossover_hz when cm_mag=0 fall=1
meas ac cm_loop_phase_deg find cm_phase at=cm_crossover_hz
let cm_margin = 180 + cm_loop_phase_deg
set cm_margin_text = "$&cm_margin"

if $working = 0
  echo operating point is not the working state, margins forced to -999
  set margin_text = -999
  set cm_margin_text = -999
end
echo "phase_margin_deg = $margin_text"
echo "cm_phase_margin_deg = $cm_margin_text"
.endc
.end
