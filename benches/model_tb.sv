// Fusra model pulse-train bench

`timescale 1ns / 1ps

module fusra_model_tb;

    real        in;
    real        out;
    logic       range;
    logic       pd;
    logic       clk;
    logic [1:0] force_range;

    real   supply_v;
    real   stop_ns;
    string pulses_path;
    string waves_path;
    int    pulses_file;
    int    waves_file;

    fusra_channel channel (
        .in         (in),
        .out        (out),
        .range      (range),
        .pd         (pd),
        .clk        (clk),
        .force_range(force_range)
    );

    // Read the run's settings
    initial begin
        supply_v = 1.8;
        stop_ns  = 0.0;
        if (!$value$plusargs("pulses=%s", pulses_path)) $fatal(1, "model_tb: no +pulses=FILE");
        if (!$value$plusargs("waves=%s", waves_path)) $fatal(1, "model_tb: no +waves=FILE");
        if (!$value$plusargs("stop_ns=%f", stop_ns) || stop_ns <= 0.0) $fatal(1, "model_tb: no +stop_ns");
        void'($value$plusargs("vdd=%f", supply_v));
    end

    // Hold the channel awake in automatic ranges
    initial begin
        pd          = 1'b0;
        force_range = 2'b00;
    end

    // Clock at 40 MHz, first rising edge at 5.1 ns as in the harness
    initial begin
        clk = 1'b0;
        #5.1;
        forever begin
            clk = 1'b1;
            #12.5;
            clk = 1'b0;
            #12.5;
        end
    end

    // Draw each pulse: 1 ns edges and 10 ns at half height, flat top of Q / 10 ns
    initial begin : draw
        real start_ns;
        real charge_pc;
        real top;
        int  count;

        in = 0.0;
        #0;
        pulses_file = $fopen(pulses_path, "r");
        if (pulses_file == 0) $fatal(1, "model_tb: cannot read %s", pulses_path);
        while ($fscanf(pulses_file, "%f %f\n", start_ns, charge_pc) == 2) begin
            if (start_ns < $realtime) $fatal(1, "model_tb: pulse at %f ns is out of order", start_ns);
            #(start_ns - $realtime);
            top = charge_pc * 1e-12 / 10e-9;
            for (int i = 1; i <= 100; i++) begin
                #0.01 in = top * i / 100.0;
            end
            #9.0;
            for (int i = 99; i >= 0; i--) begin
                #0.01 in = top * i / 100.0;
            end
            count++;
        end
        $fclose(pulses_file);
        $display("model_tb: drew %0d pulses", count);
    end

    // Write out and range every 50 ps, in the layout of wrdata
    initial begin
        #0;
        waves_file = $fopen(waves_path, "w");
        if (waves_file == 0) $fatal(1, "model_tb: cannot write %s", waves_path);
        $fwrite(waves_file, " time v(out) v(range)\n");
        while ($realtime <= stop_ns) begin
            $fwrite(waves_file, " %.7e %.7e %.7e\n", $realtime * 1e-9, out,
                (range === 1'b1) ? supply_v : 0.0);
            #0.05;
        end
        $fclose(waves_file);
        $display("model_tb: wrote %s to %0.1f ns", waves_path, stop_ns);
        $finish;
    end

endmodule
