`timescale 1ns / 1ps

module seq_tb;

    localparam realtime PERIOD = 3.90625ns;
    int SETTLE;
    int wake_cases[6] = '{0, 1, 20, 64, 240, 255};

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       pd = 1'b0;
    logic [7:0] wake_cycles = 8'd128;
    logic       boost, sleep, mute, ready;

    int failures = 0;
    int unknowns = 0;
    bit reset_seen = 1'b0;

    // rising clock edges since the last release, and where each output moved
    int edges = 0;
    int boost_rise, boost_fall, sleep_fall, mute_fall, ready_rise;
    int boost_rises, gated_edges;

    ventap_seq dut (
        .clk(clk),
        .pd(pd),
        .wake_cycles(wake_cycles),
        .boost(boost),
        .sleep(sleep),
        .mute(mute),
        .ready(ready)
    );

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
    always @(negedge sleep) sleep_fall = edges;
    always @(negedge mute) mute_fall = edges;
    always @(posedge ready) ready_rise = edges;
    always @(posedge dut.gated_clk) if (ready) gated_edges++;

    // unknown outputs, sampled every nanosecond once reset has been applied
    initial forever begin
        #1ns;
        if (reset_seen) begin
            if (unknown(boost)) unknowns++;
            if (unknown(sleep)) unknowns++;
            if (unknown(mute)) unknowns++;
            if (unknown(ready)) unknowns++;
            if (mute === 1'b1 && ready === 1'b1) fail("ready while muted");
            if (sleep === 1'b1 && mute === 1'b0) fail("unmuted while the drivers sleep");
        end
    end

    // Icarus 13 gets $isunknown of a concatenation wrong, so use the reduction
    function automatic bit unknown(logic [3:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic void fail(string message);
        failures++;
        $display("seq_tb: FAIL at %0.3f ns: %s (wake_cycles %0d)", $realtime, message, wake_cycles);
    endfunction

    task automatic expect_asleep(string when);
        if (unknown({boost, sleep, mute, ready}))
            fail($sformatf("unknown output %s", when));
        else if (boost !== 1'b0 || sleep !== 1'b1 || mute !== 1'b1 || ready !== 1'b0)
            fail($sformatf("not asleep %s: boost %b sleep %b mute %b ready %b", when, boost, sleep,
                           mute, ready));
    endtask

    task automatic clear_marks();
        edges = 0;
        boost_rise = -1;
        boost_fall = -1;
        sleep_fall = -1;
        mute_fall = -1;
        ready_rise = -1;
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

    // drivers released and boost from edge 3 for wake_cycles clocks, unmute at
    // edge wake_cycles + 5 and ready SETTLE clocks later
    task automatic check_wake(int cycles);
        int unmute = cycles + 5;
        repeat (unmute + SETTLE + 20) @(posedge clk);
        #(PERIOD * 0.1);
        if (cycles == 0) begin
            if (boost_rises != 0) fail("boost rose with wake_cycles of 0");
        end else begin
            if (boost_rises != 1) fail($sformatf("boost rose %0d times", boost_rises));
            if (boost_rise != 3) fail($sformatf("boost rose at edge %0d, not 3", boost_rise));
            if (boost_fall - boost_rise != cycles)
                fail($sformatf("boost lasted %0d clocks", boost_fall - boost_rise));
        end
        if (sleep_fall != 3) fail($sformatf("drivers released at edge %0d, not 3", sleep_fall));
        if (mute_fall != unmute) fail($sformatf("unmute at edge %0d, not %0d", mute_fall, unmute));
        if (ready_rise != unmute + SETTLE)
            fail($sformatf("ready at edge %0d, not %0d", ready_rise, unmute + SETTLE));
        if (boost !== 1'b0 || sleep !== 1'b0 || mute !== 1'b0 || ready !== 1'b1)
            fail($sformatf("not awake: boost %b sleep %b mute %b ready %b", boost, sleep, mute, ready));
        if (gated_edges != 0) fail($sformatf("gated clock ran %0d edges after ready", gated_edges));
    endtask

    initial begin
        SETTLE = dut.SETTLE_CYCLES;

        // reset with the clock stopped
        clock_on = 1'b0;
        #2ns;
        pd = 1'b1;
        #1ps;
        reset_seen = 1'b1;
        expect_asleep("after reset with the clock stopped");
        #20ns;
        clock_on = 1'b1;
        power_down(4);

        // exact unmute clock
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
        repeat (64 + 5 + SETTLE / 2) @(posedge clk);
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
        #200us;
        fail("watchdog");
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
