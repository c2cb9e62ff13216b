.subckt laiqor_digital dvdd dvss clk rst_n dhi dlo
+ role_a0 role_a1 role_a2 role_a3 role_a4 role_b0 role_b1 role_b2 role_b3 role_b4 ota_rst cmp_sel rst
+ input_delay=100p output_delay=100p edge=300p

* inputs into the digital domain
ainputs [clk rst_n dhi dlo] [clk_d rst_n_d dhi_d dlo_d] laiqor_input_bridge
.model laiqor_input_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay={input_delay} fall_delay={input_delay}

* sequencer
asequencer [clk_d rst_n_d dhi_d dlo_d]
+ [role_a4_d role_a3_d role_a2_d role_a1_d role_a0_d role_b4_d role_b3_d role_b2_d role_b1_d role_b0_d
+ ota_rst_d cmp_sel_d rst_d valid_d] laiqor_sequencer_model
.model laiqor_sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/laiqor_cosim.vvp"]
+ delay={output_delay}

* outputs back to analog levels
aoutputs [role_a0_d role_a1_d role_a2_d role_a3_d role_a4_d role_b0_d role_b1_d role_b2_d role_b3_d
+ role_b4_d ota_rst_d cmp_sel_d rst_d valid_d]
+ [role_a0_b role_a1_b role_a2_b role_a3_b role_a4_b role_b0_b role_b1_b role_b2_b role_b3_b
+ role_b4_b ota_rst_b cmp_sel_b rst_b valid] laiqor_output_bridge
.model laiqor_output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=1f t_rise={edge} t_fall={edge}

* The bridges drive kit buffers at transistor level, so the analog inputs see real edges and loads.
xbuffer_a0 role_a0_b dvss dvss dvdd dvdd role_a0 sky130_fd_sc_hd__buf_2
xbuffer_a1 role_a1_b dvss dvss dvdd dvdd role_a1 sky130_fd_sc_hd__buf_2
xbuffer_a2 role_a2_b dvss dvss dvdd dvdd role_a2 sky130_fd_sc_hd__buf_2
xbuffer_a3 role_a3_b dvss dvss dvdd dvdd role_a3 sky130_fd_sc_hd__buf_2
xbuffer_a4 role_a4_b dvss dvss dvdd dvdd role_a4 sky130_fd_sc_hd__buf_2
xbuffer_b0 role_b0_b dvss dvss dvdd dvdd role_b0 sky130_fd_sc_hd__buf_2
xbuffer_b1 role_b1_b dvss dvss dvdd dvdd role_b1 sky130_fd_sc_hd__buf_2
xbuffer_b2 role_b2_b dvss dvss dvdd dvdd role_b2 sky130_fd_sc_hd__buf_2
xbuffer_b3 role_b3_b dvss dvss dvdd dvdd role_b3 sky130_fd_sc_hd__buf_2
xbuffer_b4 role_b4_b dvss dvss dvdd dvdd role_b4 sky130_fd_sc_hd__buf_2
xbuffer_ota_rst ota_rst_b dvss dvss dvdd dvdd ota_rst sky130_fd_sc_hd__buf_2
xbuffer_cmp_sel cmp_sel_b dvss dvss dvdd dvdd cmp_sel sky130_fd_sc_hd__buf_2
xbuffer_rst rst_b dvss dvss dvdd dvdd rst sky130_fd_sc_hd__buf_2

* wire-load estimate on the unbuffered valid probe
cvalid valid dvss 2f

.ends laiqor_digital
