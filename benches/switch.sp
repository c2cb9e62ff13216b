laiqor switch resistance at mid-rail
.option num_threads=1

vdd avdd 0 {vdd}
vmid mid 0 0.9
vcmi_src vcmi 0 0.45
vrefp_src refp 0 1.3
vrefn_src refn 0 0.5
vhi hi 0 {vdd}
vlo lo 0 0

* signal path: vin and csout gates in series, and the two top-plate switches
itg mid out_signal dc 10u
itop vcmi sum_signal dc 10u
xsignal avdd 0 mid mid out_signal mid sum_signal sum_signal refp refn mid vcmi
+ hi hi hi lo hi lo lo hi lo hi lo hi lo hi lo hi
+ lo lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi laiqor_mdac_array

* DAC path: the mid-scale DAC gate and csout in series
idac mid out_dac dc 10u
xdac avdd 0 mid mid out_dac mid sum_dac sum_dac refp refn mid vcmi
+ lo lo lo hi hi lo lo hi lo hi hi lo lo hi lo hi
+ lo lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi laiqor_mdac_array
rsum sum_dac vcmi 1meg

.control
set num_threads=1
op
let signal = (v(out_signal) - v(mid)) / 10u / 2
let dac = (v(out_dac) - v(mid)) / 10u - signal
let top = (v(sum_signal) - 0.45) / 10u
echo "tg_ohm = $&signal"
echo "dac_mid_ohm = $&dac"
echo "top_ohm = $&top"
.endc
.end
