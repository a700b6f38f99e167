// Fusra range control

module fusra_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       hit,
    input  logic       busy,
    input  logic       late,
    input  logic [1:0] force_range,
    output logic       range
);

    logic       gated_clock;
    logic       held_high;
    logic       held_low;
    logic       armed;
    logic       force_set;
    logic       clear_range;
    logic       activity;
    logic [7:0] quiet;

    // Decode force
    assign held_high = (force_range == 2'b01);
    assign held_low  = (force_range == 2'b10);

    // Form asynchronous controls
    // Set and clear exclude each other, so the range flop never sees both.
    assign armed       = ~pd & ~late & ~held_high;
    assign force_set   = ~pd & held_low;
    assign clear_range = pd | held_high;
    assign activity    = pd | hit | busy;

    // Stop the clock in power-down
    fusra_clock_gate clock_gate (
        .clock      (clk),
        .enable     (~pd),
        .gated_clock(gated_clock)
    );

    // Count quiet cycles
    // hit and busy reset every stage directly, with no synchroniser, so a pulse
    // shorter than a clock period still restarts the hold. Only stage 0 has a 1
    // at its input when the reset lets go, so a release inside its recovery
    // window moves the clear by one cycle at most.
    always_ff @(posedge gated_clock or posedge activity) begin
        if (activity) quiet <= '0;
        else          quiet <= {quiet[6:0], 1'b1};
    end

    // Hold the range until eight quiet cycles
    fusra_range_flop range_flop (
        .clock    (gated_clock),
        .data     (range & ~quiet[7]),
        .trigger  (hit),
        .armed    (armed),
        .force_set(force_set),
        .clear    (clear_range),
        .q        (range)
    );

endmodule
