Bias start-up from all nodes at zero, supply ramps of 100 ns and 100 us
.option num_threads=1 klu

.param ramp=100n
vsupply avdd 0 pwl(0 0 {ramp} {vdd})
xbias avdd 0 ibias_meter ibn1 ibp0 ibp1 vcmi laiqor_bias
vmeter ibias ibias_meter 0
xota avdd 0 vcmi vcmi outp outn vcm ibias avdd 0 cmfb cmfb 0 laiqor_ota
vcm vcm 0 0.9

* the other outputs into the diodes of their consumers
xload_sink avdd ibn1 ibn1 avdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xload_zero ibp0 ibp0 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload_one ibp1 ibp1 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save avdd i(vmeter)
let worst = 0
foreach ramp 100e-9 100e-6
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 20e-6
  let step = $ramp/200
  if step gt 20e-9
    let step = 20e-9
  end
  tran $&step $&stop uic

  * first time the supply passes 90 %, then first time after it that the OTA's bias reaches 5 uA;
  * a bias that never starts reads 1000 us, beyond any limit
  let supply = v(avdd)
  let full = vecmax(supply)
  let after_supply = time + 1e3*(supply lt 0.9*full)
  let supply_ready = vecmin(after_supply)
  let current = i(vmeter)
  let after_start = time + 1e3*(current lt 5e-6) + 1e3*(time lt supply_ready)
  let started = vecmin(after_start)
  let delay = (started - supply_ready)*1e6
  if started gt 1
    echo bias did not reach 5 uA within 20 us of the supply
    let delay = 1000
  end
  echo ramp $ramp s start-up $&delay us
  if delay gt worst
    let worst = delay
  end
  destroy all
end
echo "time_us = $&worst"
.endc
.end
