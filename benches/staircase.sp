laiqor staircase, whole converter with the sequencer in co-simulation
.option num_threads=1 klu

.include $ROOT/spice/laiqor_mdac.spice
.include $ROOT/spice/laiqor_sub_adc.spice
.include $ROOT/spice/laiqor_analog.spice
.include $ROOT/spice/laiqor_digital.spice

* the post script reads these lines: plain numbers only
.param period=3.3333333e-07
.param dwell=4.0e-06
.param first_sample=1.8333333e-06
.param level1=-0.76
.param level2=-0.5
.param level3=-0.2
.param level4=-0.03
.param level5=0.03
.param level6=0.2
.param level7=0.5
.param level8=0.76

* The common-mode control node of the OTA is held only by capacitors, so the DC solution leaves it
* anywhere, and from 80 mV off the refresh needs about 12 us to bring it back at ss_cold. Start it
* at the bias diode voltage of the corner (0.41, 0.67 and 0.955 V at ss_cold, tt and ff_hot), which
* is where the refresh holds it. The co-simulated sequencer can't be restarted, so an operating
* point and a reset can't find it here.
.param cmfb_start={vdd < 1.7 ? 0.41 : vdd < 1.9 ? 0.671 : 0.955}
.ic v(xanalog.outp)=0.9 v(xanalog.outn)=0.9 v(xanalog.xmdac.cmfb)={cmfb_start}

* sequencer bridge delay, made small for the ff_hot race check
.param bridge_delay=100p

* supplies and references through the package, 10 ohm and 2 nH a pin
vavdd avdd_pad 0 {vdd}
ravdd avdd_pad avdd_bond 10
lavdd avdd_bond avdd 2n
vdvdd dvdd_pad 0 {dvdd}
rdvdd dvdd_pad dvdd_bond 10
ldvdd dvdd_bond dvdd 2n
vrefp_src vrefp_pad 0 1.3
rrefp vrefp_pad vrefp_bond 10
lrefp vrefp_bond vrefp 2n
vrefn_src vrefn_pad 0 0.5
rrefn vrefn_pad vrefn_bond 10
lrefn vrefn_bond vrefn 2n
vcm_src vcm_pad 0 0.9
rcm vcm_pad vcm_bond 10
lcm vcm_bond vcm 2n

* 3 MHz clock and reset, 1 ns edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.1u 0 1.101u {dvdd})
rrst rst_src rst_n 50

* staircase, each level held for one conversion around its sampling instant, 1 kohm a side
vstep step 0 pwl(0 {level1}
+ {first_sample+0.5*dwell} {level1} {first_sample+0.5*dwell+20n} {level2}
+ {first_sample+1.5*dwell} {level2} {first_sample+1.5*dwell+20n} {level3}
+ {first_sample+2.5*dwell} {level3} {first_sample+2.5*dwell+20n} {level4}
+ {first_sample+3.5*dwell} {level4} {first_sample+3.5*dwell+20n} {level5}
+ {first_sample+4.5*dwell} {level5} {first_sample+4.5*dwell+20n} {level6}
+ {first_sample+5.5*dwell} {level6} {first_sample+5.5*dwell+20n} {level7}
+ {first_sample+6.5*dwell} {level7} {first_sample+6.5*dwell+20n} {level8})
esrc_p vinp_src 0 vol='0.9+v(step)/2'
esrc_n vinn_src 0 vol='0.9-v(step)/2'
rsrc_p vinp_src vinp 1k
rsrc_n vinn_src vinn 1k

* supply power in mW, as a node voltage for the average
bpower supply_power 0 v='-(i(vavdd)*v(avdd_pad)+i(vdvdd)*v(dvdd_pad))*1e3'

xanalog avdd 0 dvdd 0 vinp vinn vrefp vrefn vcm clk
+ role_a0 role_a1 role_a2 role_a3 role_a4 role_b0 role_b1 role_b2 role_b3 role_b4
+ ota_rst cmp_sel dhi dlo laiqor_analog
xdigital dvdd 0 clk rst_n dhi dlo
+ role_a0 role_a1 role_a2 role_a3 role_a4 role_b0 role_b1 role_b2 role_b3 role_b4
+ ota_rst cmp_sel laiqor_digital input_delay={bridge_delay} output_delay={bridge_delay}

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which triples the time points. Leave it there: with 7, single
* steps of about 1 ns across the logic edges settled latches in their wrong state at ss_cold.
save vinp vinn supply_power
tran 2n 34u 0 5n
meas tran power_mw avg v(supply_power) from=2u to=33u
.endc
.end
