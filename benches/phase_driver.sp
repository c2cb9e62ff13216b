laiqor phase drivers against their gate equations, clocked by the clock generator and loaded by the core

.include $ROOT/spice/laiqor_mdac.spice
.include $ROOT/spice/laiqor_sub_adc.spice
.option num_threads=1 klu
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xbias avdd 0 ibias bias_spare_sink bias_spare_zero bias_spare_one vcmi laiqor_bias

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

* converter reset released before the first amplify half
vrst rst_source 0 pwl(0 {vdd} 160n {vdd} 160.5n 0)
rrst rst_source rst_in 200
xdrive_rst rst_in 0 0 avdd avdd rst sky130_fd_sc_hd__buf_2

* bench clock, 3 MHz through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 165.667n 333.333n)
rclk clk_src clk 100
xclock avdd 0 clk ph1 ph1e ph2 ph2e strobe laiqor_clock_generator

* roles launched on their clock edge, then disturbed while their latch is closed
va_role0 a_role0_src 0 pwl(0n 0 22.5n 0 23n {vdd} 267.167n {vdd} 267.667n 0 600.5n 0 601n {vdd}
+ 689.166n {vdd} 689.666n 0 933.833n 0 934.333n {vdd} 1267.17n {vdd} 1267.67n 0 1600.5n 0
+ 1601n {vdd} 1689.17n {vdd} 1689.67n 0 1933.83n 0 1934.33n {vdd} 2267.16n {vdd} 2267.66n 0)
ra_role0 a_role0_src a_role0 1k
va_role1 a_role1_src 0 pwl(0n 0 267.167n 0 267.667n {vdd} 600.5n {vdd} 601n 0 933.833n 0
+ 934.333n {vdd} 1022.5n {vdd} 1023n 0 1267.17n 0 1267.67n {vdd} 1600.5n {vdd} 1601n 0 1933.83n 0
+ 1934.33n {vdd} 2022.5n {vdd} 2023n 0 2267.16n 0 2267.66n {vdd})
ra_role1 a_role1_src a_role1 1k
va_role2 a_role2_src 0 pwl(0n 0 100.5n 0 101n {vdd} 189.167n {vdd} 189.667n 0 433.833n 0
+ 434.333n {vdd} 522.5n {vdd} 523n 0 767.166n 0 767.666n {vdd} 1100.5n {vdd} 1101n 0 1433.83n 0
+ 1434.33n {vdd} 1522.5n {vdd} 1523n 0 1767.17n 0 1767.67n {vdd} 1855.83n {vdd} 1856.33n 0 2100.5n 0
+ 2101n {vdd})
ra_role2 a_role2_src a_role2 1k
va_role3 a_role3_src 0 pwl(0n {vdd} 100.5n {vdd} 101n 0 433.833n 0 434.333n {vdd} 767.166n {vdd}
+ 767.666n 0 1100.5n 0 1101n {vdd} 1433.83n {vdd} 1434.33n 0 1767.17n 0 1767.67n {vdd} 2100.5n {vdd}
+ 2101n 0)
ra_role3 a_role3_src a_role3 1k
va_role4 a_role4_src 0 pwl(0n 0 100.5n 0 101n {vdd} 433.833n {vdd} 434.333n 0 767.166n 0
+ 767.666n {vdd} 855.833n {vdd} 856.333n 0 1100.5n 0 1101n {vdd} 1189.17n {vdd} 1189.67n 0
+ 1433.83n 0 1434.33n {vdd} 1522.5n {vdd} 1523n 0 1767.17n 0 1767.67n {vdd} 1855.83n {vdd}
+ 1856.33n 0 2100.5n 0 2101n {vdd})
ra_role4 a_role4_src a_role4 1k
va_dhi a_dhi_src 0 pwl(0n {vdd} 100.5n {vdd} 101n 0 433.833n 0 434.333n {vdd} 522.5n {vdd} 523n 0
+ 767.166n 0 767.666n {vdd} 855.833n {vdd} 856.333n 0 1100.5n 0 1101n {vdd} 1189.17n {vdd}
+ 1189.67n 0 1433.83n 0 1434.33n {vdd} 1767.17n {vdd} 1767.67n 0 1855.83n 0 1856.33n {vdd}
+ 2100.5n {vdd} 2101n 0)
ra_dhi a_dhi_src a_dhi 1k
va_dlo a_dlo_src 0 pwl(0n 0 100.5n 0 101n {vdd} 433.833n {vdd} 434.333n 0 522.5n 0 523n {vdd}
+ 767.166n {vdd} 767.666n 0 1100.5n 0 1101n {vdd} 1189.17n {vdd} 1189.67n 0 1433.83n 0
+ 1434.33n {vdd} 1767.17n {vdd} 1767.67n 0 1855.83n 0 1856.33n {vdd} 2100.5n {vdd} 2101n 0)
ra_dlo a_dlo_src a_dlo 1k
va_ota_rst a_ota_rst_src 0 pwl(0n 0 22.5n 0 23n {vdd} 267.167n {vdd} 267.667n 0 600.5n 0 601n {vdd}
+ 933.833n {vdd} 934.333n 0 1267.17n 0 1267.67n {vdd} 1600.5n {vdd} 1601n 0 1933.83n 0
+ 1934.33n {vdd} 2267.16n {vdd} 2267.66n 0)
ra_ota_rst a_ota_rst_src a_ota_rst 1k
vb_role0 b_role0_src 0 pwl(0n 0 22.5n 0 23n {vdd} 267.167n {vdd} 267.667n 0 600.5n 0 601n {vdd}
+ 689.166n {vdd} 689.666n 0 933.833n 0 934.333n {vdd} 1267.17n {vdd} 1267.67n 0 1355.83n 0
+ 1356.33n {vdd} 1600.5n {vdd} 1601n 0 1933.83n 0 1934.33n {vdd} 2022.5n {vdd} 2023n 0 2267.16n 0
+ 2267.66n {vdd})
rb_role0 b_role0_src b_role0 1k
vb_role1 b_role1_src 0 pwl(0n 0 267.167n 0 267.667n {vdd} 600.5n {vdd} 601n 0 933.833n 0
+ 934.333n {vdd} 1022.5n {vdd} 1023n 0 1267.17n 0 1267.67n {vdd} 1355.83n {vdd} 1356.33n 0 1600.5n 0
+ 1601n {vdd} 1933.83n {vdd} 1934.33n 0 2267.16n 0 2267.66n {vdd})
rb_role1 b_role1_src b_role1 1k
vb_role2 b_role2_src 0 pwl(0n {vdd} 100.5n {vdd} 101n 0 433.833n 0 434.333n {vdd} 522.5n {vdd}
+ 523n 0 767.166n 0 767.666n {vdd} 855.833n {vdd} 856.333n 0 1100.5n 0 1101n {vdd} 1189.17n {vdd}
+ 1189.67n 0 1433.83n 0 1434.33n {vdd} 1522.5n {vdd} 1523n 0 1767.17n 0 1767.67n {vdd}
+ 1855.83n {vdd} 1856.33n 0 2100.5n 0 2101n {vdd})
rb_role2 b_role2_src b_role2 1k
vb_role3 b_role3_src 0 pwl(0n 0 100.5n 0 101n {vdd} 433.833n {vdd} 434.333n 0 767.166n 0
+ 767.666n {vdd} 1100.5n {vdd} 1101n 0 1189.17n 0 1189.67n {vdd} 1433.83n {vdd} 1434.33n 0
+ 1767.17n 0 1767.67n {vdd} 2100.5n {vdd} 2101n 0)
rb_role3 b_role3_src b_role3 1k
vb_role4 b_role4_src 0 pwl(0n 0 100.5n 0 101n {vdd} 189.167n {vdd} 189.667n 0 433.833n 0
+ 434.333n {vdd} 522.5n {vdd} 523n 0 767.166n 0 767.666n {vdd} 855.833n {vdd} 856.333n 0 1100.5n 0
+ 1101n {vdd} 1189.17n {vdd} 1189.67n 0 1433.83n 0 1434.33n {vdd} 1767.17n {vdd} 1767.67n 0
+ 2100.5n 0 2101n {vdd})
rb_role4 b_role4_src b_role4 1k
vb_dhi b_dhi_src 0 pwl(0n 0 100.5n 0 101n {vdd} 189.167n {vdd} 189.667n 0 433.833n 0 434.333n {vdd}
+ 767.166n {vdd} 767.666n 0 855.833n 0 856.333n {vdd} 1100.5n {vdd} 1101n 0 1189.17n 0
+ 1189.67n {vdd} 1433.83n {vdd} 1434.33n 0 1767.17n 0 1767.67n {vdd} 1855.83n {vdd} 1856.33n 0
+ 2100.5n 0 2101n {vdd})
rb_dhi b_dhi_src b_dhi 1k
vb_dlo b_dlo_src 0 pwl(0n 0 100.5n 0 101n {vdd} 189.167n {vdd} 189.667n 0 433.833n 0 434.333n {vdd}
+ 767.166n {vdd} 767.666n 0 855.833n 0 856.333n {vdd} 1100.5n {vdd} 1101n 0 1433.83n 0
+ 1434.33n {vdd} 1767.17n {vdd} 1767.67n 0 1855.83n 0 1856.33n {vdd} 2100.5n {vdd} 2101n 0)
rb_dlo b_dlo_src b_dlo 1k
vb_ota_rst b_ota_rst_src 0 pwl(0n 0 267.167n 0 267.667n {vdd} 600.5n {vdd} 601n 0 933.833n 0
+ 934.333n {vdd} 1267.17n {vdd} 1267.67n 0 1355.83n 0 1356.33n {vdd} 1600.5n {vdd} 1601n 0
+ 1933.83n 0 1934.33n {vdd} 2267.16n {vdd} 2267.66n 0)
rb_ota_rst b_ota_rst_src b_ota_rst 1k

xdriver_a avdd 0 ph1 ph1e ph2 ph2e a_role0 a_role1 a_role2 a_role3 a_role4 a_dhi a_dlo a_ota_rst
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b a_otarst a_otarst_b laiqor_phase_driver
xdriver_b avdd 0 ph1 ph1e ph2 ph2e b_role0 b_role1 b_role2 b_role3 b_role4 b_dhi b_dlo b_ota_rst
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b b_otarst b_otarst_b laiqor_phase_driver

* the core on every gate net of driver a and b, its OTA reset from driver a as in the converter
xmdac avdd 0 vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b
+ a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b
+ b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b
+ a_otarst a_otarst_b ibias ph1 ph2 rst laiqor_mdac

* the sub-ADC on ph1, ph2 and strobe; its decisions go to the logic buffers only, because the
* drivers take theirs from the pattern above
xsub avdd 0 vinp vinn outp outn vrefp vrefn ph1 ph2 strobe cmp_sel sub_dhi sub_dlo laiqor_sub_adc
xbuffer_hi sub_dhi 0 0 dvdd dvdd sub_dhi_out sky130_fd_sc_hd__buf_2
xbuffer_lo sub_dlo 0 0 dvdd dvdd sub_dlo_out sky130_fd_sc_hd__buf_2
rsel 0 cmp_sel 1k

.control
set num_threads=1
save a_role0 a_role1 a_role2 a_role3 a_role4 a_dhi a_dlo a_ota_rst
save a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b a_otarst a_otarst_b
save b_role0 b_role1 b_role2 b_role3 b_role4 b_dhi b_dlo b_ota_rst
save b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b b_otarst b_otarst_b
* trtol 1 because at the default the steps straddled the gate edges and the 10-90 % time read the step
option trtol=1
tran 0.5n 2353.83n

let errors = 0
let checks = 0
let edge = 0
let unmeasured = 0
set drivers = ( a b )
foreach driver $drivers
  let period = 1
  while period < 8
    let rise_time = 20.5e-9 + (period - 1)*333.333e-9
    let fall_time = rise_time + 166.667e-9

    * amplify group as latched at the end of the previous idle half
    let sample_time = rise_time - 10e-9
    meas tran level find v({$driver}_role2) at=$&sample_time > /dev/null
    let role2 = level gt half
    meas tran level find v({$driver}_role3) at=$&sample_time > /dev/null
    let role3 = level gt half
    meas tran level find v({$driver}_role4) at=$&sample_time > /dev/null
    let role4 = level gt half
    meas tran level find v({$driver}_dhi) at=$&sample_time > /dev/null
    let dhi = level gt half
    meas tran level find v({$driver}_dlo) at=$&sample_time > /dev/null
    let dlo = level gt half

    * idle group as latched at the end of this amplify half
    let sample_time = fall_time - 10e-9
    meas tran level find v({$driver}_role0) at=$&sample_time > /dev/null
    let role0 = level gt half
    meas tran level find v({$driver}_role1) at=$&sample_time > /dev/null
    let role1 = level gt half
    meas tran level find v({$driver}_ota_rst) at=$&sample_time > /dev/null
    let ota_rst = level gt half

    * amplify half, after the disturbance
    let check_time = rise_time + 140e-9
    meas tran level find v({$driver}_topcm) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role2 or role4))
    let checks = checks + 1
    meas tran level find v({$driver}_topsum) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role3))
    let checks = checks + 1
    meas tran level find v({$driver}_vin) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role2))
    let checks = checks + 1
    meas tran level find v({$driver}_vin_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role2)))
    let checks = checks + 1
    meas tran level find v({$driver}_csout) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role4))
    let checks = checks + 1
    meas tran level find v({$driver}_csout_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role4)))
    let checks = checks + 1
    meas tran level find v({$driver}_cfout) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role3 or role4))
    let checks = checks + 1
    meas tran level find v({$driver}_cfout_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role3 or role4)))
    let checks = checks + 1
    meas tran level find v({$driver}_dacp) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role3 and dhi))
    let checks = checks + 1
    meas tran level find v({$driver}_dacp_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role3 and dhi)))
    let checks = checks + 1
    meas tran level find v({$driver}_dacz) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role3 and not dhi and not dlo))
    let checks = checks + 1
    meas tran level find v({$driver}_dacz_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role3 and not dhi and not dlo)))
    let checks = checks + 1
    meas tran level find v({$driver}_dacm) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role3 and dlo and not dhi))
    let checks = checks + 1
    meas tran level find v({$driver}_dacm_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role3 and dlo and not dhi)))
    let checks = checks + 1
    meas tran level find v({$driver}_rst) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_rst_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (0)))
    let checks = checks + 1
    meas tran level find v({$driver}_otarst) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_otarst_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (0)))
    let checks = checks + 1

    * idle half, after the disturbance
    let check_time = fall_time + 140e-9
    meas tran level find v({$driver}_topcm) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role0 or role1))
    let checks = checks + 1
    meas tran level find v({$driver}_topsum) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_vin) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role1))
    let checks = checks + 1
    meas tran level find v({$driver}_vin_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role1)))
    let checks = checks + 1
    meas tran level find v({$driver}_csout) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_csout_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (0)))
    let checks = checks + 1
    meas tran level find v({$driver}_cfout) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_cfout_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (0)))
    let checks = checks + 1
    meas tran level find v({$driver}_dacp) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_dacp_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (0)))
    let checks = checks + 1
    meas tran level find v({$driver}_dacz) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_dacz_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (0)))
    let checks = checks + 1
    meas tran level find v({$driver}_dacm) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (0))
    let checks = checks + 1
    meas tran level find v({$driver}_dacm_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (0)))
    let checks = checks + 1
    meas tran level find v({$driver}_rst) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (role0))
    let checks = checks + 1
    meas tran level find v({$driver}_rst_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (role0)))
    let checks = checks + 1
    meas tran level find v({$driver}_otarst) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (ota_rst))
    let checks = checks + 1
    meas tran level find v({$driver}_otarst_b) at=$&check_time > /dev/null
    let errors = errors + ((level gt half) ne (not (ota_rst)))
    let checks = checks + 1
    let period = period + 1
  end

  * slowest 10-90 % edge of every gate output
  foreach name topcm topsum vin vin_b csout csout_b cfout cfout_b dacp dacp_b dacz dacz_b dacm dacm_b rst rst_b otarst otarst_b
    let rise_ns = -1
    let fall_ns = -1
    meas tran rise_ns trig v({$driver}_{$name}) val=$&low rise=1 td=30n targ v({$driver}_{$name}) val=$&high rise=1 td=30n > /dev/null
    meas tran fall_ns trig v({$driver}_{$name}) val=$&high fall=1 td=30n targ v({$driver}_{$name}) val=$&low fall=1 td=30n > /dev/null
    let unmeasured = unmeasured + (rise_ns lt 0) + (fall_ns lt 0)
    let edge = max(edge, max(rise_ns, fall_ns))
  end
end

* a failed meas keeps the value before it, so an edge not found counts as an error
let errors = errors + unmeasured
let edge_ns = 1e9*edge
echo errors = $&errors
echo unmeasured_edges = $&unmeasured
echo checks = $&checks
echo edge_ns = $&edge_ns
.endc

.end
