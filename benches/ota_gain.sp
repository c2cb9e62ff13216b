OTA gain over output swing, tail headroom and supply current
.option num_threads=1

vsupply avdd 0 {vdd}
vmeasure avdd avdd_ota 0
xbias avdd 0 ibias spare_sink spare_source_zero spare_source_one vcmi laiqor_bias
xota avdd_ota 0 inp inn outp outn vcm ibias ph1 0 cmfb_sense cmfb_ctrl 0 laiqor_ota
vcm vcm 0 0.9
vph1 ph1 0 {vdd}
cload_p outp 0 1.3p
cload_n outn 0 1.3p

* unused bias outputs into their usual consumers' diodes
xspare_sink spare_sink spare_sink avdd avdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xspare_zero spare_source_zero spare_source_zero 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xspare_one spare_source_one spare_source_one 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* dc feedback through inductors holds the inputs at vcmi and the output at vd differential,
* while the ac drive through the 1 F capacitors measures the open-loop gain
lfeed_p outp feed_p 1e6
lfeed_n outn feed_n 1e6
vswing swing 0 0
bshift_p feed_p inp v = v(vcm) - v(vcmi) + v(swing)/2
bshift_n feed_n inn v = v(vcm) - v(vcmi) - v(swing)/2
cdrive_p inp drive_p 1
cdrive_n inn drive_n 1
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180

* the switched-capacitor network holds cmfb_ctrl at ibias + (output common mode - vcm) by charge,
* which a dc solution cannot see: this source stands for it at dc only
* The servo is clamped 0.3 V below the supply. Unclamped, it and the junctions of the off reset
* switch between cmfb_sense and ibias form a loop with a false DC solution, ibias above the supply.
bservo servo 0 v = min(v(ibias) + (v(outp) + v(outn))/2 - v(vcm), v(avdd) - 0.3)
lservo servo cmfb_ctrl 1e6
vjoin cmfb_sense cmfb_ctrl 0

* start near the working point, the servo loop has no unique path from zero
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.45 v(inn)=0.45 v(cmfb_ctrl)='vdd-1.1' v(ibias)='vdd-1.1' v(vcmi)=0.45
.nodeset v(xbias.vbn)=0.74 v(xbias.vbp)='vdd-1.1' v(xota.firstp)=0.6 v(xota.firstn)=0.6 v(xota.loadgate)=0.6 v(xota.tail)=1.1

.control
set num_threads=1
let gains = vector(9)
let index = 0
let misplaced = 0
foreach vd -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8
  alter vswing dc = $vd
  op
  let swing = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  if abs(swing - $vd) gt 0.01
    let misplaced = 1
  end
  if abs(common - v(vcm)) gt 0.05
    let misplaced = 1
  end
  set swing_text = "$&swing"
  set common_text = "$&common"
  ac lin 1 10 10
  let gain = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
  let gains[index] = gain
  echo vd $vd gain_db $&gain out_diff_v $swing_text out_cm_v $common_text
  let index = index + 1
  destroy all
end
let gain_min = vecmin(gains)
if misplaced
  echo an operating point missed its output level, gain forced to -999
  let gain_min = -999
end
echo "gain_db_min = $&gain_min"

alter vswing dc = 0
op
let tail_vds = v(avdd_ota) - v(xota.tail)
let supply = i(vmeasure)*1e6
echo "tail_vds_v = $&tail_vds"
echo "supply_ua = $&supply"
echo out_cm_v $&v(outp) $&v(outn) sum_v $&v(inp) $&v(inn) first_v $&v(xota.firstn) $&v(xota.firstp) vcmi $&v(vcmi) ibias $&v(ibias)
.endc
.end
