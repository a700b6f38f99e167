// Fusra logic bench

`timescale 1ns / 1ps

module logic_bench;

    // Clock and hold
    localparam real PERIOD   = 25.0;
    localparam real HOLD_MIN = 200.0;
    localparam real HOLD_MAX = 225.0;

    // Input pulse
    // A trapezoid with 1 ns edges and 10 ns at half height, so its charge is its top times 10 ns.
    localparam real EDGE        = 1.0;
    localparam real WIDTH       = 10.0;
    localparam real INPUT_STEP  = 0.01;
    localparam integer EDGE_STEPS = 100;

    // Judging
    // Under 8 pC a pulse must stay in the high range and over 12 pC it must take the low range,
    // the specification's switch point at the typical corner (10 pC within 20%). A pulse of 1 pC
    // or more lies well over the busy threshold (about 0.3 pC). The delayed pulse has arrived
    // once dly stays more than 1% of its peak off its baseline for 1 ns, as in the main bench.
    localparam real SWITCH_LOW_PC  = 8.0;
    localparam real SWITCH_HIGH_PC = 12.0;
    localparam real BUSY_SURE_PC   = 1.0;
    localparam real ARRIVAL_BAND   = 0.01;
    localparam real ARRIVAL_HOLD   = 1.0;
    localparam real SAMPLE_STEP    = 0.05;
    localparam real WINDOW         = 150.0;
    localparam real PEAK_SEARCH    = 80.0;
    localparam real PILE_UP_GUARD  = 5.0;
    localparam real NEXT_GUARD     = 4.0;
    localparam real RANGE_SKEW     = 2.0;
    localparam real WAKE_LIMIT     = 5000.0;
    localparam real SETTLE         = 2000.0;

    // Modes of a pulse
    localparam integer AUTOMATIC = 0;
    localparam integer HELD_HIGH = 1;
    localparam integer HELD_LOW  = 2;
    localparam integer POWER_DOWN = 3;

    real        in_current = 0.0;
    real        out;
    wire        range;
    logic       pd = 1'b0;
    logic       clk = 1'b0;
    logic [1:0] force_range = 2'b00;

    fusra_channel dut (
        .in         (in_current),
        .out        (out),
        .range      (range),
        .pd         (pd),
        .clk        (clk),
        .force_range(force_range)
    );

    // Counts
    integer checks = 0;
    integer failed = 0;
    integer outside = 0;
    integer active_pulses = 0;

    // Records
    real    dly_samples[$];
    real    range_times[$];
    logic   range_values[$];
    real    busy_rises[$];
    real    pd_rises[$];
    real    pulse_start[$];
    real    pulse_charge[$];
    integer pulse_mode[$];
    string  pulse_label[$];

    // State of the monitors
    bit      reset_done = 1'b0;
    bit      episode = 1'b0;
    bit      overdue = 1'b0;
    realtime quiet_since = 0.0;
    realtime last_edge = 0.0;
    realtime force_since = 0.0;
    realtime pd_since = 0.0;
    real     least_margin = 1.0e9;

    // Run the 40 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) last_edge = $realtime;

    // Sample dly
    always #(SAMPLE_STEP) dly_samples.push_back(dut.dly);

    // Judge and count one check
    task automatic check(input string name, input bit condition, input string detail);
        checks = checks + 1;
        if (condition) begin
            $display("  pass %s: %s", name, detail);
        end else begin
            failed = failed + 1;
            $display("  FAIL %s: %s", name, detail);
        end
    endtask

    // List a case outside the guarantee
    task automatic list_outside(input string name, input string reason, input string observed);
        outside = outside + 1;
        $display("  outside the guarantee, %s: %s, %s", reason, name, observed);
    endtask

    function automatic bit automatic_mode();
        return force_range == 2'b00 || force_range == 2'b11;
    endfunction

    function automatic bit idle();
        return dut.hit !== 1'b1 && dut.busy !== 1'b1 && pd !== 1'b1;
    endfunction

    function automatic string activity_name();
        if (dut.busy === 1'b1) return ", with busy high";
        if (dut.hit === 1'b1) return ", with hit high";
        return "";
    endfunction

    // Track quiet intervals and busy
    always @(dut.hit or dut.busy or pd) begin
        if (idle()) quiet_since = $realtime;
    end

    always @(posedge dut.busy) busy_rises.push_back($realtime);

    // Record and watch the range
    always @(range) begin
        realtime elapsed;
        range_times.push_back($realtime);
        range_values.push_back(range);

        if (reset_done && range !== 1'b0 && range !== 1'b1)
            check("range_known", 1'b0, $sformatf("range is %b at %0.2f ns", range, $realtime));

        // Forced ranges and power-down
        if (reset_done && pd === 1'b1 && $realtime > pd_since + RANGE_SKEW)
            check("pd_holds_clear", range === 1'b0, $sformatf("range went to %b at %0.2f ns in power-down", range, $realtime));
        if (reset_done && pd === 1'b0 && force_range == 2'b01 && $realtime > force_since + RANGE_SKEW)
            check("force_01_holds_high", range === 1'b0, $sformatf("range went to %b at %0.2f ns under force 01", range, $realtime));
        if (reset_done && pd === 1'b0 && force_range == 2'b10 && $realtime > force_since + RANGE_SKEW)
            check("force_10_holds_low", range === 1'b1, $sformatf("range went to %b at %0.2f ns under force 10", range, $realtime));

        // Judge the re-arm of a range set in automatic mode
        if (range === 1'b1 && automatic_mode() && pd === 1'b0) begin
            episode = 1'b1;
            overdue = 1'b0;
        end else if (range === 1'b0 && episode) begin
            episode = 1'b0;
            if (automatic_mode() && pd === 1'b0) begin
                elapsed = $realtime - quiet_since;
                check("rearm_after_hold",
                      idle() && elapsed >= HOLD_MIN && elapsed <= HOLD_MAX + RANGE_SKEW
                          && $realtime - last_edge <= RANGE_SKEW,
                      $sformatf("range cleared at %0.2f ns, %0.2f ns after the last activity and %0.2f ns after a clock edge%s",
                                $realtime, elapsed, $realtime - last_edge, activity_name()));
            end
        end
    end

    // Flag a range held past the hold
    always @(posedge clk) begin
        #(RANGE_SKEW + 0.5);
        if (episode && !overdue && range === 1'b1 && automatic_mode() && idle()
                && $realtime - quiet_since > HOLD_MAX + RANGE_SKEW) begin
            overdue = 1'b1;
            check("rearm_after_hold", 1'b0,
                  $sformatf("range still low-range at %0.2f ns, %0.2f ns after the last activity",
                            $realtime, $realtime - quiet_since));
        end
    end

    // End a hold episode on force or power-down
    always @(force_range) begin
        force_since = $realtime;
        if (!automatic_mode()) episode = 1'b0;
    end

    always @(posedge pd) begin
        pd_since = $realtime;
        pd_rises.push_back($realtime);
        episode = 1'b0;
    end

    // Wait until an absolute time
    task automatic wait_until(input realtime when);
        if (when < $realtime) $fatal(1, "wait_until %0.3f ns is in the past", when);
        #(when - $realtime);
    endtask

    // Shape one input pulse
    task automatic drive_pulse(input real charge_pc);
        real top;
        top = charge_pc * 1.0e-12 / (WIDTH * 1.0e-9);
        active_pulses = active_pulses + 1;
        repeat (EDGE_STEPS) #(INPUT_STEP) in_current = in_current + top / EDGE_STEPS;
        #(WIDTH - EDGE);
        repeat (EDGE_STEPS) #(INPUT_STEP) in_current = in_current - top / EDGE_STEPS;
        active_pulses = active_pulses - 1;
        if (active_pulses == 0) in_current = 0.0;
    endtask

    // Start a pulse at an absolute time
    task automatic pulse_at(input realtime when, input real charge_pc, input string label);
        integer mode;
        wait_until(when);
        if (pd === 1'b1)                mode = POWER_DOWN;
        else if (force_range == 2'b01)  mode = HELD_HIGH;
        else if (force_range == 2'b10)  mode = HELD_LOW;
        else                            mode = AUTOMATIC;
        pulse_start.push_back($realtime);
        pulse_charge.push_back(charge_pc);
        pulse_mode.push_back(mode);
        pulse_label.push_back(label);
        $display("logic_bench: %0.2f pC at %0.2f ns, %s", charge_pc, $realtime, label);
        // Let the new process take its argument before this frame goes
        // Icarus can hand a returned automatic frame to the next call before a join_none
        // child has read it, which gave a later pulse the charge of an earlier one.
        fork
            drive_pulse(charge_pc);
        join_none
        #0;
    endtask

    // Wait for the channel to wake
    task automatic wake(input string what);
        realtime released;
        released = $realtime;
        fork : watch
            begin
                wait (dut.awake === 1'b1);
                disable watch;
            end
            begin
                #(WAKE_LIMIT);
                disable watch;
            end
        join
        check("channel_wakes", dut.awake === 1'b1,
              $sformatf("%s, awake %0.2f ns after pd fell", what, $realtime - released));
        #(SETTLE);
    endtask

    // Find the clock edge at which a hold ends
    // The range clears at the ninth rising edge after the last activity.
    function automatic realtime planned_clear(input realtime quiet);
        realtime first;
        first = PERIOD / 2 + PERIOD * $floor((quiet - PERIOD / 2) / PERIOD + 1.0);
        return first + 8 * PERIOD;
    endfunction

    // Run a re-arm pair
    // The second pulse starts at an offset from the clock edge at which the first pulse's hold
    // would end.
    task automatic rearm_pair(input realtime when, input real second_pc, input real offset);
        realtime clear;
        pulse_at(when, 20.0, "re-arm pair, first");
        #60.0;
        wait (dut.hit !== 1'b1 && dut.busy !== 1'b1);
        clear = planned_clear(quiet_since);
        pulse_at(clear + offset, second_pc,
                 $sformatf("re-arm pair, second at %0.2f ns from the planned clear at %0.2f ns", offset, clear));
    endtask

    // Set force and check that it takes hold
    task automatic set_force(input logic [1:0] value);
        force_range = value;
        $display("logic_bench: force %b at %0.2f ns", value, $realtime);
        #(RANGE_SKEW);
        if (pd === 1'b1)
            check("pd_holds_clear", range === 1'b0,
                  $sformatf("%s %0.2f ns after force %b in power-down", range_name(range), RANGE_SKEW, value));
        else if (value == 2'b01)
            check("force_01_clears_at_once", range === 1'b0,
                  $sformatf("%s %0.2f ns after force 01", range_name(range), RANGE_SKEW));
        else if (value == 2'b10)
            check("force_10_sets_at_once", range === 1'b1,
                  $sformatf("%s %0.2f ns after force 10", range_name(range), RANGE_SKEW));
    endtask

    // Read the records
    function automatic real dly_at(input real when);
        integer index;
        index = $rtoi(when / SAMPLE_STEP + 0.5) - 1;
        if (index < 0) index = 0;
        if (index >= dly_samples.size()) index = dly_samples.size() - 1;
        return dly_samples[index];
    endfunction

    function automatic logic range_at(input real when);
        logic value;
        value = 1'bx;
        foreach (range_times[k]) begin
            if (range_times[k] > when) break;
            value = range_values[k];
        end
        return value;
    endfunction

    function automatic integer changes_between(input real from, input real to);
        integer count;
        count = 0;
        foreach (range_times[k])
            if (range_times[k] > from && range_times[k] <= to) count = count + 1;
        return count;
    endfunction

    function automatic real last_change_before(input real from, input real to);
        real last;
        last = -1.0;
        foreach (range_times[k])
            if (range_times[k] > from && range_times[k] <= to) last = range_times[k];
        return last;
    endfunction

    function automatic real first_change_after(input real from, input real to);
        foreach (range_times[k])
            if (range_times[k] > from && range_times[k] <= to) return range_times[k];
        return -1.0;
    endfunction

    function automatic bit busy_rose(input real from, input real to);
        foreach (busy_rises[k])
            if (busy_rises[k] >= from && busy_rises[k] <= to) return 1'b1;
        return 1'b0;
    endfunction

    function automatic string range_name(input logic value);
        if (value === 1'b1) return "low range";
        if (value === 1'b0) return "high range";
        return $sformatf("range %b", value);
    endfunction

    function automatic string change_name(input logic value);
        if (value === 1'b1) return "set";
        if (value === 1'b0) return "cleared";
        return $sformatf("went to %b", value);
    endfunction

    // Measure the delayed pulses
    real arrival[$];
    real departure[$];
    real peak_time[$];

    task automatic measure_pulse(input integer i);
        real start, stop, base, peak, band, t, first, last, top_time;
        bit  found;
        start = pulse_start[i];
        // End the window before the next pulse can reach dly or pd can pull it down
        stop = start + WINDOW;
        if (i + 1 < pulse_start.size() && pulse_start[i + 1] + NEXT_GUARD < stop) stop = pulse_start[i + 1] + NEXT_GUARD;
        foreach (pd_rises[k])
            if (pd_rises[k] > start && pd_rises[k] < stop) stop = pd_rises[k];

        // Find the baseline and the peak
        base = dly_at(start - 2.0);
        peak = 0.0;
        top_time = start;
        for (t = start; t <= start + PEAK_SEARCH && t <= stop; t = t + SAMPLE_STEP) begin
            if ($abs(dly_at(t) - base) > $abs(peak)) begin
                peak = dly_at(t) - base;
                top_time = t;
            end
        end
        band = ARRIVAL_BAND * $abs(peak);

        // Find the first sustained departure and the last excursion
        first = -1.0;
        for (t = start; t <= stop && first < 0.0; t = t + SAMPLE_STEP) begin
            found = 1'b1;
            for (real u = t; u <= t + ARRIVAL_HOLD; u = u + SAMPLE_STEP)
                if ($abs(dly_at(u) - base) <= band) found = 1'b0;
            if (found && band > 0.0) first = t;
        end
        last = first;
        if (first >= 0.0)
            for (t = first; t <= stop; t = t + SAMPLE_STEP)
                if ($abs(dly_at(t) - base) > band) last = t;

        arrival.push_back(first);
        departure.push_back(last);
        peak_time.push_back(top_time);
    endtask

    // Judge one pulse
    task automatic judge_pulse(input integer i);
        real    start, charge, first, last, top, set_time, margin;
        integer mode, changes, late_changes;
        logic   at_arrival, at_peak, at_end, at_start;
        bit     pile_up, held, busy, no_busy_rearm;
        string  what;

        start = pulse_start[i];
        charge = pulse_charge[i];
        mode = pulse_mode[i];
        first = arrival[i];
        last = departure[i];
        top = peak_time[i];
        $display("logic_bench: pulse %0d, %0.2f pC at %0.2f ns, %s", i, charge, start, pulse_label[i]);

        // Judge forced ranges and power-down over the whole window
        if (mode != AUTOMATIC) begin
            changes = changes_between(start - 2.0, start + WINDOW);
            at_start = range_at(start - 2.0);
            case (mode)
                HELD_HIGH:  check("force_01_holds_high", changes == 0 && at_start === 1'b0,
                                  $sformatf("%s throughout, %0d range changes", range_name(at_start), changes));
                HELD_LOW:   check("force_10_holds_low", changes == 0 && at_start === 1'b1,
                                  $sformatf("%s throughout, %0d range changes", range_name(at_start), changes));
                POWER_DOWN: check("pd_holds_clear", changes == 0 && at_start === 1'b0,
                                  $sformatf("%s throughout, %0d range changes", range_name(at_start), changes));
            endcase
            return;
        end

        // Find the delayed pulse
        if (first < 0.0) begin
            check("dly_carries_pulse", 1'b0, "dly never left its baseline");
            return;
        end
        $display("  dly carries the pulse from %0.2f ns to %0.2f ns, peak at %0.2f ns", first, last, top);

        // Classify the pulse
        pile_up = (i > 0 && start < departure[i - 1] + PILE_UP_GUARD && pulse_mode[i - 1] == AUTOMATIC)
               || (i + 1 < pulse_start.size() && pulse_start[i + 1] < last + PILE_UP_GUARD
                   && pulse_mode[i + 1] == AUTOMATIC);
        held = range_at(start) === 1'b1;
        busy = busy_rose(start, start + 30.0);
        at_arrival = range_at(first);
        at_peak = range_at(top);
        at_end = range_at(last);
        changes = changes_between(first, last);
        late_changes = changes_between(first, top);
        set_time = last_change_before(start - 2.0, first);
        margin = first - set_time;

        // Check busy
        what = "busy rose";
        if (!busy) what = "busy did not rise";
        if (charge >= BUSY_SURE_PC)
            check("busy_raised", busy, what);
        else
            $display("  %s under %0.1f pC", what, BUSY_SURE_PC);

        // List pile-up
        if (pile_up) begin
            what = $sformatf("%s at arrival, %s at the end, %0d range changes over the pulse",
                             range_name(at_arrival), range_name(at_end), changes);
            list_outside("pulse checks", "closer than the hold, sharing the delay line", what);
            return;
        end

        // Check the three invariants
        no_busy_rearm = held && !busy && changes > 0;
        what = $sformatf("%s at arrival, %s at the peak, %s at the end",
                         range_name(at_arrival), range_name(at_peak), range_name(at_end));
        if (no_busy_rearm)
            list_outside("one_range", "under the busy threshold, meeting a re-arm", what);
        else
            check("one_range", (at_arrival === 1'b0 || at_arrival === 1'b1)
                               && at_arrival === at_peak && at_arrival === at_end, what);

        if (set_time >= 0.0) begin
            what = $sformatf("range %s %0.2f ns before dly arrived, %0d changes between arrival and peak",
                             change_name(range_at(set_time)), margin, late_changes);
            if (range_at(set_time) === 1'b1 && margin < least_margin) least_margin = margin;
        end else begin
            what = $sformatf("no range change before dly arrived, %0d changes between arrival and peak", late_changes);
        end
        if (late_changes > 0)
            what = {what, $sformatf(", the first %0.2f ns after arrival", first_change_after(first, top) - first)};
        if (no_busy_rearm)
            list_outside("settled_first", "under the busy threshold, meeting a re-arm", what);
        else
            check("settled_first", late_changes == 0, what);

        what = $sformatf("%0d range changes while dly carries the pulse", changes);
        if (no_busy_rearm)
            list_outside("no_gain_change", "under the busy threshold, meeting a re-arm", what);
        else
            check("no_gain_change", changes == 0, what);

        // Check the decision
        what = $sformatf("%s for %0.2f pC", range_name(at_peak), charge);
        if (held) what = {what, ", held from the pulse before"};
        if (charge > SWITCH_HIGH_PC)
            check("decision", at_peak === 1'b1, what);
        else if (charge < SWITCH_LOW_PC && held && at_peak === 1'b1)
            list_outside("decision", "closer than the hold, amplified in the held low range", what);
        else if (charge < SWITCH_LOW_PC)
            check("decision", at_peak === 1'b0, what);
        else
            $display("  decision not judged in the switch band: %s", what);
    endtask

    // Charges and offsets of the cases
    real singles[] = '{0.1, 0.2, 0.25, 0.3, 0.35, 0.5, 1.0, 2.0, 5.0, 7.5, 8.5, 9.0, 9.5, 9.75, 10.0,
                       10.1, 10.2, 10.3, 10.4, 10.5, 11.0, 11.5, 12.5, 13.5, 15.0, 20.0, 35.0, 50.0,
                       75.0, 100.0};
    real big_offsets[] = '{-8.0, -5.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0};
    real small_offsets[] = '{-8.0, -4.0, -2.0, -1.0, 0.0, 1.0, 3.0};
    real quiet_offsets[] = '{-28.0, -20.0, -14.0, -8.0};

    // Drive the channel
    initial begin
        realtime cursor;
        integer  k;

        $display("logic_bench: power-up");
        #2.0 pd = 1'b1;
        #0.1 reset_done = 1'b1;
        check("pd_clears_range", range === 1'b0, $sformatf("%s at power-up with pd high", range_name(range)));
        #500.0 pd = 1'b0;
        wake("power-up");

        // Step single pulses across both thresholds and the clock phase
        $display("logic_bench: single pulses");
        cursor = $realtime + 100.0;
        foreach (singles[k]) begin
            pulse_at(cursor + 3.125 * (k % 8), singles[k], "single");
            cursor = cursor + 500.0;
        end

        // Place second pulses around the end of the hold
        $display("logic_bench: re-arm pairs");
        foreach (big_offsets[k]) begin
            rearm_pair(cursor, 20.0, big_offsets[k]);
            cursor = cursor + 700.0;
        end
        foreach (small_offsets[k]) begin
            rearm_pair(cursor, 5.0, small_offsets[k]);
            cursor = cursor + 700.0;
        end
        rearm_pair(cursor, 0.5, -3.0);
        cursor = cursor + 700.0;
        rearm_pair(cursor, 0.5, 0.0);
        cursor = cursor + 700.0;
        foreach (quiet_offsets[k]) begin
            rearm_pair(cursor, 0.2, quiet_offsets[k]);
            cursor = cursor + 700.0;
        end

        // Overlap pulses in the delay line
        $display("logic_bench: pile-up");
        pulse_at(cursor, 2.0, "pile-up, first");
        pulse_at(cursor + 30.0, 20.0, "pile-up, second 30 ns later");
        cursor = cursor + 700.0;
        pulse_at(cursor, 20.0, "pile-up, first");
        pulse_at(cursor + 40.0, 20.0, "pile-up, second 40 ns later");
        cursor = cursor + 700.0;
        pulse_at(cursor, 5.0, "pile-up, first");
        pulse_at(cursor + 20.0, 5.0, "pile-up, second 20 ns later");
        cursor = cursor + 700.0;
        pulse_at(cursor, 2.0, "spaced pair, first");
        pulse_at(cursor + 80.0, 20.0, "spaced pair, second 80 ns later");
        cursor = cursor + 700.0;

        // Hold each range by force
        $display("logic_bench: force");
        pulse_at(cursor, 20.0, "before force 01");
        wait_until(cursor + 180.0);
        set_force(2'b01);
        cursor = cursor + 400.0;
        pulse_at(cursor, 20.0, "force 01");
        pulse_at(cursor + 300.0, 100.0, "force 01");
        pulse_at(cursor + 600.0, 0.5, "force 01");
        wait_until(cursor + 900.0);
        set_force(2'b10);
        cursor = cursor + 1000.0;
        pulse_at(cursor, 0.2, "force 10");
        pulse_at(cursor + 300.0, 5.0, "force 10");
        pulse_at(cursor + 600.0, 20.0, "force 10");
        pulse_at(cursor + 900.0, 100.0, "force 10");
        wait_until(cursor + 2000.0);
        check("force_10_holds_low", range === 1'b1,
              $sformatf("%s after %0.2f ns of force 10", range_name(range), $realtime - force_since));
        set_force(2'b11);
        cursor = cursor + 2500.0;
        pulse_at(cursor, 20.0, "force 11");
        pulse_at(cursor + 500.0, 5.0, "force 11");
        wait_until(cursor + 1000.0);
        set_force(2'b00);
        cursor = $realtime + 100.0;

        // Power down while the low range is held
        $display("logic_bench: power-down");
        pulse_at(cursor, 20.0, "before power-down");
        wait_until(cursor + 180.0);
        pd = 1'b1;
        $display("logic_bench: pd high at %0.2f ns", $realtime);
        #(RANGE_SKEW);
        check("pd_clears_range", range === 1'b0, $sformatf("%s %0.2f ns after pd rose", range_name(range), RANGE_SKEW));
        cursor = cursor + 300.0;
        pulse_at(cursor, 20.0, "power-down");
        pulse_at(cursor + 300.0, 100.0, "power-down");
        wait_until(cursor + 600.0);
        set_force(2'b10);
        #200.0;
        set_force(2'b00);
        wait_until(cursor + 1000.0);
        pd = 1'b0;
        wake("pd released");
        cursor = $realtime + 100.0;
        pulse_at(cursor, 20.0, "after power-down");
        pulse_at(cursor + 500.0, 5.0, "after power-down");
        wait_until(cursor + 1000.0);

        // Judge every pulse
        $display("logic_bench: judging %0d pulses", pulse_start.size());
        for (k = 0; k < pulse_start.size(); k = k + 1) measure_pulse(k);
        for (k = 0; k < pulse_start.size(); k = k + 1) judge_pulse(k);

        if (least_margin < 1.0e9)
            $display("logic_bench: range settled at least %0.2f ns before the delayed pulse", least_margin);
        $display("logic_bench: %0d checks, %0d failed, %0d outside the guarantee", checks, failed, outside);
        $finish;
    end

endmodule
