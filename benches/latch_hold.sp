laiqor role and decision latches held with the clock stopped, for the lowest clock frequency

.option num_threads=1
.csparam half={vdd/2}

vavdd avdd 0 {vdd}

* One clock stops high after 200 ns, so the ph2-transparent latches hold, the other stops low, so
* the ph1-transparent latches hold. Every input swaps to the other level at 300 ns, and the hold is
* timed from there, as if a launch edge had followed the closing edge at once.
vclk_high clk_high_src 0 pwl(0 0 200n 0 201n {vdd})
rclk_high clk_high_src clk_high 100
vclk_low clk_low_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rclk_low clk_low_src clk_low 100
vset set_src 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rset set_src set 1k
vclear clear_src 0 pwl(0 0 300n 0 301n {vdd})
rclear clear_src clear 1k

xclock_high avdd 0 clk_high h_ph1 h_ph1e h_ph2 h_ph2e h_strobe laiqor_clock_generator
xhigh avdd 0 h_ph1 h_ph1e h_ph2 h_ph2e clear clear set clear set clear set clear
+ h_topcm h_topsum h_vin h_vin_b h_csout h_csout_b h_cfout h_cfout_b h_dacp h_dacp_b h_dacz h_dacz_b
+ h_dacm h_dacm_b h_rst h_rst_b h_otarst h_otarst_b laiqor_phase_driver

xclock_low avdd 0 clk_low l_ph1 l_ph1e l_ph2 l_ph2e l_strobe laiqor_clock_generator
xlow avdd 0 l_ph1 l_ph1e l_ph2 l_ph2e set clear clear clear clear clear clear set
+ l_topcm l_topsum l_vin l_vin_b l_csout l_csout_b l_cfout l_cfout_b l_dacp l_dacp_b l_dacz l_dacz_b
+ l_dacm l_dacm_b l_rst l_rst_b l_otarst l_otarst_b laiqor_phase_driver

.control
set num_threads=1
save xhigh.role2_q xhigh.role3_q xhigh.role4_q xhigh.dhi_q xhigh.dlo_q
save xlow.role0_q xlow.role1_q xlow.ota_rst_q
tran 1n 2m 0 2u

* first time each latch leaves the level it closed on; 1 s when it holds to the end
let end = time[length(time) - 1]
let hold = 1
foreach node xhigh.role2_q xhigh.role4_q xhigh.dlo_q xlow.role0_q xlow.ota_rst_q
  let lost = vecmin(time + 1e3*(v($node) gt $&half) + 1e3*(time lt 300e-9))
  echo $node held 1 until $&lost s
  if lost lt hold
    let hold = lost
  end
end
foreach node xhigh.role3_q xhigh.dhi_q xlow.role1_q
  let lost = vecmin(time + 1e3*(v($node) lt $&half) + 1e3*(time lt 300e-9))
  echo $node held 0 until $&lost s
  if lost lt hold
    let hold = lost
  end
end
if hold gt end
  echo every latch held to the end of the run, so hold_us is a lower bound and the clock an upper one
  let hold = end
end
let hold_us = (hold - 301e-9)*1e6
let lowest_clock_khz = 1e-3/(2*hold_us*1e-6)
echo "hold_us = $&hold_us"
echo "lowest_clock_khz = $&lowest_clock_khz"
.endc
.end
