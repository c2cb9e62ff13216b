.subckt laiqor_analog avdd avss dvdd dvss vinp vinn vrefp vrefn vcm clk rst
+ role_a0 role_a1 role_a2 role_a3 role_a4 role_b0 role_b1 role_b2 role_b3 role_b4
+ ota_rst cmp_sel dhi dlo

xbias avdd avss ibias ibn1 ibp0 ibp1 vcmi laiqor_bias

xclock avdd avss clk ph1 ph1e ph2 ph2e strobe laiqor_clock_generator

* set b has no OTA reset to drive, so its input is held low
xdrive_a avdd avss ph1 ph1e ph2 ph2e role_a0 role_a1 role_a2 role_a3 role_a4 dhi_int dlo_int ota_rst
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b
+ a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b otarst otarst_b
+ laiqor_phase_driver
xdrive_b avdd avss ph1 ph1e ph2 ph2e role_b0 role_b1 role_b2 role_b3 role_b4 dhi_int dlo_int avss
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b
+ b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b otarst_b_unused otarst_b_unused_b
+ laiqor_phase_driver

xmdac avdd avss vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b
+ a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b
+ b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b
+ otarst otarst_b ibias ph1 ph2 rst laiqor_mdac

xsub_adc avdd avss vinp vinn outp outn vrefp vrefn ph1 ph2 strobe cmp_sel dhi_int dlo_int laiqor_sub_adc

* decisions to the sequencer through kit cells on the logic supply
xbuffer_hi dhi_int dvss dvss dvdd dvdd dhi sky130_fd_sc_hd__buf_2
xbuffer_lo dlo_int dvss dvss dvdd dvdd dlo sky130_fd_sc_hd__buf_2

* Supply decoupling, thin-oxide MOS capacitors of about 0.85 pF a unit (20 x 5 um gates, 0.012 mm2
* of gate on avdd and 0.0024 mm2 on dvdd). Through the package's 2 nH the 10 Ohm pin resistance damps 100 pF
* at a damping factor of 1.1, so avdd no longer rings after each clock edge.
xdecouple_avdd avss avdd avss avss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=120
xdecouple_dvdd dvss dvdd dvss dvss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=24

* reference decoupling, 7 pF each
xdecouple_p vrefp avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdecouple_n vrefn avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdecouple_cm vcm avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

.ends laiqor_analog
