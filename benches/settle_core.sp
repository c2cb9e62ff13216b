Residue settling of the drawn MDAC core alone in gain of 2 from reset
.option num_threads=1 klu
.include $ROOT/spice/laiqor_mdac.spice
.include $ROOT/benches/settle_drive.inc

* The drawn core alone, for its own configuration: the sub-ADC is not drawn yet, so its load
* stands as about 65 fF a side, the mux hold capacitor, its wiring and two comparator gates
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 m=1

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
