laiqor switch resistance
.option num_threads=1

vdd avdd 0 {vdd}
vmid mid 0 0.9
vcmi_src vcmi 0 0.45
vrefp_src refp 0 1.3
vrefn_src refn 0 0.5
itg mid outp dc 10u
itop vcmi sump dc 10u

* set a with vin, csout, topcm and topsum closed
xdut avdd 0 mid mid outp mid sump sump refp refn mid vcmi
+ hi hi hi lo hi lo lo hi lo hi lo hi lo hi lo hi
+ lo lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi laiqor_mdac_array
vhi hi 0 {vdd}
vlo lo 0 0

.control
set num_threads=1
op
let rtg = (v(outp) - v(mid)) / 10u / 2
let rtop = (v(sump) - 0.45) / 10u
echo "tg_ohm = $&rtg"
echo "top_ohm = $&rtop"
.endc
.end
