// Fusra channel model

`timescale 1ns / 1ps

module fusra_channel (
    input  real        in,           // signal current drawn out of the pin, A
    output real        out,          // output voltage into 2 pF, V
    output logic       range,        // 1 while the pulse is amplified at 0 dB
    input  logic       pd,           // power-down, active high
    input  logic       clk,          // 40 MHz re-arm clock
    input  logic [1:0] force_range   // 00/11 automatic, 01 held high range, 10 held low range
);

    // Parameters, each overridden by a +name=value plusarg at time zero
    // The defaults come from the model bench's tt run, listed in the model's documentation.
    real step_ns             = 0.01;
    real input_tau_ns        = 1.0;
    real pre_ohm             = 53.5;
    real pre_bend            = 0.0;
    real pre_tau_ns          = 3.0;
    real allpass_tau_ns      = 0.9;
    real allpass_pole_ns     = 0.8;
    real gain_high           = 10.0;
    real gain_low            = 1.0;
    real pole_high_ns        = 5.0;
    real pole_low_ns         = 5.0;
    real bend_high           = 0.0;
    real bend_low            = 0.0;
    real full_scale_high_v   = 0.29;
    real full_scale_low_v    = 0.29;
    real vbl_v               = 0.2;
    real baseline_high_v     = 0.38;
    real baseline_low_v      = 0.2;
    real sense_ohm           = 200.0;
    real range_threshold_pc  = 9.5;
    real range_hysteresis_pc = 0.5;
    real busy_threshold_pc   = 0.3;
    real busy_hysteresis_pc  = 0.05;
    real disc_delay_ns       = 1.5;
    real window_ns           = 3.5;
    real wake_us             = 0.3;

    // The thresholds are charges of the SiPM's 10 ns pulse
    localparam real PULSE_NS = 10.0;

    // Signals a bench may probe
    real  sense;
    real  pre;
    real  dly;
    logic hit;
    logic busy;
    logic late;
    logic awake;

    // Filter states
    real current;
    real pre_signal;
    real allpass_lag [3];
    real section [3];
    real output_signal;

    // Discriminator states
    logic range_decision;
    logic busy_decision;
    logic range_seen;
    real  busy_time_ns;
    real  sleep_time_ns;
    logic started;

    // Pole coefficients for one step
    real input_step;
    real pre_step;
    real allpass_step;
    real section_step;
    real high_step;
    real low_step;

    // Range logic, the project's own RTL
    fusra_ctrl ctrl (
        .clk        (clk),
        .pd         (pd),
        .hit        (hit),
        .busy       (busy),
        .late       (late),
        .force_range(force_range),
        .range      (range)
    );

    // Take one parameter from the command line
    task automatic take(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) value = given;
    endtask

    // Give the step coefficient of a first-order pole
    function automatic real pole_step(input real tau_ns);
        return (tau_ns > 0.0) ? 1.0 - $exp(-step_ns / tau_ns) : 1.0;
    endfunction

    // Give the output of a range from its delayed input
    // The bend is the fraction by which the gain has changed at the range's full scale.
    function automatic real bent(input real linear, input real bend, input real full_scale);
        return linear * (1.0 + bend * linear / full_scale);
    endfunction

    // Read the parameters
    initial begin
        take("step_ns", step_ns);
        take("input_tau_ns", input_tau_ns);
        take("pre_ohm", pre_ohm);
        take("pre_bend", pre_bend);
        take("pre_tau_ns", pre_tau_ns);
        take("allpass_tau_ns", allpass_tau_ns);
        take("allpass_pole_ns", allpass_pole_ns);
        take("gain_high", gain_high);
        take("gain_low", gain_low);
        take("pole_high_ns", pole_high_ns);
        take("pole_low_ns", pole_low_ns);
        take("bend_high", bend_high);
        take("bend_low", bend_low);
        take("full_scale_high_v", full_scale_high_v);
        take("full_scale_low_v", full_scale_low_v);
        take("vbl_v", vbl_v);
        take("baseline_high_v", baseline_high_v);
        take("baseline_low_v", baseline_low_v);
        take("sense_ohm", sense_ohm);
        take("range_threshold_pc", range_threshold_pc);
        take("range_hysteresis_pc", range_hysteresis_pc);
        take("busy_threshold_pc", busy_threshold_pc);
        take("busy_hysteresis_pc", busy_hysteresis_pc);
        take("disc_delay_ns", disc_delay_ns);
        take("window_ns", window_ns);
        take("wake_us", wake_us);

        input_step   = pole_step(input_tau_ns);
        pre_step     = pole_step(pre_tau_ns);
        allpass_step = pole_step(allpass_tau_ns);
        section_step = pole_step(allpass_pole_ns);
        high_step    = pole_step(pole_high_ns);
        low_step     = pole_step(pole_low_ns);
    end

    // Start at rest
    initial begin
        current        = 0.0;
        pre_signal     = 0.0;
        output_signal  = 0.0;
        allpass_lag    = '{0.0, 0.0, 0.0};
        section        = '{0.0, 0.0, 0.0};
        sense          = 0.0;
        pre            = 0.0;
        dly            = 0.0;
        out            = 0.0;
        range_decision = 1'b0;
        busy_decision  = 1'b0;
        range_seen     = 1'b0;
        hit            = 1'b0;
        busy           = 1'b0;
        late           = 1'b0;
        busy_time_ns   = 0.0;
        sleep_time_ns  = 0.0;
        started        = 1'b0;
        awake          = 1'b0;
    end

    // Delay the comparator decisions
    always @(range_decision) range_seen <= #(disc_delay_ns) range_decision;
    always @(busy_decision) busy <= #(disc_delay_ns) busy_decision;

    // Step the channel
    always #(step_ns) begin : channel_step
        real threshold;
        real linear;
        real stage;

        // Wake after power-down
        // A channel whose pd is low at its first step has been awake for long.
        if (!started) begin
            started = 1'b1;
            awake   = (pd === 1'b0);
        end
        if (pd !== 1'b0) begin
            awake         = 1'b0;
            sleep_time_ns = 0.0;
        end else if (!awake) begin
            sleep_time_ns = sleep_time_ns + step_ns;
            if (sleep_time_ns >= 1000.0 * wake_us) awake = 1'b1;
        end

        if (!awake) begin
            // Hold everything at rest, out pulled to vss
            current        = 0.0;
            pre_signal     = 0.0;
            output_signal  = 0.0;
            allpass_lag    = '{0.0, 0.0, 0.0};
            section        = '{0.0, 0.0, 0.0};
            range_decision = 1'b0;
            busy_decision  = 1'b0;
            sense          = 0.0;
            pre            = 0.0;
            dly            = 0.0;
            out            = 0.0;
        end else begin
            // Pass the detector pole at the input
            current = current + input_step * (in - current);

            // Sense the undelayed pulse
            sense = sense_ohm * current;

            // Decide the range and busy with hysteresis below each threshold
            threshold = sense_ohm * range_threshold_pc * 1e-12 / (PULSE_NS * 1e-9);
            if (sense > threshold) range_decision = 1'b1;
            else if (sense < threshold * (1.0 - range_hysteresis_pc / range_threshold_pc))
                range_decision = 1'b0;
            threshold = sense_ohm * busy_threshold_pc * 1e-12 / (PULSE_NS * 1e-9);
            if (sense > threshold) busy_decision = 1'b1;
            else if (sense < threshold * (1.0 - busy_hysteresis_pc / busy_threshold_pc))
                busy_decision = 1'b0;

            // Shape pre with the buffer's nonlinearity and pole
            linear     = pre_ohm * current * (1.0 + pre_bend * current / 10e-3);
            pre_signal = pre_signal + pre_step * (linear - pre_signal);
            pre        = vbl_v + pre_signal;

            // Delay through three all-pass sections, each with its own pole
            stage = pre_signal;
            for (int i = 0; i < 3; i++) begin
                allpass_lag[i] = allpass_lag[i] + allpass_step * (stage - allpass_lag[i]);
                section[i]     = section[i] + section_step * (2.0 * allpass_lag[i] - stage - section[i]);
                stage          = section[i];
            end
            dly = vbl_v + stage;

            // Amplify in the range that the logic holds
            if (range) begin
                output_signal = output_signal + low_step * (gain_low * (dly - vbl_v) - output_signal);
                out = baseline_low_v + bent(output_signal, bend_low, full_scale_low_v);
            end else begin
                output_signal = output_signal + high_step * (gain_high * (dly - vbl_v) - output_signal);
                out = baseline_high_v + bent(output_signal, bend_high, full_scale_high_v);
            end
        end

        // Open the hit window with busy
        // late rises window_ns after busy, and the range comparator's own window closes with it.
        if (busy) busy_time_ns = busy_time_ns + step_ns;
        else      busy_time_ns = 0.0;
        late = busy && (busy_time_ns >= window_ns);
        hit  = busy && ((range_seen && !late) || hit);
    end

endmodule
