// Fusra clock gate

module fusra_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
    // Use the kit's integrated clock gate
    sky130_fd_sc_hd__dlclkp_1 kit_gate (
        .CLK (clock),
        .GATE(enable),
        .GCLK(gated_clock)
    );
`else
    logic enable_latched;

    // Hold the enable while the clock is high
    always_latch begin
        if (!clock) enable_latched = enable;
    end

    assign gated_clock = clock & enable_latched;
`endif

endmodule
