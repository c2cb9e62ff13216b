Sampling switch resistance over the input range, for the error model
.option num_threads=1

vdd avdd 0 {vdd}
vlevel level 0 0.9
vcmi_src vcmi 0 0.45
vrefp_src refp 0 1.3
vrefn_src refn 0 0.5
vhi hi 0 {vdd}
vlo lo 0 0

* Input path: the vin and csout gates of the p side in series, both at the level. Top plates: the
* current into the summing nodes splits over the p and n sides, each a topcm and a topsum switch in
* series (alike, 4/0.15), so the voltage over the current is one switch's resistance.
itg level out_signal dc 10u
itop vcmi sum_signal dc 10u
xsignal avdd 0 level level out_signal level sum_signal sum_signal refp refn level vcmi
+ hi hi hi lo hi lo lo hi lo hi lo hi lo hi lo hi
+ lo lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi laiqor_mdac_array

.control
set num_threads=1
option numdgt=10
set index = 0
foreach level 0.5 0.7 0.9 1.1 1.3
  alter vlevel dc = $level
  op
  let gate = (v(out_signal) - v(level))/10u/2
  let top = (v(sum_signal) - v(vcmi))/10u
  echo "switch_level_$index = $level"
  echo "switch_gate_$index = $&gate"
  echo "switch_top_$index = $&top"
  let next = $index + 1
  set index = "$&next"
  destroy all
end
.endc
.end
