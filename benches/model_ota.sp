OTA gain over output swing, input offset and input-referred noise, for the error model
.option num_threads=1 noopiter keepopinfo
.param swing=0

vsupply avdd 0 {vdd}
xbias avdd 0 ibias spare_sink spare_source_zero spare_source_one vcmi laiqor_bias
xota avdd 0 inp inn outp outn vcm ibias ph1 0 cmfb_sense cmfb_ctrl 0 laiqor_ota
vcm vcm 0 0.9
vph1 ph1 0 {vdd}
* load in amplify: the sampling set's 1 pF, the sub-ADC and the wiring, about 1.3 pF a side
cload_p outp 0 1.3p
cload_n outn 0 1.3p

* unused bias outputs into their usual consumers' diodes
xspare_sink spare_sink spare_sink avdd avdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xspare_zero spare_source_zero spare_source_zero 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xspare_one spare_source_one spare_source_one 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* Dc feedback through inductors holds the inputs at vcmi and the output at the swing level, while
* the ac drive through the 1 F capacitors opens the loop. The fed-back input is clamped 0.25 V above
* vcmi, because unclamped it has a false solution with both outputs at the supply and the input pair
* off.
vswing swing 0 {swing}
bshift_p feed_p 0 v = min(v(outp) - v(vcm) + v(vcmi) - v(swing)/2, v(vcmi) + 0.25)
bshift_n feed_n 0 v = min(v(outn) - v(vcm) + v(vcmi) + v(swing)/2, v(vcmi) + 0.25)
lfeed_p feed_p inp 1e6
lfeed_n feed_n inn 1e6
cdrive_p inp drive_p 1
cdrive_n inn drive_n 1
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180

* The switched-capacitor network holds cmfb_ctrl by charge, which a dc solution cannot see, so this
* source stands for it at dc only. It is clamped 0.3 V below the supply to avoid a false solution
* with ibias above the supply.
bservo servo 0 v = min(v(ibias) + (v(outp) + v(outn))/2 - v(vcm), v(avdd) - 0.3)
lservo servo cmfb_ctrl 1e6
vjoin cmfb_sense cmfb_ctrl 0

* each level starts from nodesets at that level: a solve from the previous level can land in a false
* state with both outputs at the supply
.nodeset v(outp)={0.9+swing/2} v(outn)={0.9-swing/2} v(inp)=0.45 v(inn)=0.45 v(cmfb_ctrl)='vdd-1.1' v(ibias)='vdd-1.1' v(vcmi)=0.45
.nodeset v(xbias.vbn)=0.74 v(xbias.vbp)='vdd-1.1' v(xota.firstp)=0.6 v(xota.firstn)=0.6 v(xota.loadgate)=0.6 v(xota.tail)=1.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating point and gain at each output level, the former kept from the ac analysis
set index = 0
foreach level -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8
  alterparam swing=$level
  reset
  ac lin 1 10 10
  setplot previous
  let out_diff = v(outp) - v(outn)
  let out_cm = (v(outp) + v(outn))/2
  let in_diff = v(inp) - v(inn)
  let in_cm = (v(inp) + v(inn))/2
  let vcm_level = v(vcm)
  let vcmi_level = v(vcmi)
  echo "ota_level_$index = $level"
  echo "ota_out_diff_$index = $&out_diff"
  echo "ota_out_cm_$index = $&out_cm"
  echo "ota_in_diff_$index = $&in_diff"
  echo "ota_in_cm_$index = $&in_cm"
  echo "ota_vcmi_$index = $&vcmi_level"
  echo "ota_vcm_$index = $&vcm_level"
  setplot next
  let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  echo "ota_gain_$index = $&gain"
  let next = $index + 1
  set index = "$&next"
  destroy all
end
echo "ota_levels = $index"

* open-loop response and input-referred noise at mid-scale, for the closed-loop estimate
alterparam swing=0
reset
ac dec 20 1e3 1e10
let response_re = real((v(outp) - v(outn))/(v(inp) - v(inn)))
let response_im = imag((v(outp) - v(outn))/(v(inp) - v(inn)))
wrdata model_ota_response.txt response_re response_im
destroy all
alter vdrive_p acmag = 1
alter vdrive_n acmag = 0
noise v(outp,outn) vdrive_p dec 20 1e3 1e10
setplot noise1
wrdata model_ota_noise.txt inoise_spectrum
.endc
.end
