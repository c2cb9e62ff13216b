Sub-ADC trip points on the input and residue paths, for the error model
.include $ROOT/spice/laiqor_sub_adc.spice
.option num_threads=1
.param select=1
.csparam half={vdd/2}

* supplies and references
vavdd avdd 0 {vdd}
vsub avdd_sub 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* One sub-ADC is held near each trip point, so that both are bisected in the same strobes. Both
* paths of each are driven: the input through 1 kohm a side, the residue through 300 ohm.
vhigh_inp high_inp_src 0 dc 1.0
vhigh_inn high_inn_src 0 dc 0.8
rhigh_inp high_inp_src high_vinp 1k
rhigh_inn high_inn_src high_vinn 1k
vhigh_outp high_outp_src 0 dc 1.0
vhigh_outn high_outn_src 0 dc 0.8
rhigh_outp high_outp_src high_outp 300
rhigh_outn high_outn_src high_outn 300
vlow_inp low_inp_src 0 dc 0.8
vlow_inn low_inn_src 0 dc 1.0
rlow_inp low_inp_src low_vinp 1k
rlow_inn low_inn_src low_vinn 1k
vlow_outp low_outp_src 0 dc 0.8
vlow_outn low_outn_src 0 dc 1.0
rlow_outp low_outp_src low_outp 300
rlow_outn low_outn_src low_outn 300
vsel sel_src 0 {select*vdd}
rsel sel_src cmp_sel 1k

* bottom plates of one capacitor set on each input, 1 pF a side
xarray1 high_vinp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray2 high_vinn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray3 high_outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray4 high_outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray5 low_vinp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray6 low_vinn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray7 low_outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xarray8 low_outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* 3 MHz through 100 ohm, starting in the amplify half so that the first strobe comes early
vclk clk_src 0 pulse({vdd} 0 3n 1n 1n 165.667n 333.333n)
rclk clk_src clk 100
xclock avdd 0 clk ph1 ph1e ph2 ph2e strobe laiqor_clock_generator

xhigh avdd_sub 0 high_vinp high_vinn high_outp high_outn vrefp vrefn ph1 ph2 strobe cmp_sel high_dhi high_dlo laiqor_sub_adc
xlow avdd_sub 0 low_vinp low_vinn low_outp low_outn vrefp vrefn ph1 ph2 strobe cmp_sel low_dhi low_dlo laiqor_sub_adc

* decisions start from zero so that each one is an edge, and the select latch from its level
.ic v(high_dhi)=0 v(high_dlo)=0 v(xhigh.hi_outlo)={vdd} v(xhigh.lo_outhi)={vdd} v(xhigh.xmux.sel_q)={select*vdd}
.ic v(low_dhi)=0 v(low_dlo)=0 v(xlow.hi_outlo)={vdd} v(xlow.lo_outhi)={vdd} v(xlow.xmux.sel_q)={select*vdd}

* decision inputs of both phase drivers, as their latch input switch and the inverter behind it
xload1 high_dhi_m avdd high_dhi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload2 high_dhi_m 0 high_dhi avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload3 high_dhi_m_b high_dhi_m 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload4 high_dhi_m_b high_dhi_m avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xload5 low_dlo_m avdd low_dlo 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload6 low_dlo_m 0 low_dlo avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload7 low_dlo_m_b low_dlo_m 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload8 low_dlo_m_b low_dlo_m avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.control
set num_threads=1
save strobe high_dhi low_dlo xhigh.xmux.sel_q xlow.xmux.sel_q

* Bisection over 0 to +-0.6 V, one strobe a step, on the input path (select high) and then on the
* residue path; the time step is held to 50 ps around the strobe, as in the comparator bench. The
* range reaches past the +-0.4 V that redundancy absorbs, so that a threshold out of place is read.
foreach select 1 0
  alterparam select=$select
  reset
  let high_lower = 0
  let high_upper = 0.6
  let low_lower = -0.6
  let low_upper = 0
  foreach step 1 2 3 4 5 6 7 8 9 10
    let high_middle = (high_lower + high_upper)/2
    let low_middle = (low_lower + low_upper)/2
    let plus = 0.9 + high_middle/2
    let minus = 0.9 - high_middle/2
    alter vhigh_inp dc = $&plus
    alter vhigh_outp dc = $&plus
    alter vhigh_inn dc = $&minus
    alter vhigh_outn dc = $&minus
    let plus = 0.9 + low_middle/2
    let minus = 0.9 - low_middle/2
    alter vlow_inp dc = $&plus
    alter vlow_outp dc = $&plus
    alter vlow_inn dc = $&minus
    alter vlow_outn dc = $&minus
    tran 0.05n 16n
    let last = length(time) - 1
    let decided_high = high_dhi[last]
    let decided_low = low_dlo[last]
    if decided_high > half
      let high_upper = high_middle
    else
      let high_lower = high_middle
    end
    if decided_low > half
      let low_lower = low_middle
    else
      let low_upper = low_middle
    end
    echo step $select $step high $&high_middle $&decided_high low $&low_middle $&decided_low
    let latched = (v(xhigh.xmux.sel_q)[last] + v(xlow.xmux.sel_q)[last])/2
    set latch_text = "$&latched"
    destroy all
  end
  let high_trip = (high_lower + high_upper)/2
  let low_trip = (low_lower + low_upper)/2
  echo "sub_adc_high_select_$select = $&high_trip"
  echo "sub_adc_low_select_$select = $&low_trip"
  echo "sub_adc_latch_select_$select = $latch_text"
end
.endc
.end
