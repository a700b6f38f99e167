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
    // Every low-pass below is 1 / (1 + s tau + s^2 tau2), and every bend and bow is a term of
    // a block's gain in its own signal. The defaults come from the model bench's tt run, listed
    // in the model's documentation.
    real step_ns             = 0.01;
    real input_tau_ns        = 0.940597;
    real input_tau2_ns2      = 1.11724;
    real pre_ohm             = 66.9462;
    real pre_gain            = 1.00632;
    real pre_bend            = 0.0497418;
    real pre_bow             = -0.0367758;
    real pre_tau_ns          = 6.00911;
    real allpass_tau_ns      = 1.48879;
    real section_tau_ns      = 2.80569;
    real section_tau2_ns2    = 2.9354;
    real section_bend [3]    = '{-0.107973, -0.0110046, 0.00990725};
    real section_bow [3]     = '{0.14201, 0.00518314, -0.0179383};
    real gain_high           = 10.0645;
    real high_tau_ns         = 3.53306;
    real high_tau2_ns2       = 2.81283;
    real high_bend           = 0.00341662;
    real high_bow            = -0.00789049;
    real baseline_high_v     = 0.418544;
    real gain_low            = 1.00002;
    real low_tau_ns          = 2.95016;
    real low_tau2_ns2        = 1.52621;
    real low_bend            = 0.00302697;
    real low_bow             = 0.00948053;
    real baseline_low_v      = 0.203688;
    real vbl_v               = 0.20103;
    real sense_ohm           = 220.119;
    real range_threshold_pc  = 10;
    real range_hysteresis_pc = 0.635155;
    real busy_threshold_pc   = 0.2375;
    real busy_hysteresis_pc  = 0.0354909;
    real disc_delay_ns       = 1.7058;
    real window_ns           = 4.23347;
    real wake_us             = 0.33478;

    // The thresholds are charges of the SiPM's 10 ns pulse
    localparam real PULSE_NS = 10.0;

    // Low-pass stages of the signal path
    localparam int INPUT    = 0;
    localparam int PRE      = 1;
    localparam int SECTION  = 2;  // three, one for each all-pass section
    localparam int ALLPASS  = 5;  // three all-pass lags
    localparam int HIGH     = 8;
    localparam int LOW      = 9;
    localparam int STAGES   = 10;

    // Signals a bench may probe
    real  sense;
    real  pre;
    real  dly;
    logic hit;
    logic busy;
    logic late;
    logic awake;

    // Stage coefficients and states, y[n] = (b x[n] + c x[n-1] + d x[n-2] - e y[n-1] - f y[n-2]) / a
    real coefficient_a [STAGES];
    real coefficient_b [STAGES];
    real coefficient_c [STAGES];
    real coefficient_d [STAGES];
    real coefficient_e [STAGES];
    real coefficient_f [STAGES];
    real last_in [STAGES];
    real older_in [STAGES];
    real last_out [STAGES];
    real older_out [STAGES];

    // Signal path
    real current;
    real high_signal;
    real low_signal;

    // Discriminator states
    logic range_decision;
    logic busy_decision;
    logic range_seen;
    real  busy_time_ns;
    real  sleep_time_ns;
    logic started;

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

    // Take one parameter from the command line, and say so
    task automatic take(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) begin
            value = given;
            $display("fusra_channel: took %s = %g", name, value);
        end
    endtask

    // Discretise a low-pass stage with the bilinear transform
    // A stage with tau2 of zero is a single pole, and one with tau of zero passes its input.
    task automatic prepare(input int k, input real tau_ns, input real tau2_ns2);
        real rate;
        rate = 2.0 / step_ns;
        if (tau2_ns2 > 0.0) begin
            coefficient_a[k] = 1.0 + tau_ns * rate + tau2_ns2 * rate * rate;
            coefficient_b[k] = 1.0;
            coefficient_c[k] = 2.0;
            coefficient_d[k] = 1.0;
            coefficient_e[k] = 2.0 - 2.0 * tau2_ns2 * rate * rate;
            coefficient_f[k] = 1.0 - tau_ns * rate + tau2_ns2 * rate * rate;
        end else if (tau_ns > 0.0) begin
            coefficient_a[k] = 1.0 + tau_ns * rate;
            coefficient_b[k] = 1.0;
            coefficient_c[k] = 1.0;
            coefficient_d[k] = 0.0;
            coefficient_e[k] = 1.0 - tau_ns * rate;
            coefficient_f[k] = 0.0;
        end else begin
            coefficient_a[k] = 1.0;
            coefficient_b[k] = 1.0;
            coefficient_c[k] = 0.0;
            coefficient_d[k] = 0.0;
            coefficient_e[k] = 0.0;
            coefficient_f[k] = 0.0;
        end
    endtask

    // Step one low-pass stage
    function automatic real pass(input int k, input real x);
        real y;
        y = (coefficient_b[k] * x + coefficient_c[k] * last_in[k] + coefficient_d[k] * older_in[k]
             - coefficient_e[k] * last_out[k] - coefficient_f[k] * older_out[k]) / coefficient_a[k];
        older_in[k]  = last_in[k];
        last_in[k]   = x;
        older_out[k] = last_out[k];
        last_out[k]  = y;
        return y;
    endfunction

    // Compress a block's linear output y into y (1 + bend y + bow y^2)
    function automatic real compressed(input real linear, input real bend, input real bow);
        return linear * (1.0 + bend * linear + bow * linear * linear);
    endfunction

    // Read the parameters and design the stages
    initial begin
        take("step_ns", step_ns);
        take("input_tau_ns", input_tau_ns);
        take("input_tau2_ns2", input_tau2_ns2);
        take("pre_ohm", pre_ohm);
        take("pre_gain", pre_gain);
        take("pre_bend", pre_bend);
        take("pre_bow", pre_bow);
        take("pre_tau_ns", pre_tau_ns);
        take("allpass_tau_ns", allpass_tau_ns);
        take("section_tau_ns", section_tau_ns);
        take("section_tau2_ns2", section_tau2_ns2);
        for (int i = 0; i < 3; i++) begin
            take($sformatf("section%0d_bend", i + 1), section_bend[i]);
            take($sformatf("section%0d_bow", i + 1), section_bow[i]);
        end
        take("gain_high", gain_high);
        take("high_tau_ns", high_tau_ns);
        take("high_tau2_ns2", high_tau2_ns2);
        take("high_bend", high_bend);
        take("high_bow", high_bow);
        take("baseline_high_v", baseline_high_v);
        take("gain_low", gain_low);
        take("low_tau_ns", low_tau_ns);
        take("low_tau2_ns2", low_tau2_ns2);
        take("low_bend", low_bend);
        take("low_bow", low_bow);
        take("baseline_low_v", baseline_low_v);
        take("vbl_v", vbl_v);
        take("sense_ohm", sense_ohm);
        take("range_threshold_pc", range_threshold_pc);
        take("range_hysteresis_pc", range_hysteresis_pc);
        take("busy_threshold_pc", busy_threshold_pc);
        take("busy_hysteresis_pc", busy_hysteresis_pc);
        take("disc_delay_ns", disc_delay_ns);
        take("window_ns", window_ns);
        take("wake_us", wake_us);

        prepare(INPUT, input_tau_ns, input_tau2_ns2);
        prepare(PRE, pre_tau_ns, 0.0);
        for (int i = 0; i < 3; i++) begin
            prepare(SECTION + i, section_tau_ns, section_tau2_ns2);
            prepare(ALLPASS + i, allpass_tau_ns, 0.0);
        end
        prepare(HIGH, high_tau_ns, high_tau2_ns2);
        prepare(LOW, low_tau_ns, low_tau2_ns2);
    end

    // Start at rest
    initial begin
        for (int k = 0; k < STAGES; k++) begin
            last_in[k]   = 0.0;
            older_in[k]  = 0.0;
            last_out[k]  = 0.0;
            older_out[k] = 0.0;
        end
        current        = 0.0;
        high_signal    = 0.0;
        low_signal     = 0.0;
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
            for (int k = 0; k < STAGES; k++) begin
                last_in[k]   = 0.0;
                older_in[k]  = 0.0;
                last_out[k]  = 0.0;
                older_out[k] = 0.0;
            end
            range_decision = 1'b0;
            busy_decision  = 1'b0;
            current        = 0.0;
            sense          = 0.0;
            pre            = 0.0;
            dly            = 0.0;
            out            = 0.0;
        end else begin
            // Pass the detector's resonance at the input
            current = pass(INPUT, in);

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

            // Shape pre with the buffer's charge gain and pole
            // The gain is a polynomial in the current over 10 mA, the top of the low range.
            stage = current / 10e-3;
            stage = pass(PRE, pre_ohm * current * (pre_gain + pre_bend * stage + pre_bow * stage * stage));
            pre   = vbl_v + stage;

            // Delay through three all-pass sections, each with its own low-pass and compression
            for (int i = 0; i < 3; i++) begin
                stage = pass(SECTION + i, 2.0 * pass(ALLPASS + i, stage) - stage);
                stage = compressed(stage, section_bend[i], section_bow[i]);
            end
            dly = vbl_v + stage;

            // Amplify in both ranges and give the one that the logic holds
            high_signal = compressed(pass(HIGH, gain_high * stage), high_bend, high_bow);
            low_signal  = compressed(pass(LOW, gain_low * stage), low_bend, low_bow);
            out = (range === 1'b1) ? baseline_low_v + low_signal : baseline_high_v + high_signal;
        end

        // Open the hit window with busy
        // late rises window_ns after busy, and the range comparator's own window closes with it.
        if (busy) busy_time_ns = busy_time_ns + step_ns;
        else      busy_time_ns = 0.0;
        late = busy && (busy_time_ns >= window_ns);
        hit  = busy && ((range_seen && !late) || hit);
    end

endmodule
