Residue settling of the MDAC in gain of 2 from reset
.option num_threads=1 klu
.include $ROOT/spice/laiqor_mdac.spice
.include $ROOT/spice/laiqor_sub_adc.spice
.include $ROOT/benches/settle_drive.inc

* the sub-ADC that follows the core: its mux tracks the outputs in ph1 (cmp_sel low) and holds
* in ph2, and the comparators strobe from just after ph1 falls until just after ph2 falls
xsub_adc avdd 0 vinp vinn outp outn vrefp vrefn ota_ph1 ota_ph2 strobe cmp_sel dhi dlo laiqor_sub_adc
vcmp_sel cmp_sel_source 0 0
rcmp_sel cmp_sel_source cmp_sel_in 200
xdrive_cmp_sel cmp_sel_in 0 0 avdd avdd cmp_sel sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 pwl(0 0 333.83n 0 334.33n {vdd} 499.50n {vdd} 500.00n 0 667.17n 0 667.67n {vdd}
+ 833.33n {vdd} 833.83n 0)
rstrobe strobe_source strobe_in 200
xdrive_strobe strobe_in 0 0 avdd avdd strobe sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save outp outn sump sumn xmdac.cmfb vcmi
tran 0.1n 1830.3n
let residue = v(outp) - v(outn)
wrdata settle_residue.txt residue
meas tran residue_early_v find residue at=985.33n
meas tran residue_final_v find residue at=1825.33n
let error = abs(residue_early_v - residue_final_v)*1000
echo "error_mv = $&error"
let common = (v(outp) + v(outn))/2
meas tran out_cm_v find common at=985.33n
.endc
.end
