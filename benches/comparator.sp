laiqor sub-ADC thresholds and decision time, clocked by the clock generator

.include $ROOT/spice/laiqor_sub_adc.spice
.option num_threads=1
.csparam half={vdd/2}

* supplies and references
vavdd avdd 0 {vdd}
vsub avdd_sub 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* input through 1 kohm a side, residue path through 300 ohm
vinp vinp_src 0 dc 0.9
vinn vinn_src 0 dc 0.9
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
voutp outp_src 0 dc 0.9
voutn outn_src 0 dc 0.9
routp outp_src outp 300
routn outn_src outn 300
vsel sel_src 0 {vdd}
rsel sel_src cmp_sel 1k

* bottom plates of one capacitor set on each input, 1 pF a side
xarray1 vinp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray2 vinn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray3 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray4 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* 3 MHz through 100 ohm, starting in the amplify half so that the first strobe comes early
vclk clk_src 0 pulse({vdd} 0 3n 1n 1n 165.667n 333.333n)
rclk clk_src clk 100
xclock avdd 0 clk ph1 ph1e ph2 ph2e strobe laiqor_clock_generator

xsub avdd_sub 0 vinp vinn outp outn vrefp vrefn ph1 ph2 strobe cmp_sel dhi dlo laiqor_sub_adc
* decisions start from zero so that each one is an edge
.ic v(dhi)=0 v(dlo)=0 v(xsub.hi_outlo)={vdd} v(xsub.lo_outhi)={vdd} v(xsub.xmux.sel_q)={vdd}

* decision inputs of both phase drivers, as their latch input switch and the inverter behind it.
* the whole drivers would take most of the run time and do not move the trip points.
xload1 a_dhi_m avdd dhi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2 a_dhi_m 0 dhi avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload3 a_dhi_m_b a_dhi_m 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload4 a_dhi_m_b a_dhi_m avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload5 a_dlo_m avdd dlo 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload6 a_dlo_m 0 dlo avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload7 a_dlo_m_b a_dlo_m 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload8 a_dlo_m_b a_dlo_m avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload9 b_dhi_m avdd dhi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload10 b_dhi_m 0 dhi avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload11 b_dhi_m_b b_dhi_m 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload12 b_dhi_m_b b_dhi_m avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload13 b_dlo_m avdd dlo 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload14 b_dlo_m 0 dlo avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload15 b_dlo_m_b b_dlo_m 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload16 b_dlo_m_b b_dlo_m avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save strobe dhi dlo i(vsub) i(vrefp)
let decision_high = 0
let decision_low = 0
let supply_ua = 0
let ladder_ua = 0

* trip points by bisection on a static input, one strobe each.
* the time step is held to 50 ps because a 200 ps step moved the trip points by 5 mV.
let high_lower = 0.1
let high_upper = 0.3
let low_lower = -0.3
let low_upper = -0.1
let step = 0
while step < 10
  let middle = (high_lower + high_upper)/2
  let plus = 0.9 + middle/2
  let minus = 0.9 - middle/2
  alter @vinp[dc] = $&plus
  alter @voutp[dc] = $&plus
  alter @vinn[dc] = $&minus
  alter @voutn[dc] = $&minus
  tran 0.05n 25n
  meas tran decided find v(dhi) at=24n > /dev/null
  if decided > half
    let high_upper = middle
  else
    let high_lower = middle
  end
  destroy all
  let middle = (low_lower + low_upper)/2
  let plus = 0.9 + middle/2
  let minus = 0.9 - middle/2
  alter @vinp[dc] = $&plus
  alter @voutp[dc] = $&plus
  alter @vinn[dc] = $&minus
  alter @voutn[dc] = $&minus
  tran 0.05n 25n
  meas tran decided find v(dlo) at=24n > /dev/null
  if decided > half
    let low_lower = middle
  else
    let low_upper = middle
  end
  destroy all
  let step = step + 1
end
let threshold_high = (high_lower + high_upper)/2
let threshold_low = (low_lower + low_upper)/2

* 1 mV past the upper trip point, over a whole period for the supply current
let plus = 0.9 + (threshold_high + 0.001)/2
let minus = 0.9 - (threshold_high + 0.001)/2
alter @vinp[dc] = $&plus
alter @voutp[dc] = $&plus
alter @vinn[dc] = $&minus
alter @voutn[dc] = $&minus
tran 0.05n 340n
meas tran strobe_rise when v(strobe)=$&half rise=1 > /dev/null
meas tran high_decided when v(dhi)=$&half rise=1 > /dev/null
meas tran supply avg i(vsub) from=3n to=336.333n > /dev/null
meas tran ladder avg i(vrefp) from=3n to=336.333n > /dev/null
let decision_high = high_decided - strobe_rise
let supply_ua = -1e6*supply
let ladder_ua = -1e6*ladder
destroy all

* 1 mV past the lower trip point
let plus = 0.9 + (threshold_low - 0.001)/2
let minus = 0.9 - (threshold_low - 0.001)/2
alter @vinp[dc] = $&plus
alter @voutp[dc] = $&plus
alter @vinn[dc] = $&minus
alter @voutn[dc] = $&minus
tran 0.05n 25n
meas tran strobe_rise when v(strobe)=$&half rise=1 > /dev/null
meas tran low_decided when v(dlo)=$&half rise=1 > /dev/null
let decision_low = low_decided - strobe_rise

let decision_ns = 1e9*max(decision_high, decision_low)
let threshold_hi_mv = 1000*threshold_high
let threshold_lo_mv = 1000*threshold_low
echo decision_ns = $&decision_ns
echo threshold_hi_mv = $&threshold_hi_mv
echo threshold_lo_mv = $&threshold_lo_mv
echo supply_ua = $&supply_ua
echo ladder_ua = $&ladder_ua
.endc

.end
