// Fusra range flop

module fusra_range_flop (
    input  logic clock,
    input  logic data,
    input  logic trigger,
    input  logic armed,
    input  logic force_set,
    input  logic clear,
    output logic q
);

`ifdef SYNTHESIS
    logic set_n;

    // Place the set gate and the flop by hand
    // trigger reaches the flop's set through one gate, the path that the
    // range-settling budget counts. Yosys's slang front end also takes only one
    // asynchronous load per flop, and this flop needs two.
    sky130_fd_sc_hd__a21oi_1 kit_set_gate (
        .A1(trigger),
        .A2(armed),
        .B1(force_set),
        .Y (set_n)
    );

    sky130_fd_sc_hd__dfbbp_1 kit_flop (
        .CLK    (clock),
        .D      (data),
        .SET_B  (set_n),
        .RESET_B(~clear),
        .Q      (q),
        .Q_N    ()
    );
`else
    logic set;

    assign set = (trigger & armed) | force_set;

    // Clear wins over set
    always_ff @(posedge clock or posedge clear or posedge set) begin
        if (clear)    q <= 1'b0;
        else if (set) q <= 1'b1;
        else          q <= data;
    end
`endif

endmodule
