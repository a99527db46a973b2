`timescale 1ns / 1ps

module ventap_model (
    input  logic       clk,
    input  logic       din,
    input  logic       pd,
    input  logic [7:0] wake_cycles,
    output real        outp,     // current through the outp load resistor, A
    output real        outn,     // current through the outn load resistor, A
    output logic       ready
);

    localparam int TAPS = 24;
    localparam real NOMINAL_PERIOD_S = 1.0 / 256.0e6;

    // a switch within this of an update counts as reached, so that a delay
    // that falls on the output step grid is not lost to rounding
    localparam real EVENT_TOLERANCE_S = 1e-15;

    // parameters in SI units, by default the design values at tt

    // tap weights in units, as ventap.coefficients.design_weights gives them
    // (the model bench sets them from its static tap currents)
    real weight [TAPS] = '{0, 0, 0, 1, 2, 4, 7, 10, 14, 17, 20, 21,
                           21, 20, 17, 14, 10, 7, 4, 2, 1, 0, 0, 0};

    // clock edge to each tap's output current, s, zero by design (the model
    // bench sets them from its driver and array runs)
    real delay [TAPS] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
                          0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

    // unit current, A (300 uA full scale over 192 units)
    real unit_current_a = 1.5625e-6;

    // charge that each switching unit leaves in outp - outn, C, with q1 and
    // q2 per unit of y. They stay zero until the model bench reads them from
    // its delay-line patterns.
    real q0_c = 0.0;
    real qn_c = 0.0;
    real q1_c = 0.0;
    real q2_c = 0.0;

    // output pole, s: the 1.56 kohm load with 1 pF of next stage and 0.76 pF
    // of array output (array bench at tt, CI run at revision 411d8a8,
    // extracted array). The model bench measures it on the loads with their
    // real capacitance.
    real pole_s = 1.56e3 * 1.76e-12;

    // white noise of outp - outn, A/sqrt(Hz), and relative gain noise of the
    // gate line, 1/sqrt(Hz), zero until the model bench's .noise run sets them
    real noise_a_rthz = 0.0;
    real gain_noise_rthz = 0.0;

    // gain recovery of the gate line after the drivers' release. The wake
    // bench at tt came within 0.5% of final 0.419 us after release (CI run at
    // revision 411d8a8, extracted array), and a full error takes ln(200) =
    // 5.3 time constants to get there, so 79 ns bounds the line's constant.
    // wake_error stays zero until the model bench's small-signal run sets both.
    real line_tau_s = 79e-9;
    real wake_error = 0.0;

    // noise generator seed
    real seed = 1.0;

    // sequencer
    logic boost, sleep, mute;

    ventap_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .wake_cycles(wake_cycles),
        .boost      (boost),
        .sleep      (sleep),
        .mute       (mute),
        .ready      (ready)
    );

    // parameter file

    // Icarus reads the string escape for a carriage return as r
    function automatic bit space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // sign, digits with at most one point, then an optional exponent
    function automatic bit numeral(string text);
        int  i;
        int  digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    // whitespace-separated words of a line, since the two simulators count
    // the fields of $sscanf differently at the end of a line
    task automatic split(input string text, output int words, output string first, output string second);
        int start;
        words = 0;
        start = -1;
        first = "";
        second = "";
        for (int i = 0; i <= text.len(); i++) begin
            if (i < text.len() && !space(text[i])) begin
                if (start < 0) start = i;
            end else if (start >= 0) begin
                if (words == 0) first = text.substr(start, i - 1);
                if (words == 1) second = text.substr(start, i - 1);
                words++;
                start = -1;
            end
        end
    endtask

    function automatic bit set_parameter(string name, real value);
        for (int k = 0; k < TAPS; k++) begin
            if (name == $sformatf("weight_%0d", k)) begin
                weight[k] = value;
                return 1'b1;
            end
            if (name == $sformatf("delay_%0d", k)) begin
                delay[k] = value;
                return 1'b1;
            end
        end
        // Icarus cannot case on a string
        if (name == "unit_current_a")       unit_current_a = value;
        else if (name == "q0_c")            q0_c = value;
        else if (name == "qn_c")            qn_c = value;
        else if (name == "q1_c")            q1_c = value;
        else if (name == "q2_c")            q2_c = value;
        else if (name == "pole_s")          pole_s = value;
        else if (name == "noise_a_rthz")    noise_a_rthz = value;
        else if (name == "gain_noise_rthz") gain_noise_rthz = value;
        else if (name == "line_tau_s")      line_tau_s = value;
        else if (name == "wake_error")      wake_error = value;
        else if (name == "seed")            seed = value;
        else                                return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_parameters(string path);
        int    file;
        int    line_number;
        int    words;
        string line;
        string text;
        string name;
        string number;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ventap_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            text = line;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i > 0) text = line.substr(0, i - 1);
                    else text = "";
                    break;
                end
            split(text, words, name, number);
            if (words != 0) begin
                if (words != 2 || !numeral(number) || $sscanf(number, "%f", value) == 0)
                    $fatal(1, "ventap_model: %s line %0d is not 'name value': %s", path, line_number, line);
                if (!set_parameter(name, value))
                    $fatal(1, "ventap_model: %s line %0d names no parameter: %s", path, line_number, name);
            end
        end
        $fclose(file);
    endtask

    // per-clock noise samples from a splitmix64 generator and Box-Muller
    longint unsigned random_state;

    function automatic real uniform();
        longint unsigned z;
        random_state += 64'h9e3779b97f4a7c15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // model state
    real total_units;
    int  order [TAPS];
    bit   [TAPS-1:0] taps;       // an unknown din shifts in as 0

    real common;                 // pole state of each side's common part, A
    real differential;           // pole state of outp - outn before noise, A
    real level_units;            // sum of w_k (2 b_k - 1) as switched so far
    real wake_gain;
    real last_time;
    real charge;                 // integral of differential since the last edge, C
    real noise_current;          // additive noise held over this clock, A
    real noise_gain;             // gain noise held over this clock
    real edge_time;
    real period;
    real release_time;
    int  edges;
    bit  released;
    bit  down;                   // pd, sleep and mute as the pole last saw them
    bit  asleep;
    bit  muted;
    event edge_done;

    // pending switch of each tap, applied in order of delay
    real pending_time   [TAPS];
    real pending_charge [TAPS];
    bit  pending_bit    [TAPS];
    bit  pending        [TAPS];
    int  next_pending;

    // average of outp - outn over the last whole clock, A, which the record
    // testbench reads between edges
    real period_average;

    // plusargs
    string parameter_path;
    int    steps;

    initial begin
        if ($value$plusargs("ventap_params=%s", parameter_path)) read_parameters(parameter_path);
        if (!$value$plusargs("ventap_steps=%d", steps)) steps = 16;

        total_units = 0.0;
        for (int k = 0; k < TAPS; k++) begin
            if (!(weight[k] >= 0.0)) $fatal(1, "ventap_model: weight_%0d is negative", k);
            if (!(delay[k] >= 0.0)) $fatal(1, "ventap_model: delay_%0d is negative", k);
            total_units += weight[k];
        end
        if (!(total_units > 0.0)) $fatal(1, "ventap_model: the weights sum to zero");
        if (!(pole_s > 0.0)) $fatal(1, "ventap_model: pole_s must be positive");
        if (!(line_tau_s > 0.0)) $fatal(1, "ventap_model: line_tau_s must be positive");
        if (!(unit_current_a > 0.0)) $fatal(1, "ventap_model: unit_current_a must be positive");
        if (!(noise_a_rthz >= 0.0 && gain_noise_rthz >= 0.0))
            $fatal(1, "ventap_model: noise densities must not be negative");
        if (seed < 0.0 || seed != $floor(seed)) $fatal(1, "ventap_model: seed must be a whole number");
        if (steps < 1) $fatal(1, "ventap_model: ventap_steps must be at least 1");

        // taps in order of their delay, for the switches within a clock
        for (int k = 0; k < TAPS; k++) order[k] = k;
        for (int i = 1; i < TAPS; i++)
            for (int j = i; j > 0 && delay[order[j]] < delay[order[j-1]]; j--) begin
                int swap;
                swap = order[j];
                order[j] = order[j-1];
                order[j-1] = swap;
            end

        random_state = longint'(seed);
        taps = '0;
        common = 0.0;
        differential = 0.0;
        level_units = -total_units;
        wake_gain = 1.0 - wake_error;
        last_time = 0.0;
        charge = 0.0;
        noise_current = 0.0;
        noise_gain = 0.0;
        edge_time = 0.0;
        period = NOMINAL_PERIOD_S;
        release_time = 0.0;
        edges = 0;
        released = 1'b0;
        down = 1'b1;
        asleep = 1'b1;
        muted = 1'b1;
        for (int k = 0; k < TAPS; k++) pending[k] = 1'b0;
        next_pending = TAPS;
        period_average = 0.0;
        outp = 0.0;
        outn = 0.0;
    end

    // pole inputs: each side carries half the units while muted, none while
    // the drivers sleep
    function automatic real common_input();
        if (down || asleep) return 0.0;
        return 0.5 * unit_current_a * wake_gain * total_units;
    endfunction

    function automatic real differential_input();
        if (down || asleep || muted) return 0.0;
        return unit_current_a * wake_gain * level_units;
    endfunction

    // $realtime used directly in a product is rounded to the time unit
    // in Verilator 5.046, so it is copied to a real first
    function automatic real time_s();
        real now;
        now = $realtime;
        return now * 1e-9;
    endfunction

    // The pole is integrated exactly from one event to the next (edges, tap
    // switches, output steps), over spans of constant input, so the per-clock
    // averages do not depend on the output step.
    task automatic integrate(real stop);
        real span, decay, common_target, differential_target;
        span = stop - last_time;
        if (span <= 0.0) return;
        decay = $exp(-span / pole_s);
        common_target = common_input();
        differential_target = differential_input();
        charge += differential_target * span + (differential - differential_target) * pole_s * (1.0 - decay);
        common = common_target + (common - common_target) * decay;
        differential = differential_target + (differential - differential_target) * decay;
        last_time = stop;
    endtask

    // integrate up to now, switching the taps whose time has come
    task automatic advance(real now);
        int k;
        while (next_pending < TAPS && pending_time[order[next_pending]] <= now + EVENT_TOLERANCE_S) begin
            k = order[next_pending];
            integrate(pending_time[k]);
            if (pending[k]) begin
                level_units += pending_bit[k] ? 2.0 * weight[k] : -2.0 * weight[k];
                if (!(down || asleep || muted)) differential += pending_charge[k] / pole_s;
                pending[k] = 1'b0;
            end
            next_pending++;
        end
        integrate(now);
        if (down) begin
            common = 0.0;
            differential = 0.0;
        end else if (muted) begin
            differential = 0.0;
        end
    endtask

    task automatic drive_outputs();
        real shown;
        if (down) begin
            outp = 0.0;
            outn = 0.0;
        end else if (muted) begin
            outp = common;
            outn = common;
        end else begin
            shown = (1.0 + noise_gain) * differential + noise_current;
            outp = common + 0.5 * shown;
            outn = common - 0.5 * shown;
        end
    endtask

    // clock edge
    always @(posedge clk) begin : clock_edge
        real now, fs, y, unit_charge;
        bit [TAPS-1:0] next_taps;
        bit [TAPS-1:0] switching;
        int neighbours;

        // a simulator may start with the controls already at their level
        now = time_s();
        follow_controls(now);

        // the clock that just ended
        if (edges > 0) begin
            period = now - edge_time;
            if (down || muted) period_average = 0.0;
            else period_average = (1.0 + noise_gain) * charge / period + noise_current;
        end
        charge = 0.0;
        edge_time = now;
        edges++;

        // gain of the gate line after release, held over the clock
        if (released) wake_gain = 1.0 - wake_error * $exp(-(now - release_time) / line_tau_s);

        // additive noise of density N averaged over a clock of 1/fs has a
        // variance of N^2 fs / 2, since N is one-sided; the gain noise of the
        // gate line is drawn the same way and scales the differential output
        fs = 1.0 / period;
        if (noise_a_rthz > 0.0 || gain_noise_rthz > 0.0) begin
            noise_current = noise_a_rthz * $sqrt(fs / 2.0) * normal();
            noise_gain = gain_noise_rthz * $sqrt(fs / 2.0) * normal();
        end

        // delay line
        next_taps = {taps[TAPS-2:0], din};
        switching = next_taps ^ taps;
        taps = next_taps;

        // normalised level after the edge
        y = 0.0;
        for (int k = 0; k < TAPS; k++) y += taps[k] ? weight[k] : -weight[k];
        y /= total_units;

        // each tap's switch and the charge of its switching units
        for (int k = 0; k < TAPS; k++) begin
            if (delay[k] >= period)
                $fatal(1, "ventap_model: delay_%0d of %g s is not within a clock period", k, delay[k]);
            pending_time[k] = now + delay[k];
            if (switching[k] && weight[k] > 0.0) begin
                neighbours = 0;
                if (k > 0 && switching[k-1] && weight[k-1] > 0.0) neighbours++;
                if (k < TAPS - 1 && switching[k+1] && weight[k+1] > 0.0) neighbours++;
                unit_charge = q0_c + qn_c * neighbours + q1_c * y + q2_c * (y < 0.0 ? -y : y);
                pending_charge[k] = weight[k] * unit_charge;
                pending_bit[k] = taps[k];
                pending[k] = 1'b1;
            end
        end
        next_pending = 0;
        advance(now);
        drive_outputs();
        -> edge_done;
    end

    // output between edges
    always @(edge_done) begin : output_steps
        int edge_number;
        real start, step;
        edge_number = edges;
        start = $realtime;
        step = period * 1e9 / steps;
        for (int i = 1; i < steps; i++) begin
            // verilator lint_off ZERODLY
            #(start + i * step - $realtime);
            // verilator lint_on ZERODLY
            if (edges != edge_number) break;
            advance(time_s());
            drive_outputs();
        end
    end

    // sequencer and power-down, an unknown level counting as asserted
    task automatic follow_controls(real now);
        advance(now);
        down = pd !== 1'b0;
        asleep = sleep !== 1'b0;
        muted = mute !== 1'b0;
        if (!asleep && !down && !released) begin
            released = 1'b1;
            release_time = now;
            wake_gain = 1.0 - wake_error;
        end
        if (asleep || down) released = 1'b0;
        advance(now);
    endtask

    always @(pd or sleep or mute) begin
        follow_controls(time_s());
        drive_outputs();
    end

endmodule
