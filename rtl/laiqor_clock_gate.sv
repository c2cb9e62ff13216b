`timescale 1ns / 1ns

module laiqor_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_2 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;

    // An unknown enable is taken as low, as an if statement takes it, so a bank whose
    // coefficient pin is left open keeps its reset value in simulation.
    always_latch
        if (!clk)
            enable_latched <= (enable === 1'b1);

    assign gated_clk = clk && enable_latched;
`endif

endmodule
