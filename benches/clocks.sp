laiqor clock generator with both phase drivers and the sub-ADC as load

.include $ROOT/spice/laiqor_sub_adc.spice
.option num_threads=1
.csparam half={vdd/2}

* supplies, references and sub-ADC inputs
vavdd avdd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vinp vinp 0 1.0
vinn vinn 0 0.8
voutp outp 0 0.85
voutn outn 0 0.95

* bench clock, 3 MHz through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 165.667n 333.333n)
rclk clk_src clk 100

xclock avdd 0 clk ph1 ph1e ph2 ph2e strobe laiqor_clock_generator

* set a amplifies in ph1 and resets in ph2, set b samples and tracks
vhigh role_high 0 {vdd}
rrole_a0 role_high a_role0 1k
rrole_a1 0 a_role1 1k
rrole_a2 0 a_role2 1k
rrole_a3 role_high a_role3 1k
rrole_a4 0 a_role4 1k
rota role_high ota_rst 1k
rrole_b0 0 b_role0 1k
rrole_b1 role_high b_role1 1k
rrole_b2 0 b_role2 1k
rrole_b3 0 b_role3 1k
rrole_b4 role_high b_role4 1k
rsel 0 cmp_sel 1k

xdriver_a avdd 0 ph1 ph1e ph2 ph2e a_role0 a_role1 a_role2 a_role3 a_role4 dhi dlo ota_rst
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b a_dacp a_dacp_b a_dacz a_dacz_b
+ a_dacm a_dacm_b a_rst a_rst_b a_otarst a_otarst_b laiqor_phase_driver
xdriver_b avdd 0 ph1 ph1e ph2 ph2e b_role0 b_role1 b_role2 b_role3 b_role4 dhi dlo ota_rst
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b b_dacp b_dacp_b b_dacz b_dacz_b
+ b_dacm b_dacm_b b_rst b_rst_b b_otarst b_otarst_b laiqor_phase_driver

xsub avdd 0 vinp vinn outp outn vrefp vrefn ph1 ph2 strobe cmp_sel dhi dlo laiqor_sub_adc

* switch gates of the array, about 150 fF a net
xl1 a_topcm 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl2 a_topsum 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl3 a_vin 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl4 a_vin_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl5 a_csout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl6 a_csout_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl7 a_cfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl8 a_cfout_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl9 a_dacp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl10 a_dacp_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl11 a_dacz 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl12 a_dacz_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl13 a_dacm 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl14 a_dacm_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl15 a_rst 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl16 a_rst_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl17 a_otarst 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl18 a_otarst_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl19 b_topcm 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl20 b_topsum 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl21 b_vin 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl22 b_vin_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl23 b_csout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl24 b_csout_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl25 b_cfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl26 b_cfout_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl27 b_dacp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl28 b_dacp_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl29 b_dacz 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl30 b_dacz_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl31 b_dacm 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl32 b_dacm_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl33 b_rst 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl34 b_rst_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl35 b_otarst 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xl36 b_otarst_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1

* switched-capacitor CMFB switches of the OTA
xl37 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 m=1
xl38 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 m=1


.control
set num_threads=1
save ph1 ph1e ph2 ph2e strobe b_topcm a_topcm a_topsum a_cfout a_rst xdriver_a.ph1_b xdriver_a.ph2_b i(vavdd)
tran 0.2n 900n

* edges of the third period, idle half first
meas tran ph1_fall when v(ph1)=$&half fall=1 td=450n > /dev/null
meas tran ph1e_fall when v(ph1e)=$&half fall=1 td=450n > /dev/null
meas tran strobe_rise when v(strobe)=$&half rise=1 td=450n > /dev/null
meas tran ph2_rise when v(ph2)=$&half rise=1 td=450n > /dev/null
meas tran ph2e_rise when v(ph2e)=$&half rise=1 td=450n > /dev/null
meas tran ph2_fall when v(ph2)=$&half fall=1 td=600n > /dev/null
meas tran ph2e_fall when v(ph2e)=$&half fall=1 td=600n > /dev/null
meas tran strobe_fall when v(strobe)=$&half fall=1 td=600n > /dev/null
meas tran ph1_rise when v(ph1)=$&half rise=1 td=600n > /dev/null
meas tran ph1e_rise when v(ph1e)=$&half rise=1 td=600n > /dev/null
meas tran ph1_fall_next when v(ph1)=$&half fall=1 td=750n > /dev/null

* latch closing inside the phase driver
meas tran ph2_latch_closed when v(xdriver_a.ph2_b)=$&half rise=1 td=600n > /dev/null
meas tran ph1_latch_closed when v(xdriver_a.ph1_b)=$&half rise=1 td=450n > /dev/null

* switch gates: set b samples, set a amplifies and then resets
meas tran sample_open when v(b_topcm)=$&half fall=1 td=450n > /dev/null
meas tran topsum_fall when v(a_topsum)=$&half fall=1 td=450n > /dev/null
meas tran topcm_rise when v(a_topcm)=$&half rise=1 td=450n > /dev/null
meas tran cfout_fall when v(a_cfout)=$&half fall=1 td=450n > /dev/null
meas tran rst_rise when v(a_rst)=$&half rise=1 td=450n > /dev/null
meas tran topcm_fall when v(a_topcm)=$&half fall=1 td=600n > /dev/null
meas tran topsum_rise when v(a_topsum)=$&half rise=1 td=600n > /dev/null
meas tran rst_fall when v(a_rst)=$&half fall=1 td=600n > /dev/null
meas tran cfout_rise when v(a_cfout)=$&half rise=1 td=600n > /dev/null

* supply over one period
meas tran supply avg i(vavdd) from=353.333n to=686.667n > /dev/null
let supply_ua = -1e6*supply

let gap_fall = ph2_rise - ph1_fall
let gap_fall_early = ph2e_rise - ph1_fall
let gap_rise = ph1_rise - ph2_fall
let gap_rise_early = ph1e_rise - ph2_fall
let nonoverlap_min = 1e9*min(min(gap_fall, gap_fall_early), min(gap_rise, gap_rise_early))
let nonoverlap_max = 1e9*max(max(gap_fall, gap_fall_early), max(gap_rise, gap_rise_early))
let early_lead = 1e9*min(ph1_fall - ph1e_fall, ph2_fall - ph2e_fall)
let strobe_after_early = 1e9*(strobe_rise - ph1e_fall)
let strobe_after_sample = 1e9*(strobe_rise - sample_open)
let strobe_before_fall = 1e9*(ph1_fall - strobe_rise)
let strobe_hold = 1e9*(strobe_fall - ph2_fall)
let strobe_release = 1e9*(ph1_rise - strobe_fall)
let strobe_margin = min(min(strobe_after_sample, strobe_before_fall), min(strobe_hold, strobe_release))
let latch_margin = 1e9*min(ph1_rise - ph2_latch_closed, ph2_rise - ph1_latch_closed)
let amplify = 1e9*(ph1_fall_next - ph1_rise)
let gate_gap = 1e9*min(min(topcm_rise - topsum_fall, rst_rise - cfout_fall), min(topsum_rise - topcm_fall, cfout_rise - rst_fall))

echo nonoverlap_min_ns = $&nonoverlap_min
echo nonoverlap_max_ns = $&nonoverlap_max
echo early_lead_ns = $&early_lead
echo strobe_margin_ns = $&strobe_margin
echo strobe_after_early_ns = $&strobe_after_early
echo strobe_after_sample_ns = $&strobe_after_sample
echo strobe_before_fall_ns = $&strobe_before_fall
echo strobe_hold_ns = $&strobe_hold
echo strobe_release_ns = $&strobe_release
echo latch_margin_ns = $&latch_margin
echo amplify_ns = $&amplify
echo gate_nonoverlap_ns = $&gate_gap
echo supply_ua = $&supply_ua
.endc

.end
