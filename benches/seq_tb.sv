`timescale 1ns / 1ps

module seq_tb;

    localparam realtime PERIOD = 3.90625ns;
    localparam int START_BOUND = 4;
    localparam real BAND = 0.005;
    localparam int PRINTED_FAILURES = 200;
    // the datasheet's timing, not the sequencer's own parameters, so that a
    // slip in those parameters fails here
    localparam int SETTLE = 24;
    localparam int MIN = 64;
    localparam int MAX = 128;
    localparam int READY_BOUND = START_BOUND + MAX + 2 + SETTLE;
    int wake_cases[$];

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       din = 1'b1;
    logic       pd = 1'b0;
    logic [7:0] wake_cycles = 8'd128;
    logic       boost, sleep, mute, ready;
    real        outp, outn;

    int failures = 0;
    int unknowns = 0;
    bit checking = 1'b0;

    // rising clock edges since the last release, and where each output moved
    int edges = 0;
    int boost_rise, boost_fall, sleep_rise, sleep_fall, mute_rise, mute_fall, ready_rise, ready_fall;
    int boost_rises, gated_edges;

    // differential output once a clock from ready on; Icarus 13 crashes on
    // the size of a queue local to an automatic task, so this is a static array
    real after_ready [256];
    int  after_ready_count;

    // power-up cases
    int awake_cases = 0;
    int started_cases = 0;
    int running_cases = 0;
    int latest_start = 0;
    int latest_ready = 0;

    ventap_model model (
        .clk(clk),
        .din(din),
        .pd(pd),
        .wake_cycles(wake_cycles),
        .outp(outp),
        .outn(outn),
        .ready(ready)
    );

    assign boost = model.sequencer.boost;
    assign sleep = model.sequencer.sleep;
    assign mute = model.sequencer.mute;

    // clock on a fixed grid, held low while stopped
    initial forever begin
        #(PERIOD / 2);
        clk = clock_on ? !clk : 1'b0;
    end

    always @(posedge clk) edges++;

    always @(posedge boost) begin
        boost_rise = edges;
        boost_rises++;
    end
    always @(negedge boost) boost_fall = edges;
    always @(posedge sleep) sleep_rise = edges;
    always @(negedge sleep) sleep_fall = edges;
    always @(posedge mute) mute_rise = edges;
    always @(negedge mute) mute_fall = edges;
    always @(posedge ready) ready_rise = edges;
    always @(negedge ready) ready_fall = edges;
    always @(posedge model.sequencer.gated_clk) if (ready) gated_edges++;

    // output currents 10 ps after every change, once the model has followed
    // its controls; a check in the same step as pd or mute would race them
    always @(pd or mute or outp or outn) begin
        #10ps;
        if (checking) check_currents();
    end

    task automatic check_currents();
        if (outp != outp || outn != outn) return;
        if (pd === 1'b1) begin
            if (outp != 0.0 || outn != 0.0)
                fail($sformatf("output in power-down: outp %g A, outn %g A", outp, outn));
        end else if (mute === 1'b1) begin
            if (outp != outn) fail($sformatf("differential output %g A while muted", outp - outn));
        end
    endtask

    // unknown and forbidden outputs, sampled every nanosecond from the first power-up
    initial forever begin
        #1ns;
        if (checking) check_outputs();
    end

    task automatic check_outputs();
        if (unknown(boost)) unknowns++;
        if (unknown(sleep)) unknowns++;
        if (unknown(mute)) unknowns++;
        if (unknown(ready)) unknowns++;
        if (outp != outp) unknowns++;
        if (outn != outn) unknowns++;
        if (mute === 1'b1 && ready === 1'b1) fail("ready while muted");
        if (sleep === 1'b1 && ready === 1'b1) fail("ready while the drivers sleep");
        if (boost === 1'b1 && ready === 1'b1) fail("ready while boosted");
        if (sleep === 1'b1 && mute === 1'b0) fail("unmuted while the drivers sleep");
    endtask

    // Icarus 13 gets $isunknown of a concatenation wrong, so use the reduction
    function automatic bit unknown(logic [3:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic void fail(string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("seq_tb: FAIL at %0.3f ns: %s (wake_cycles %0d)", $realtime, message, wake_cycles);
        if (failures == PRINTED_FAILURES) $display("seq_tb: further failures are counted only");
    endfunction

    task automatic expect_asleep(string when);
        if (unknown({boost, sleep, mute, ready}))
            fail($sformatf("unknown output %s", when));
        else if (boost !== 1'b0 || sleep !== 1'b1 || mute !== 1'b1 || ready !== 1'b0)
            fail($sformatf("not asleep %s: boost %b sleep %b mute %b ready %b", when, boost, sleep,
                           mute, ready));
    endtask

    function automatic int clamped(int cycles);
        return cycles < MIN ? MIN : cycles > MAX ? MAX : cycles;
    endfunction

    task automatic clear_marks();
        edges = 0;
        boost_rise = -1;
        boost_fall = -1;
        sleep_rise = -1;
        sleep_fall = -1;
        mute_rise = -1;
        mute_fall = -1;
        ready_rise = -1;
        ready_fall = -1;
        boost_rises = 0;
        gated_edges = 0;
    endtask

    // release mid-period, so that the first rising edge after it is edge 1
    task automatic release_pd();
        if (clock_on) @(negedge clk);
        else #(PERIOD / 4);
        clear_marks();
        pd = 1'b0;
    endtask

    task automatic power_down(int clocks);
        #(PERIOD * 0.3);
        pd = 1'b1;
        #1ps;
        expect_asleep("right after pd rose");
        repeat (clocks) @(posedge clk);
        #(PERIOD * 0.1);
        expect_asleep("with pd held high");
    endtask

    // drivers released and boost from edge 3 for the clamped wake_cycles, unmute
    // two clocks after boost and ready SETTLE clocks later; from ready on the
    // all-ones output stays within BAND of its last value
    task automatic check_wake(int pins);
        int cycles = clamped(pins);
        int unmute = cycles + 5;
        real last;
        int outside = 0;
        int first_outside = -1;

        after_ready_count = 0;
        repeat (unmute + SETTLE + 20) begin
            @(posedge clk);
            #(PERIOD * 0.1);
            if (ready === 1'b1 && after_ready_count < $size(after_ready)) begin
                after_ready[after_ready_count] = outp - outn;
                after_ready_count++;
            end
        end

        if (after_ready_count > 0) begin
            last = after_ready[after_ready_count - 1];
            if (!(last > 0.0)) fail($sformatf("all-ones output %g A after ready", last));
            else begin
                for (int i = 0; i < after_ready_count; i++)
                    if (!(after_ready[i] >= last * (1.0 - BAND) && after_ready[i] <= last * (1.0 + BAND))) begin
                        outside++;
                        if (first_outside < 0) first_outside = i;
                    end
                if (outside > 0)
                    fail($sformatf("output outside %0.1f%% of %g A on %0d clocks from ready, first %g A",
                                   100.0 * BAND, last, outside, after_ready[first_outside]));
            end
        end
        if (boost_rises != 1) fail($sformatf("boost rose %0d times", boost_rises));
        if (boost_rise != 3) fail($sformatf("boost rose at edge %0d, not 3", boost_rise));
        if (boost_fall - boost_rise != cycles)
            fail($sformatf("boost lasted %0d clocks, not %0d", boost_fall - boost_rise, cycles));
        if (sleep_fall != 3) fail($sformatf("drivers released at edge %0d, not 3", sleep_fall));
        if (mute_fall != unmute) fail($sformatf("unmute at edge %0d, not %0d", mute_fall, unmute));
        if (ready_rise != unmute + SETTLE)
            fail($sformatf("ready at edge %0d, not %0d", ready_rise, unmute + SETTLE));
        if (boost !== 1'b0 || sleep !== 1'b0 || mute !== 1'b0 || ready !== 1'b1)
            fail($sformatf("not awake: boost %b sleep %b mute %b ready %b", boost, sleep, mute, ready));
        if (gated_edges != 0) fail($sformatf("gated clock ran %0d edges after ready", gated_edges));
    endtask

    task automatic stop_clock();
        if (clock_on) @(negedge clk);
        clock_on = 1'b0;
    endtask

    // flip-flop state as if from power-up, set with the clock stopped low and pd low
    task automatic power_up(logic [1:0] sync, logic started, logic boosting, logic muted,
                            logic settled, int count);
        stop_clock();
        pd = 1'b0;
        model.sequencer.release_sync = sync;
        model.sequencer.started = started;
        model.sequencer.boost = boosting;
        model.sequencer.muted = muted;
        model.sequencer.settled = settled;
        model.sequencer.count = count;
        #1ps;
        checking = 1'b1;
        check_outputs();
    endtask

    // from power-up, either the awake state holds still, or the drivers are
    // released by START_BOUND and a whole wake follows, or a wake under way
    // runs to its end; ready comes by READY_BOUND
    task automatic check_power_up(string state);
        int cycles = clamped(wake_cycles);
        bit was_ready = ready;
        bit was_boost = boost;
        bit was_sleep = sleep;
        bit was_mute = mute;
        int failures_before = failures;

        clear_marks();
        clock_on = 1'b1;
        repeat (READY_BOUND + 4) @(posedge clk);
        #(PERIOD * 0.1);

        if (was_ready) begin
            awake_cases++;
            if (boost_rises != 0 || sleep_rise >= 0 || mute_rise >= 0 || ready_fall >= 0)
                fail("outputs moved from the awake state");
        end else if (sleep_fall >= 0) begin
            started_cases++;
            if (sleep_fall > latest_start) latest_start = sleep_fall;
            if (sleep_fall > START_BOUND)
                fail($sformatf("drivers released at edge %0d, after %0d", sleep_fall, START_BOUND));
            if (sleep_rise >= 0 && sleep_fall != sleep_rise + 3)
                fail($sformatf("drivers asleep from edge %0d to %0d, not three clocks", sleep_rise,
                               sleep_fall));
            if (boost_rises != 1 || boost_rise != sleep_fall)
                fail($sformatf("boost rose %0d times, last at edge %0d", boost_rises, boost_rise));
            if (boost_fall - boost_rise != cycles)
                fail($sformatf("boost lasted %0d clocks, not %0d", boost_fall - boost_rise, cycles));
            if (mute_fall != sleep_fall + cycles + 2)
                fail($sformatf("unmute at edge %0d, not %0d", mute_fall, sleep_fall + cycles + 2));
            if (ready_rise != mute_fall + SETTLE)
                fail($sformatf("ready at edge %0d, not %0d", ready_rise, mute_fall + SETTLE));
        end else begin
            running_cases++;
            if (was_sleep || sleep_rise >= 0) fail("drivers never released");
            if (boost_rises != 0) fail("boost rose again in a wake under way");
            if (mute_rise >= 0) fail("muted again in a wake under way");
            if (was_boost) begin
                if (boost_fall < 1 || boost_fall > MAX)
                    fail($sformatf("boost fell at edge %0d", boost_fall));
                if (mute_fall != boost_fall + 2)
                    fail($sformatf("unmute at edge %0d, boost fell at %0d", mute_fall, boost_fall));
            end else if (was_mute) begin
                if (mute_fall < 1 || mute_fall > 2) fail($sformatf("unmute at edge %0d", mute_fall));
            end
            if (was_mute && ready_rise != mute_fall + SETTLE)
                fail($sformatf("ready at edge %0d, unmute at %0d", ready_rise, mute_fall));
            if (!was_mute && (ready_rise < 1 || ready_rise > SETTLE))
                fail($sformatf("ready at edge %0d while unmuted", ready_rise));
        end

        if (!was_ready) begin
            if (ready_rise > latest_ready) latest_ready = ready_rise;
            if (ready_rise < 1 || ready_rise > READY_BOUND)
                fail($sformatf("ready at edge %0d, bound %0d", ready_rise, READY_BOUND));
        end
        if (boost !== 1'b0 || sleep !== 1'b0 || mute !== 1'b0 || ready !== 1'b1)
            fail($sformatf("not awake: boost %b sleep %b mute %b ready %b", boost, sleep, mute, ready));
        if (gated_edges != 0) fail($sformatf("gated clock ran %0d edges after ready", gated_edges));
        if (failures != failures_before) $display("seq_tb: power-up state was %s", state);
    endtask

    initial begin
        logic [5:0] bits;
        int count;
        int counts[4];
        string state;
        int wake_candidates[12];

        wake_candidates = '{0, 1, 20, 64, 240, 255, MIN - 1, MIN, MIN + 1, MAX - 1, MAX, MAX + 1};
        foreach (wake_candidates[i])
            if (wake_candidates[i] >= 0 && wake_candidates[i] <= 255) wake_cases.push_back(wake_candidates[i]);
        counts = '{0, 1, 1 << ($bits(model.sequencer.count) - 1), (1 << $bits(model.sequencer.count)) - 1};

        // every power-up state of the single-bit registers against four
        // counts, the first at time zero, each followed by a pd pulse and a wake
        for (int i = 0; i < 4 * 64; i++) begin
            bits = 6'(i);
            count = counts[i / 64];
            state = $sformatf("sync %b started %b boost %b muted %b settled %b count %0d", bits[5:4],
                              bits[3], bits[2], bits[1], bits[0], count);
            wake_cycles = 8'(wake_cases[i % wake_cases.size()]);
            power_up(bits[5:4], bits[3], bits[2], bits[1], bits[0], count);
            check_power_up(state);
            power_down(2);
            release_pd();
            check_wake(wake_cycles);
        end
        $display("seq_tb: power-up: %0d awake at once, %0d released by edge %0d, %0d ran on, ready by edge %0d",
                 awake_cases, started_cases, latest_start, running_cases, latest_ready);

        // reset with the clock stopped
        stop_clock();
        #2ns;
        pd = 1'b1;
        #1ps;
        expect_asleep("after reset with the clock stopped");
        #20ns;
        clock_on = 1'b1;
        power_down(4);

        // exact clamped edges
        foreach (wake_cases[i]) begin
            wake_cycles = 8'(wake_cases[i]);
            release_pd();
            check_wake(wake_cases[i]);
            power_down(3);
        end

        // pd rising mid-boost, then a clean wake
        wake_cycles = 8'd64;
        release_pd();
        repeat (30) @(posedge clk);
        if (boost !== 1'b1) fail("no boost at edge 30");
        power_down(5);
        if (boost_rises != 1) fail("boost came back while pd was high");
        release_pd();
        check_wake(64);

        // pd rising between unmute and ready
        power_down(3);
        release_pd();
        repeat (clamped(64) + 5 + SETTLE / 2) @(posedge clk);
        if (mute !== 1'b0 || ready !== 1'b0) fail("not settling between unmute and ready");
        power_down(2);
        release_pd();
        check_wake(64);

        // pd rising inside the synchronizer
        power_down(3);
        release_pd();
        @(posedge clk);
        power_down(2);
        release_pd();
        check_wake(64);

        // pd rising with the clock stopped after ready, and a clock that starts late
        wake_cycles = 8'd20;
        clock_on = 1'b0;
        #30ns;
        power_down(0);
        #50ns;
        release_pd();
        #100ns;
        if (edges != 0) fail("clock edges while stopped");
        expect_asleep("before the clock starts");
        clock_on = 1'b1;
        check_wake(20);

        power_down(2);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #2ms;
        fail("watchdog");
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
