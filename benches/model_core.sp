MDAC core capacitors, OTA offset, DAC levels, zero-input outputs, settling, memory and agreement cycles, for the error model
.option num_threads=1 klu
.param caps_set=0
.include model_core_drive.spice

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

* input through 1 kohm a side, its levels and the gate drive through the kit buffers written with
* the core instance by the runner from its cycle table
rinp vinp_pin vinp 1k
rinn vinn_pin vinn 1k

* sub-ADC comparator inputs as load
cload_p outp 0 20f
cload_n outn 0 20f

* Summing-node probes for the capacitor runs, held at vcmi. They are opened to 1e15 ohm before the
* transient, in which the summing nodes are the core's own.
vprobe_p probe_p 0 dc 0.45 ac 0
vprobe_n probe_n 0 dc 0.45 ac 0
rprobe_p probe_p sump 1
rprobe_n probe_n sumn 1

* Dc loop for the core OTA's offset, closed only in its operating point: each output fed back to
* its own input, shifted from vcm to vcmi, and the CMFB node servoed as in the OTA bench, because
* its switched-capacitor refresh has no dc solution. The fed-back input is clamped 0.25 V above
* vcmi against the false solution with both outputs at the supply.
bfeed_p feed_p 0 v = min(v(outp) - v(vcm) + v(vcmi), v(vcmi) + 0.25)
bfeed_n feed_n 0 v = min(v(outn) - v(vcm) + v(vcmi), v(vcmi) + 0.25)
rfeed_p feed_p sump 1e15
rfeed_n feed_n sumn 1e15
bservo servo 0 v = min(v(ibias) + (v(outp) + v(outn))/2 - v(vcm), v(avdd) - 0.3)
rservo servo xmdac.cmfb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Capacitors at 1 kHz, one set and configuration at a time, with the converter reset holding the
* outputs at vcm. In the amplify configuration the set's top plates are on the summing node, its Cs
* bottom plates on vrefp and vrefn through the d = +1 switches and its Cf bottom plates on the held
* outputs; in the track configuration both bottom plates are on the inputs. The summing node's
* charge comes back through the reference sources for Cs and through the input sources for Cs + Cf.
* The held outputs are no sense point for Cf, because the output stage's own conductance takes a
* fifth of that current.
op
let level = v(vcmi)
set sum_level = "$&level"
echo "caps_sum_level = $sum_level"
foreach config 0 1 2 3
  alterparam caps_set=$config
  reset
  alter vprobe_p dc = $sum_level
  alter vprobe_n dc = $sum_level
  alter rprobe_p = 1
  alter rprobe_n = 1
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 0
  ac lin 1 1k 1k
  let probe = i(vprobe_p)/v(sump)
  let reference = i(vrefp_source)/v(sump)
  let input = i(vinp_source)/v(sump)
  let parts = vector(6)
  let parts[0] = real(probe)
  let parts[1] = imag(probe)
  let parts[2] = real(reference)
  let parts[3] = imag(reference)
  let parts[4] = real(input)
  let parts[5] = imag(input)
  echo caps_p_$config = $&parts
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 1
  ac lin 1 1k 1k
  let probe = i(vprobe_n)/v(sumn)
  let reference = i(vrefn_source)/v(sumn)
  let input = i(vinn_source)/v(sumn)
  let parts = vector(6)
  let parts[0] = real(probe)
  let parts[1] = imag(probe)
  let parts[2] = real(reference)
  let parts[3] = imag(reference)
  let parts[4] = real(input)
  let parts[5] = imag(input)
  echo caps_n_$config = $&parts
end

* core OTA offset, out of reset with both sets' top plates on vcmi and off the summing nodes
alterparam caps_set=4
reset
alter rprobe_p = 1e15
alter rprobe_n = 1e15
alter rfeed_p = 1
alter rfeed_n = 1
alter rservo = 1
op
let out_diff = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn))/2
let in_diff = v(sump) - v(sumn)
let in_cm = (v(sump) + v(sumn))/2
let vcm_level = v(vcm)
let vcmi_level = v(vcmi)
echo "core_offset_out_diff = $&out_diff"
echo "core_offset_out_cm = $&out_cm"
echo "core_offset_in_diff = $&in_diff"
echo "core_offset_in_cm = $&in_cm"
echo "core_offset_vcm = $&vcm_level"
echo "core_offset_vcmi = $&vcmi_level"
destroy all

* cycle table, the step limit held to tmax
alter rfeed_p = 1e15
alter rfeed_n = 1e15
alter rservo = 1e15
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
save outp outn vrefp vrefn vcm vinp vinn vrefp_source#branch vrefn_source#branch vcm_source#branch
tran $&step_time $&stop_time 0 $&max_step
wrdata model_core_tran.txt v(outp) v(outn) v(vrefp) v(vrefn) v(vcm) v(vinp) v(vinn) i(vrefp_source) i(vrefn_source) i(vcm_source)
.endc
.end
