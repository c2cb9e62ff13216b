laiqor staircase, whole converter with the sequencer in co-simulation
.option num_threads=1 klu

.include $ROOT/spice/laiqor_mdac.spice
.include $ROOT/spice/laiqor_sub_adc.spice
.include $ROOT/spice/laiqor_analog.spice
.include $ROOT/spice/laiqor_digital.spice

* The post script reads these lines: plain numbers only. The first conversion after reset samples
* -0.5 V, inside the fit line, so that an error of the reset state shows in its code.
.param period=3.3333333e-07
.csparam period_v={period}
.param dwell=4.0e-06
.param first_sample=1.8333333e-06
.param level1=-0.5
.param level2=-0.76
.param level3=-0.2
.param level4=-0.03
.param level5=0.03
.param level6=0.2
.param level7=0.5
.param level8=0.76

* sequencer bridge delay, made small for the ff_hot race check
.param bridge_delay=100p

* supplies and references through the package, 10 ohm and 2 nH a pin
vavdd avdd_pad 0 {vdd}
ravdd avdd_pad avdd_bond 10
lavdd avdd_bond avdd 2n
vdvdd dvdd_pad 0 {dvdd}
rdvdd dvdd_pad dvdd_bond 10
ldvdd dvdd_bond dvdd 2n
vrefp_src vrefp_pad 0 1.3
rrefp vrefp_pad vrefp_bond 10
lrefp vrefp_bond vrefp 2n
vrefn_src vrefn_pad 0 0.5
rrefn vrefn_pad vrefn_bond 10
lrefn vrefn_bond vrefn 2n
vcm_src vcm_pad 0 0.9
rcm vcm_pad vcm_bond 10
lcm vcm_bond vcm 2n

* 3 MHz clock and reset, 1 ns edges through 50 ohm. The synchroniser releases the analog reset at the
* second rising edge after rst_n, in P10, so the first sample falls at the end of the following P0.
.param reset_release=0.4333u
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {dvdd})
rrst rst_src rst_n 50

* staircase, each level held for one conversion around its sampling instant, 1 kohm a side
vstep step 0 pwl(0 {level1}
+ {first_sample+0.5*dwell} {level1} {first_sample+0.5*dwell+20n} {level2}
+ {first_sample+1.5*dwell} {level2} {first_sample+1.5*dwell+20n} {level3}
+ {first_sample+2.5*dwell} {level3} {first_sample+2.5*dwell+20n} {level4}
+ {first_sample+3.5*dwell} {level4} {first_sample+3.5*dwell+20n} {level5}
+ {first_sample+4.5*dwell} {level5} {first_sample+4.5*dwell+20n} {level6}
+ {first_sample+5.5*dwell} {level6} {first_sample+5.5*dwell+20n} {level7}
+ {first_sample+6.5*dwell} {level7} {first_sample+6.5*dwell+20n} {level8})
esrc_p vinp_src 0 vol='0.9+v(step)/2'
esrc_n vinn_src 0 vol='0.9-v(step)/2'
rsrc_p vinp_src vinp 1k
rsrc_n vinn_src vinn 1k

* supply power in mW, as a node voltage for the average
bpower supply_power 0 v='-(i(vavdd)*v(avdd_pad)+i(vdvdd)*v(dvdd_pad))*1e3'

xanalog avdd 0 dvdd 0 vinp vinn vrefp vrefn vcm clk rst
+ role_a0 role_a1 role_a2 role_a3 role_a4 role_b0 role_b1 role_b2 role_b3 role_b4
+ ota_rst cmp_sel dhi dlo laiqor_analog
xdigital dvdd 0 clk rst_n dhi dlo
+ role_a0 role_a1 role_a2 role_a3 role_a4 role_b0 role_b1 role_b2 role_b3 role_b4
+ ota_rst cmp_sel rst laiqor_digital input_delay={bridge_delay} output_delay={bridge_delay}

.control
set num_threads=1
* XSPICE devices cut trtol to 1. A trtol of 3 takes about a third fewer time points and gave the
* same codes at tt, ss_cold and ff_hot. With 7, single steps of about 1 ns across the logic edges
* settled latches in their wrong state at ss_cold.
set xtrtol=3
save vinp vinn supply_power avdd dvdd rst_n xdigital.valid xanalog.vcmi xanalog.sump xanalog.sumn
save vinp_src vinn_src i(vavdd) i(vdvdd) i(vrefp_src) i(vrefn_src) i(vcm_src)
* Steps of at most 20 ns between the clock edges: against 5 ns, about 10% fewer time points and 6%
* fewer Newton iterations, with the same eight codes at tt, ss_cold and ff_hot (2026-12-21).
tran 2n 34u 0 20n
meas tran power_mw avg v(supply_power) from=2u to=33u

* supply bounce after the first conversion, and the time from reset release to the first code
meas tran avdd_swing pp v(avdd) from=6u to=34u
meas tran dvdd_swing pp v(dvdd) from=6u to=34u
let avdd_bounce_mv = avdd_swing*1000
let dvdd_bounce_mv = dvdd_swing*1000
echo "avdd_bounce_mv = $&avdd_bounce_mv"
echo "dvdd_bounce_mv = $&dvdd_bounce_mv"
meas tran reset_released when v(rst_n)=0.8 rise=1
meas tran first_valid when v(xdigital.valid)=0.8 rise=1
let reset_to_code_us = (first_valid - reset_released)*1e6
echo "reset_to_code_us = $&reset_to_code_us"
let time_points = length(time)
echo "time_points = $&time_points"

* pin currents while converting, in uA drawn from each bench source (negative when the pin returns
* current), over the same 93 periods as the power
meas tran avdd_avg avg i(vavdd) from=2u to=33u
meas tran dvdd_avg avg i(vdvdd) from=2u to=33u
meas tran vrefp_avg avg i(vrefp_src) from=2u to=33u
meas tran vrefn_avg avg i(vrefn_src) from=2u to=33u
meas tran vcm_avg avg i(vcm_src) from=2u to=33u
let avdd_ua = -avdd_avg*1e6
let dvdd_ua = -dvdd_avg*1e6
let vrefp_ua = -vrefp_avg*1e6
let vrefn_ua = -vrefn_avg*1e6
let vcm_ua = -vcm_avg*1e6
echo "avdd_ua = $&avdd_ua"
echo "dvdd_ua = $&dvdd_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "vcm_ua = $&vcm_ua"

* input current through the 1 kohm source resistors, in uA into each input pin
let input_p = (v(vinp_src)-v(vinp))*1e3
let input_n = (v(vinn_src)-v(vinn))*1e3
meas tran vinp_avg avg input_p from=2u to=33u
meas tran vinn_avg avg input_n from=2u to=33u
echo "vinp_ua = $&vinp_avg"
echo "vinn_ua = $&vinn_avg"

* vcmi and the summing nodes' common mode while converting
meas tran vcmi_low min v(xanalog.vcmi) from=2u to=33u
meas tran vcmi_high max v(xanalog.vcmi) from=2u to=33u
meas tran vcmi_average avg v(xanalog.vcmi) from=2u to=33u
meas tran vcmi_reset find v(xanalog.vcmi) at=0.4u
echo "vcmi_reset_v = $&vcmi_reset"
echo "vcmi_min_v = $&vcmi_low"
echo "vcmi_max_v = $&vcmi_high"
echo "vcmi_avg_v = $&vcmi_average"

* summing nodes' common mode 5 ns before the end of each amplify half, where the input pair settles
let summing_common = (v(xanalog.sump) + v(xanalog.sumn))/2
let summing_low = 10
let summing_high = -10
let cycle = 6
while cycle lt 99
  let instant = cycle*period_v + period_v/2 - 5n
  meas tran summing_now find summing_common at=$&instant > /dev/null
  if summing_now lt summing_low
    let summing_low = summing_now
  end
  if summing_now gt summing_high
    let summing_high = summing_now
  end
  let cycle = cycle + 1
end
echo "summing_cm_min_v = $&summing_low"
echo "summing_cm_max_v = $&summing_high"

* current into vcm during reset, over the last whole period before rst_n rises
meas tran vcm_reset_avg avg i(vcm_src) from=0.1u to=0.4333u
let vcm_reset_sink_ua = vcm_reset_avg*1e6
echo "vcm_reset_sink_ua = $&vcm_reset_sink_ua"
rusage all
.endc
.end
