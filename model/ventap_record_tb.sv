`timescale 1ns / 1ps

module ventap_record_tb;

    // A clock of 3.904 ns rather than 3.90625 ns puts period/64 on the 1 ps
    // grid, so that the impulse is sampled exactly on its steps. The figures
    // are per clock and do not depend on it.
    localparam realtime HALF_PERIOD = 1.952ns;
    localparam int STEPS = 64;
    localparam int WAKE_BOUND = 1000;
    localparam int FILL_CLOCKS = 64;
    localparam int IMPULSE_PERIODS = 48;

    logic       clk = 1'b0;
    logic       din = 1'b0;
    logic       pd = 1'b1;
    logic [7:0] wake_cycles = 8'd64;
    real        outp, outn;
    logic       ready;

    string mode;
    string bits_path;
    string out_path;
    int    samples;
    int    bits_file;
    int    out_file;

    ventap_model model (
        .clk        (clk),
        .din        (din),
        .pd         (pd),
        .wake_cycles(wake_cycles),
        .outp       (outp),
        .outn       (outn),
        .ready      (ready)
    );

    initial forever #(HALF_PERIOD) clk = !clk;

    function automatic logic next_bit();
        int character;
        do character = $fgetc(bits_file);
        while (character == 32 || character == 9 || character == 10 || character == 13);
        if (character == "0") return 1'b0;
        if (character == "1") return 1'b1;
        if (character < 0) $fatal(1, "ventap_record_tb: %s ends before %0d bits", bits_path, samples);
        $fatal(1, "ventap_record_tb: %s holds a character other than 0 and 1", bits_path);
        return 1'b0;
    endfunction

    // release from power-down and wait for ready
    task automatic wake_up();
        repeat (4) @(negedge clk);
        pd = 1'b0;
        for (int i = 0; !ready; i++) begin
            if (i == WAKE_BOUND) $fatal(1, "ventap_record_tb: no ready within %0d clocks", WAKE_BOUND);
            @(negedge clk);
        end
    endtask

    // bit j is sampled by the edge after the j-th falling edge, and the
    // average of the clock that it starts is read two falling edges later
    task automatic play_record();
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0) $fatal(1, "ventap_record_tb: cannot open %s", bits_path);
        wake_up();
        for (int m = 0; m < samples + 2; m++) begin
            if (m >= 2) $fdisplay(out_file, "%.17e", model.period_average);
            if (m < samples) din = next_bit();
            @(negedge clk);
        end
        $fclose(bits_file);
    endtask

    // all ones with one 0, sampled between the model's output steps from
    // the edge before the one that samples the 0
    task automatic play_impulse();
        realtime start;
        din = 1'b1;
        wake_up();
        repeat (FILL_CLOCKS) @(negedge clk);
        @(posedge clk);
        start = $realtime;
        for (int i = 0; i < (IMPULSE_PERIODS + 1) * STEPS; i++) begin
            // verilator lint_off ZERODLY
            #(start + (i + 0.5) * 2 * HALF_PERIOD / STEPS - $realtime);
            // verilator lint_on ZERODLY
            if (i == STEPS / 2) din = 1'b0;
            if (i == 3 * STEPS / 2) din = 1'b1;
            $fdisplay(out_file, "%.17e", outp - outn);
        end
    endtask

    // pd, mute, ready and both outputs at every falling edge: power-down,
    // a release, the stream of a 7-bit LFSR, then power-down again
    task automatic play_wake();
        logic [6:0] lfsr = 7'h5a;
        for (int m = 0; m < samples; m++) begin
            if (m == 8) pd = 1'b0;
            if (m == samples - 8) pd = 1'b1;
            lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
            din = lfsr[0];
            @(negedge clk);
            $fdisplay(out_file, "%0d %0d %0d %.17e %.17e", pd, model.mute, ready, outp, outn);
        end
    endtask

    initial begin
        if (!$value$plusargs("ventap_mode=%s", mode)) mode = "record";
        if (!$value$plusargs("ventap_out=%s", out_path))
            $fatal(1, "ventap_record_tb: +ventap_out=FILE is required");
        if (!$value$plusargs("ventap_samples=%d", samples)) samples = 0;
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "ventap_record_tb: cannot write %s", out_path);

        // Icarus cannot case on a string
        if (mode == "record") begin
            if (samples < 1) $fatal(1, "ventap_record_tb: +ventap_samples=N is required");
            if (!$value$plusargs("ventap_bits=%s", bits_path))
                $fatal(1, "ventap_record_tb: +ventap_bits=FILE is required");
            play_record();
        end else if (mode == "impulse") begin
            play_impulse();
        end else if (mode == "wake") begin
            if (samples < 24) $fatal(1, "ventap_record_tb: the wake run needs 24 clocks or more");
            play_wake();
        end else begin
            $fatal(1, "ventap_record_tb: unknown mode %s", mode);
        end

        $fclose(out_file);
        $finish;
    end

endmodule
