.subckt laiqor_mdac avdd avss vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b
+ a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b
+ b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b
+ otarst otarst_b ibias ph1 ph2 rst

xarray avdd avss vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi
+ a_topcm a_topsum a_vin a_vin_b a_csout a_csout_b a_cfout a_cfout_b
+ a_dacp a_dacp_b a_dacz a_dacz_b a_dacm a_dacm_b a_rst a_rst_b
+ b_topcm b_topsum b_vin b_vin_b b_csout b_csout_b b_cfout b_cfout_b
+ b_dacp b_dacp_b b_dacz b_dacz_b b_dacm b_dacm_b b_rst b_rst_b
+ otarst otarst_b laiqor_mdac_array

* the common-mode loop closes here, between the capacitor network and the OTA's control input
xota avdd avss sump sumn outp outn vcm ibias ph1 ph2 cmfb cmfb rst laiqor_ota

.ends laiqor_mdac
