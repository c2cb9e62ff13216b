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

* 0.4 V differential input through 1 kOhm, d = 0, so the residue is 0.8 V
vinp_source vinp_pin 0 1.1
rinp vinp_pin vinp 1k
vinn_source vinn_pin 0 0.7
rinn vinn_pin vinn 1k

* gate drive: set a tracks in ph2 and amplifies in ph1, set b resets and then samples the output,
* from an operating point already in the first idle half
va_topcm a_topcm_source 0 pwl(0 {vdd} 163.17n {vdd} 163.67n 0 335.33n 0
+ 335.83n {vdd} 496.50n {vdd} 497.00n 0 668.67n 0 669.17n {vdd} 829.83n {vdd} 830.33n 0)
ra_topcm a_topcm_source a_topcm_in 200
xdrive_a_topcm a_topcm_in 0 0 avdd avdd a_topcm sky130_fd_sc_hd__buf_2
va_topsum a_topsum_source 0 pwl(0 0 168.67n 0 169.17n {vdd} 331.33n {vdd} 331.83n 0 502.00n 0
+ 502.50n {vdd} 664.67n {vdd} 665.17n 0 835.33n 0 835.83n {vdd} 1835.33n {vdd} 1835.83n 0)
ra_topsum a_topsum_source a_topsum_in 200
xdrive_a_topsum a_topsum_in 0 0 avdd avdd a_topsum sky130_fd_sc_hd__buf_2
va_vin a_vin_source 0 pwl(0 {vdd} 164.67n {vdd} 165.17n 0 335.33n 0 335.83n {vdd}
+ 498.00n {vdd} 498.50n 0 668.67n 0 669.17n {vdd} 831.33n {vdd} 831.83n 0)
ra_vin a_vin_source a_vin_in 200
xdrive_a_vin a_vin_in 0 0 avdd avdd a_vin sky130_fd_sc_hd__buf_2
va_vin_b a_vin_b_source 0 pwl(0 0 164.67n 0 165.17n {vdd} 335.33n {vdd}
+ 335.83n 0 498.00n 0 498.50n {vdd} 668.67n {vdd} 669.17n 0 831.33n 0 831.83n {vdd})
ra_vin_b a_vin_b_source a_vin_b_in 200
xdrive_a_vin_b a_vin_b_in 0 0 avdd avdd a_vin_b sky130_fd_sc_hd__buf_2
va_csout a_csout_source 0 pwl(0 0)
ra_csout a_csout_source a_csout_in 200
xdrive_a_csout a_csout_in 0 0 avdd avdd a_csout sky130_fd_sc_hd__buf_2
va_csout_b a_csout_b_source 0 pwl(0 {vdd})
ra_csout_b a_csout_b_source a_csout_b_in 200
xdrive_a_csout_b a_csout_b_in 0 0 avdd avdd a_csout_b sky130_fd_sc_hd__buf_2
va_cfout a_cfout_source 0 pwl(0 0 168.67n 0 169.17n {vdd} 331.33n {vdd} 331.83n 0 502.00n 0
+ 502.50n {vdd} 664.67n {vdd} 665.17n 0 835.33n 0 835.83n {vdd} 1835.33n {vdd} 1835.83n 0)
ra_cfout a_cfout_source a_cfout_in 200
xdrive_a_cfout a_cfout_in 0 0 avdd avdd a_cfout sky130_fd_sc_hd__buf_2
va_cfout_b a_cfout_b_source 0 pwl(0 {vdd} 168.67n {vdd} 169.17n 0 331.33n 0 331.83n {vdd}
+ 502.00n {vdd} 502.50n 0 664.67n 0 665.17n {vdd} 835.33n {vdd} 835.83n 0 1835.33n 0 1835.83n {vdd})
ra_cfout_b a_cfout_b_source a_cfout_b_in 200
xdrive_a_cfout_b a_cfout_b_in 0 0 avdd avdd a_cfout_b sky130_fd_sc_hd__buf_2
va_dacp a_dacp_source 0 pwl(0 0)
ra_dacp a_dacp_source a_dacp_in 200
xdrive_a_dacp a_dacp_in 0 0 avdd avdd a_dacp sky130_fd_sc_hd__buf_2
va_dacp_b a_dacp_b_source 0 pwl(0 {vdd})
ra_dacp_b a_dacp_b_source a_dacp_b_in 200
xdrive_a_dacp_b a_dacp_b_in 0 0 avdd avdd a_dacp_b sky130_fd_sc_hd__buf_2
va_dacz a_dacz_source 0 pwl(0 0 168.67n 0 169.17n {vdd} 331.33n {vdd} 331.83n 0 502.00n 0
+ 502.50n {vdd} 664.67n {vdd} 665.17n 0 835.33n 0 835.83n {vdd} 1835.33n {vdd} 1835.83n 0)
ra_dacz a_dacz_source a_dacz_in 200
xdrive_a_dacz a_dacz_in 0 0 avdd avdd a_dacz sky130_fd_sc_hd__buf_2
va_dacz_b a_dacz_b_source 0 pwl(0 {vdd} 168.67n {vdd} 169.17n 0 331.33n 0 331.83n {vdd}
+ 502.00n {vdd} 502.50n 0 664.67n 0 665.17n {vdd} 835.33n {vdd} 835.83n 0 1835.33n 0 1835.83n {vdd})
ra_dacz_b a_dacz_b_source a_dacz_b_in 200
xdrive_a_dacz_b a_dacz_b_in 0 0 avdd avdd a_dacz_b sky130_fd_sc_hd__buf_2
va_dacm a_dacm_source 0 pwl(0 0)
ra_dacm a_dacm_source a_dacm_in 200
xdrive_a_dacm a_dacm_in 0 0 avdd avdd a_dacm sky130_fd_sc_hd__buf_2
va_dacm_b a_dacm_b_source 0 pwl(0 {vdd})
ra_dacm_b a_dacm_b_source a_dacm_b_in 200
xdrive_a_dacm_b a_dacm_b_in 0 0 avdd avdd a_dacm_b sky130_fd_sc_hd__buf_2
va_rst a_rst_source 0 pwl(0 0)
ra_rst a_rst_source a_rst_in 200
xdrive_a_rst a_rst_in 0 0 avdd avdd a_rst sky130_fd_sc_hd__buf_2
va_rst_b a_rst_b_source 0 pwl(0 {vdd})
ra_rst_b a_rst_b_source a_rst_b_in 200
xdrive_a_rst_b a_rst_b_in 0 0 avdd avdd a_rst_b sky130_fd_sc_hd__buf_2
vb_topcm b_topcm_source 0 pwl(0 {vdd} 164.67n {vdd} 165.17n 0 168.67n 0
+ 169.17n {vdd} 329.83n {vdd} 330.33n 0 335.33n 0 335.83n {vdd} 498.00n {vdd} 498.50n 0 502.00n 0
+ 502.50n {vdd} 663.17n {vdd} 663.67n 0 668.67n 0 669.17n {vdd} 831.33n {vdd} 831.83n 0 835.33n 0
+ 835.83n {vdd} 1833.83n {vdd} 1834.33n 0)
rb_topcm b_topcm_source b_topcm_in 200
xdrive_b_topcm b_topcm_in 0 0 avdd avdd b_topcm sky130_fd_sc_hd__buf_2
vb_topsum b_topsum_source 0 pwl(0 0)
rb_topsum b_topsum_source b_topsum_in 200
xdrive_b_topsum b_topsum_in 0 0 avdd avdd b_topsum sky130_fd_sc_hd__buf_2
vb_vin b_vin_source 0 pwl(0 0)
rb_vin b_vin_source b_vin_in 200
xdrive_b_vin b_vin_in 0 0 avdd avdd b_vin sky130_fd_sc_hd__buf_2
vb_vin_b b_vin_b_source 0 pwl(0 {vdd})
rb_vin_b b_vin_b_source b_vin_b_in 200
xdrive_b_vin_b b_vin_b_in 0 0 avdd avdd b_vin_b sky130_fd_sc_hd__buf_2
vb_csout b_csout_source 0 pwl(0 0 168.67n 0 169.17n {vdd} 331.33n {vdd} 331.83n 0 502.00n 0
+ 502.50n {vdd} 664.67n {vdd} 665.17n 0 835.33n 0 835.83n {vdd} 1835.33n {vdd} 1835.83n 0)
rb_csout b_csout_source b_csout_in 200
xdrive_b_csout b_csout_in 0 0 avdd avdd b_csout sky130_fd_sc_hd__buf_2
vb_csout_b b_csout_b_source 0 pwl(0 {vdd} 168.67n {vdd} 169.17n 0 331.33n 0 331.83n {vdd}
+ 502.00n {vdd} 502.50n 0 664.67n 0 665.17n {vdd} 835.33n {vdd} 835.83n 0 1835.33n 0 1835.83n {vdd})
rb_csout_b b_csout_b_source b_csout_b_in 200
xdrive_b_csout_b b_csout_b_in 0 0 avdd avdd b_csout_b sky130_fd_sc_hd__buf_2
vb_cfout b_cfout_source 0 pwl(0 0 168.67n 0 169.17n {vdd} 331.33n {vdd} 331.83n 0 502.00n 0
+ 502.50n {vdd} 664.67n {vdd} 665.17n 0 835.33n 0 835.83n {vdd} 1835.33n {vdd} 1835.83n 0)
rb_cfout b_cfout_source b_cfout_in 200
xdrive_b_cfout b_cfout_in 0 0 avdd avdd b_cfout sky130_fd_sc_hd__buf_2
vb_cfout_b b_cfout_b_source 0 pwl(0 {vdd} 168.67n {vdd} 169.17n 0 331.33n 0 331.83n {vdd}
+ 502.00n {vdd} 502.50n 0 664.67n 0 665.17n {vdd} 835.33n {vdd} 835.83n 0 1835.33n 0 1835.83n {vdd})
rb_cfout_b b_cfout_b_source b_cfout_b_in 200
xdrive_b_cfout_b b_cfout_b_in 0 0 avdd avdd b_cfout_b sky130_fd_sc_hd__buf_2
vb_dacp b_dacp_source 0 pwl(0 0)
rb_dacp b_dacp_source b_dacp_in 200
xdrive_b_dacp b_dacp_in 0 0 avdd avdd b_dacp sky130_fd_sc_hd__buf_2
vb_dacp_b b_dacp_b_source 0 pwl(0 {vdd})
rb_dacp_b b_dacp_b_source b_dacp_b_in 200
xdrive_b_dacp_b b_dacp_b_in 0 0 avdd avdd b_dacp_b sky130_fd_sc_hd__buf_2
vb_dacz b_dacz_source 0 pwl(0 0)
rb_dacz b_dacz_source b_dacz_in 200
xdrive_b_dacz b_dacz_in 0 0 avdd avdd b_dacz sky130_fd_sc_hd__buf_2
vb_dacz_b b_dacz_b_source 0 pwl(0 {vdd})
rb_dacz_b b_dacz_b_source b_dacz_b_in 200
xdrive_b_dacz_b b_dacz_b_in 0 0 avdd avdd b_dacz_b sky130_fd_sc_hd__buf_2
vb_dacm b_dacm_source 0 pwl(0 0)
rb_dacm b_dacm_source b_dacm_in 200
xdrive_b_dacm b_dacm_in 0 0 avdd avdd b_dacm sky130_fd_sc_hd__buf_2
vb_dacm_b b_dacm_b_source 0 pwl(0 {vdd})
rb_dacm_b b_dacm_b_source b_dacm_b_in 200
xdrive_b_dacm_b b_dacm_b_in 0 0 avdd avdd b_dacm_b sky130_fd_sc_hd__buf_2
vb_rst b_rst_source 0 pwl(0 {vdd} 164.67n {vdd} 165.17n 0 335.33n 0 335.83n {vdd}
+ 498.00n {vdd} 498.50n 0 668.67n 0 669.17n {vdd} 831.33n {vdd} 831.83n 0)
rb_rst b_rst_source b_rst_in 200
xdrive_b_rst b_rst_in 0 0 avdd avdd b_rst sky130_fd_sc_hd__buf_2
vb_rst_b b_rst_b_source 0 pwl(0 0 164.67n 0 165.17n {vdd} 335.33n {vdd}
+ 335.83n 0 498.00n 0 498.50n {vdd} 668.67n {vdd} 669.17n 0 831.33n 0 831.83n {vdd})
rb_rst_b b_rst_b_source b_rst_b_in 200
xdrive_b_rst_b b_rst_b_in 0 0 avdd avdd b_rst_b sky130_fd_sc_hd__buf_2
votarst otarst_source 0 pwl(0 {vdd} 164.67n {vdd} 165.17n 0 335.33n 0 335.83n {vdd}
+ 498.00n {vdd} 498.50n 0 668.67n 0 669.17n {vdd} 831.33n {vdd} 831.83n 0)
rotarst otarst_source otarst_in 200
xdrive_otarst otarst_in 0 0 avdd avdd otarst sky130_fd_sc_hd__buf_2
votarst_b otarst_b_source 0 pwl(0 0 164.67n 0 165.17n {vdd} 335.33n {vdd}
+ 335.83n 0 498.00n 0 498.50n {vdd} 668.67n {vdd} 669.17n 0 831.33n 0 831.83n {vdd})
rotarst_b otarst_b_source otarst_b_in 200
xdrive_otarst_b otarst_b_in 0 0 avdd avdd otarst_b sky130_fd_sc_hd__buf_2
vota_ph1 ota_ph1_source 0 pwl(0 0 168.67n 0 169.17n {vdd} 331.33n {vdd} 331.83n 0 502.00n 0
+ 502.50n {vdd} 664.67n {vdd} 665.17n 0 835.33n 0 835.83n {vdd} 1835.33n {vdd} 1835.83n 0)
rota_ph1 ota_ph1_source ota_ph1_in 200
xdrive_ota_ph1 ota_ph1_in 0 0 avdd avdd ota_ph1 sky130_fd_sc_hd__buf_2
vota_ph2 ota_ph2_source 0 pwl(0 {vdd} 164.67n {vdd} 165.17n 0 335.33n 0
+ 335.83n {vdd} 498.00n {vdd} 498.50n 0 668.67n 0 669.17n {vdd} 831.33n {vdd} 831.83n 0)
rota_ph2 ota_ph2_source ota_ph2_in 200
xdrive_ota_ph2 ota_ph2_in 0 0 avdd avdd ota_ph2 sky130_fd_sc_hd__buf_2

xmdac avdd 0 vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b
+ a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b
+ b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b
+ otarst otarst_b ibias ota_ph1 ota_ph2 rst laiqor_mdac

* converter reset from the operating point until the first amplify half: outputs held at vcm and
* the common-mode control node at its refresh level
vrst rst_source 0 pwl(0 {vdd} 160.00n {vdd} 160.50n 0)
rrst rst_source rst_in 200
xdrive_rst rst_in 0 0 avdd avdd rst sky130_fd_sc_hd__buf_2
