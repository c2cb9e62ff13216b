module laiqor_sequencer (clk,
    cmp_sel,
    coef_data,
    coef_load,
    coef_shift,
    dhi,
    dlo,
    ota_rst,
    rst,
    rst_n,
    valid,
    code,
    role_a,
    role_b);
 input clk;
 output cmp_sel;
 input coef_data;
 input coef_load;
 input coef_shift;
 input dhi;
 input dlo;
 output ota_rst;
 output rst;
 input rst_n;
 output valid;
 output [9:0] code;
 output [4:0] role_a;
 output [4:0] role_b;

 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire clknet_leaf_7_shadow_clk;
 wire clknet_leaf_11_working_clk;
 wire net4;
 wire net5;
 wire shadow_clk;
 wire \shadow_set[0] ;
 wire working_clk;
 wire net274;
 wire net727;
 wire net735;

 sky130_fd_sc_hd__dlygate4sd3_1 hold272 (.A(net727),
    .X(net271));
 sky130_fd_sc_hd__dlygate4sd3_1 hold273 (.A(net4),
    .X(net272));
 sky130_fd_sc_hd__dlclkp_2 \shadow_gate.gate  (.GATE(net5),
    .GCLK(shadow_clk),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \shadow_set[0]$_DFF_PN0_  (.D(net274),
    .Q(\shadow_set[0] ),
    .RESET_B(net225),
    .CLK(clknet_leaf_7_shadow_clk));
 sky130_fd_sc_hd__dlclkp_2 \working_gate.gate  (.GATE(net735),
    .GCLK(working_clk),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \working_set[0]$_DFF_PN0_  (.D(\shadow_set[0] ),
    .Q(\working_set[0] ),
    .RESET_B(net225),
    .CLK(clknet_leaf_11_working_clk));
endmodule
