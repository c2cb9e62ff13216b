laiqor clock generator with both phase drivers, loaded by the MDAC core and the sub-ADC

.include $ROOT/spice/laiqor_mdac.spice
.include $ROOT/spice/laiqor_sub_adc.spice
.option num_threads=1 klu
.csparam half={vdd/2}

* supplies, with the core and bias on their own source to keep them out of supply_ua
vavdd avdd 0 {vdd}
vcore avdd_core 0 {vdd}
vdvdd dvdd 0 {dvdd}
xbias avdd_core 0 ibias bias_spare_sink bias_spare_zero bias_spare_one vcmi laiqor_bias

* references and vcm through the package, decoupled on chip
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

* input near mid-scale through 1 kOhm
vinp_source vinp_pin 0 0.95
rinp vinp_pin vinp 1k
vinn_source vinn_pin 0 0.85
rinn vinn_pin vinn 1k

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

* converter reset released before the first amplify half
vrst rst_source 0 pwl(0 {vdd} 160n {vdd} 160.5n 0)
rrst rst_source rst_in 200
xdrive_rst rst_in 0 0 avdd_core avdd_core rst sky130_fd_sc_hd__buf_2

* as in the converter, set b has no OTA reset to drive and its input is held low
xdriver_a avdd 0 ph1 ph1e ph2 ph2e a_role0 a_role1 a_role2 a_role3 a_role4 dhi dlo ota_rst
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b a_dacp a_dacp_b a_dacz a_dacz_b
+ a_dacm a_dacm_b a_rst a_rst_b a_otarst a_otarst_b laiqor_phase_driver
xdriver_b avdd 0 ph1 ph1e ph2 ph2e b_role0 b_role1 b_role2 b_role3 b_role4 dhi dlo 0
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b b_dacp b_dacp_b b_dacz b_dacz_b
+ b_dacm b_dacm_b b_rst b_rst_b b_otarst_unused b_otarst_unused_b laiqor_phase_driver

* the core on every gate net, and its OTA's CMFB switches on the phases
xmdac avdd_core 0 vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b
+ a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b
+ b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b
+ a_otarst a_otarst_b ibias ph1 ph2 rst laiqor_mdac

xsub avdd 0 vinp vinn outp outn vrefp vrefn ph1 ph2 strobe cmp_sel dhi dlo laiqor_sub_adc

* decisions to the sequencer on the logic supply
xbuffer_hi dhi 0 0 dvdd dvdd dhi_out sky130_fd_sc_hd__buf_2
xbuffer_lo dlo 0 0 dvdd dvdd dlo_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save ph1 ph1e ph2 ph2e strobe b_topcm a_topcm a_topsum a_cfout a_rst xdriver_a.ph1_b xdriver_a.ph2_b i(vavdd)
save outp outn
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

* core outputs late in the third amplify half
meas tran core_outp find v(outp) at=845n > /dev/null
meas tran core_outn find v(outn) at=845n > /dev/null
let core_cm = (core_outp + core_outn)/2
let core_residue = core_outp - core_outn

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
echo core_cm_v = $&core_cm
echo core_residue_v = $&core_residue
.endc

.end
