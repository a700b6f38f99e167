// Range control reset test

`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD   = 25.0;
    localparam real HOLD_MIN = 200.0;
    localparam real HOLD_MAX = 225.0;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       hit = 1'b0;
    logic       busy = 1'b0;
    logic       late = 1'b0;
    logic [1:0] force_range = 2'b00;
    wire        range;

    integer passed = 0;
    integer failed = 0;
    integer unknown_outputs = 0;
    bit     range_unknown = 1'b0;
    integer clock_edges_in_pd = 0;
    bit     reset_done = 1'b0;
    realtime quiet_since = 0.0;
    realtime last_edge = 0.0;

    fusra_ctrl dut (
        .clk        (clk),
        .pd         (pd),
        .hit        (hit),
        .busy       (busy),
        .late       (late),
        .force_range(force_range),
        .range      (range)
    );

    // Run the 40 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) last_edge = $realtime;

    // Track the start of each quiet interval
    always @(negedge hit or negedge busy) begin
        if (!hit && !busy) quiet_since = $realtime;
    end

    // Flag unknown outputs after reset
    // An output counts once, however often it goes to X or Z. The flag is also
    // looked at when reset_done rises, since an output stuck at X makes no event.
    always @(range or reset_done) begin
        if (reset_done && (range !== 1'b0 && range !== 1'b1)) begin
            $display("  FAIL range is %b at %0.3f ns", range, $realtime);
            if (!range_unknown) unknown_outputs = unknown_outputs + 1;
            range_unknown = 1'b1;
        end
    end

    // Count gated clock edges in power-down
`ifdef GATE_LEVEL
    always @(posedge dut.\clock_gate.gated_clock ) begin
`else
    always @(posedge dut.gated_clock) begin
`endif
        if (pd) clock_edges_in_pd = clock_edges_in_pd + 1;
    end

    task automatic check(input string what, input logic expected);
        if (range === expected) begin
            passed = passed + 1;
            $display("  pass %s (range %b at %0.3f ns)", what, range, $realtime);
        end else begin
            failed = failed + 1;
            $display("  FAIL %s (range %b, expected %b, at %0.3f ns)", what, range, expected, $realtime);
        end
    endtask

    task automatic check_true(input string what, input bit condition);
        if (condition) begin
            passed = passed + 1;
            $display("  pass %s", what);
        end else begin
            failed = failed + 1;
            $display("  FAIL %s at %0.3f ns", what, $realtime);
        end
    endtask

    // Wait for a rising clock edge, then an offset
    task automatic after_edge(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    // Wait until an absolute time
    task automatic wait_until(input realtime when);
        if (when < $realtime) $fatal(1, "wait_until %0.3f ns is in the past", when);
        #(when - $realtime);
    endtask

    // Drive one pulse: busy leads and trails hit by a few ns
    task automatic pulse(input real busy_width, input real hit_width);
        fork
            begin
                busy = 1'b1;
                #(busy_width) busy = 1'b0;
            end
            begin
                #1.0 hit = 1'b1;
                #0.1 check("hit sets range at once", 1'b1);
                #(hit_width - 0.1) hit = 1'b0;
            end
        join
    endtask

    // Wait for the clear and check the hold
    task automatic expect_clear(input string what);
        realtime hold;
        fork : watch
            begin
                wait (range === 1'b0);
                disable watch;
            end
            begin
                #(HOLD_MAX + 3 * PERIOD);
                disable watch;
            end
        join
        hold = $realtime - quiet_since;
        check_true($sformatf("%s, hold %0.2f ns in [%0.0f, %0.0f]", what, hold, HOLD_MIN, HOLD_MAX),
                   range === 1'b0 && hold >= HOLD_MIN && hold <= HOLD_MAX + 0.01);
    endtask

    initial begin
        realtime clear_edge;

        $display("ctrl_reset: power-up");
        #5.0 pd = 1'b1;
        #0.1 reset_done = 1'b1;
        check("pd clears range", 1'b0);

        // Try a hit in power-down
        #20.0 busy = 1'b1;
        #1.0 hit = 1'b1;
        #0.1 check("hit ignored in power-down", 1'b0);
        #3.0 hit = 1'b0;
        busy = 1'b0;
        repeat (4) @(posedge clk);
        check_true("gated clock stopped in power-down", clock_edges_in_pd == 0);

        $display("ctrl_reset: release power-down");
        after_edge(7.0);
        pd = 1'b0;
        repeat (12) @(posedge clk);
        check("idle after release", 1'b0);

        $display("ctrl_reset: single pulse");
        after_edge(4.0);
        pulse(20.0, 6.0);
        #(HOLD_MIN - 5.0) check("held before the hold ends", 1'b1);
        expect_clear("clear after one pulse");

        $display("ctrl_reset: short hit during the hold");
        after_edge(3.0);
        pulse(15.0, 4.0);
        #120.0;
        after_edge(6.0);
        hit = 1'b1;
        #2.0 hit = 1'b0;
        #(HOLD_MIN - 2.0) check("hold restarted by short hit", 1'b1);
        expect_clear("clear after restart by hit");

        // Find the planned clear edge of one pulse, then place activity before it
        $display("ctrl_reset: short hit just before the clear edge");
        after_edge(5.0);
        pulse(15.0, 5.0);
        clear_edge = last_edge + 9 * PERIOD;
        wait_until(clear_edge - 1.5);
        hit = 1'b1;
        #1.0 hit = 1'b0;
        #1.0 check("no clear at the planned edge", 1'b1);
        expect_clear("clear after late short hit");

        $display("ctrl_reset: busy of 10 ns between edges, 22 ns before the clear");
        after_edge(5.0);
        pulse(15.0, 5.0);
        clear_edge = last_edge + 9 * PERIOD;
        wait_until(clear_edge - 22.0);
        busy = 1'b1;
        #10.0 busy = 1'b0;
        #13.0 check("no clear after unsampled busy", 1'b1);
        expect_clear("clear after unsampled busy");

        $display("ctrl_reset: busy across the clear edge");
        after_edge(5.0);
        pulse(15.0, 5.0);
        clear_edge = last_edge + 9 * PERIOD;
        wait_until(clear_edge - 0.5);
        busy = 1'b1;
        #1.0 busy = 1'b0;
        #0.5 check("no clear with busy at the edge", 1'b1);
        expect_clear("clear after busy at the edge");

        $display("ctrl_reset: quiet interval starting at a clock edge");
        after_edge(0.0);
        #(PERIOD - 0.01);
        busy = 1'b1;
        #1.0 hit = 1'b1;
        #2.0 hit = 1'b0;
        @(posedge clk);
        #(PERIOD - 0.01) busy = 1'b0;
        expect_clear("clear after release 10 ps before an edge");
        after_edge(0.0);
        busy = 1'b1;
        #1.0 hit = 1'b1;
        #2.0 hit = 1'b0;
        @(posedge clk);
        #0.01 busy = 1'b0;
        expect_clear("clear after release 10 ps after an edge");

        $display("ctrl_reset: late hit");
        after_edge(3.0);
        busy = 1'b1;
        #4.0 late = 1'b1;
        #2.0 hit = 1'b1;
        #0.1 check("late hit refused", 1'b0);
        #3.0 hit = 1'b0;
        #10.0 check("pulse stays in the high range", 1'b0);
        busy = 1'b0;
        late = 1'b0;
        repeat (2) @(posedge clk);
        check("late pulse ends in the high range", 1'b0);
        busy = 1'b1;
        #1.0 hit = 1'b1;
        #0.1 check("hit before late sets range", 1'b1);
        #2.0 late = 1'b1;
        #2.0 hit = 1'b0;
        #5.0 check("late after set keeps range", 1'b1);
        busy = 1'b0;
        late = 1'b0;
        expect_clear("clear after pulse with late");

        $display("ctrl_reset: force");
        after_edge(4.0);
        pulse(15.0, 5.0);
        force_range = 2'b01;
        #0.1 check("force 01 clears at once", 1'b0);
        busy = 1'b1;
        hit = 1'b1;
        #0.1 check("force 01 refuses hit", 1'b0);
        #3.0 hit = 1'b0;
        busy = 1'b0;
        force_range = 2'b10;
        #0.1 check("force 10 sets at once", 1'b1);
        repeat (20) @(posedge clk);
        #1.0 check("force 10 holds over 20 cycles", 1'b1);
        force_range = 2'b11;
        repeat (2) @(posedge clk);
        #1.0 check("force 11 is automatic and clears when quiet", 1'b0);
        busy = 1'b1;
        #1.0 hit = 1'b1;
        #0.1 check("force 11 takes a hit", 1'b1);
        #3.0 hit = 1'b0;
        #10.0 busy = 1'b0;
        expect_clear("clear with force 11");
        force_range = 2'b00;

        $display("ctrl_reset: power-down while set");
        after_edge(4.0);
        pulse(15.0, 5.0);
        #30.0 pd = 1'b1;
        #0.1 check("pd clears at once", 1'b0);
        repeat (10) @(posedge clk);
        check_true("gated clock stopped in power-down", clock_edges_in_pd == 0);
        check("range low in power-down", 1'b0);
        after_edge(12.0);
        pd = 1'b0;
        repeat (3) @(posedge clk);
        busy = 1'b1;
        #1.0 hit = 1'b1;
        #0.1 check("hit works after release", 1'b1);
        #3.0 hit = 1'b0;
        #10.0 busy = 1'b0;
        expect_clear("clear after power-down cycle");

        // Report the counts for the runner
        $display("%0d passed, %0d failed, %0d unknown outputs", passed, failed, unknown_outputs);
        $finish;
    end

endmodule
