`timescale 1ns / 1ps

module ventap_seq #(
    parameter int SETTLE_CYCLES = 24,
    parameter int MIN_WAKE_CYCLES = 64,
    parameter int MAX_WAKE_CYCLES = 128
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [7:0] wake_cycles,
    output logic       boost,
    output logic       sleep,
    output logic       mute,
    output logic       ready
);

    // as wide as the pins whatever the maximum: with a 7-bit count for a
    // maximum of 128 the pd bench found no operating point at ff_hot
    localparam int COUNT_WIDTH = 8;

    logic                   gated_clk;
    logic [1:0]             release_sync;
    logic                   started;
    logic                   muted;
    logic                   settled;
    logic [COUNT_WIDTH-1:0] count;
    logic [7:0]             boost_cycles;
    logic                   synced;
    logic                   awake;
    logic                   consistent;

    // boost length
    always_comb begin
        if (int'(wake_cycles) < MIN_WAKE_CYCLES)      boost_cycles = 8'(MIN_WAKE_CYCLES);
        else if (int'(wake_cycles) > MAX_WAKE_CYCLES) boost_cycles = 8'(MAX_WAKE_CYCLES);
        else                                           boost_cycles = wake_cycles;
    end

    // states on a wake's path
    assign synced = &release_sync;
    assign awake  = started && !boost && !muted && settled && count == '0 && synced;

    // a count that no wake loads in its phase is as inconsistent as a wrong
    // flag, so a flip-flop state from power-up off that path restarts the wake
    always_comb begin
        if (!started)
            consistent = !boost && muted && !settled;
        else if (!synced || settled)
            consistent = awake;
        else if (boost)
            consistent = muted && int'(count) < MAX_WAKE_CYCLES;
        else if (muted)
            consistent = int'(count) < 2;
        else
            consistent = int'(count) < SETTLE_CYCLES;
    end

    // ready rises on the one edge that sets settled, while every other term
    // of awake has been steady for a clock; pd only moves terms toward low
    assign ready = awake;

    // drivers leave power-down on the clock that starts boost, so the
    // bias block holds the kick replica on the line across their release
    assign sleep = !started;

    // held muted while the drivers sleep, also from a power-up state
    assign mute = muted || !started;

    // the clock stops only when awake, and pd restarts it
    ventap_seq_clock_gate clock_gate (
        .clk      (clk),
        .enable   (!awake),
        .gated_clk(gated_clk)
    );

    // release synchronizer
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd)               release_sync <= 2'b00;
        else if (!consistent) release_sync <= 2'b00;
        else                  release_sync <= {release_sync[0], 1'b1};
    end

    // boost for the clamped wake_cycles, two clocks to unmute, then SETTLE_CYCLES to ready
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            started <= 1'b0;
            count   <= '0;
            boost   <= 1'b0;
            muted   <= 1'b1;
            settled <= 1'b0;
        end else if (!consistent) begin
            started <= 1'b0;
            count   <= '0;
            boost   <= 1'b0;
            muted   <= 1'b1;
            settled <= 1'b0;
        end else if (!started) begin
            if (synced) begin
                started <= 1'b1;
                count   <= COUNT_WIDTH'(boost_cycles - 8'd1);
                boost   <= 1'b1;
            end
        end else if (boost) begin
            if (count == '0) begin
                count <= COUNT_WIDTH'(1);
                boost <= 1'b0;
            end else begin
                count <= count - 1'b1;
            end
        end else if (muted) begin
            if (count == '0) begin
                count   <= COUNT_WIDTH'(SETTLE_CYCLES > 0 ? SETTLE_CYCLES - 1 : 0);
                muted   <= 1'b0;
                settled <= SETTLE_CYCLES == 0;
            end else begin
                count <= count - 1'b1;
            end
        end else if (count == '0) begin
            settled <= 1'b1;
        end else begin
            count <= count - 1'b1;
        end
    end

endmodule


module ventap_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(enable)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
