`timescale 1ns / 1ps

module ventap_seq #(
    parameter int SETTLE_CYCLES = 24
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [7:0] wake_cycles,
    output logic       boost,
    output logic       sleep,
    output logic       mute,
    output logic       ready
);

    logic       gated_clk;
    logic [1:0] release_sync;
    logic       started;
    logic [8:0] remaining;
    logic [7:0] settling;

    // the clock stops once ready, and pd restarts it through the reset of ready
    ventap_seq_clock_gate clock_gate (
        .clk      (clk),
        .enable   (!ready),
        .gated_clk(gated_clk)
    );

    // release synchronizer
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};
    end

    // boost for wake_cycles clocks, two clocks to unmute, then settle_cycles to ready
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            started   <= 1'b0;
            remaining <= '0;
            settling  <= '0;
            boost     <= 1'b0;
            mute      <= 1'b1;
            ready     <= 1'b0;
        end else if (!started) begin
            if (release_sync[1]) begin
                started   <= 1'b1;
                remaining <= {1'b0, wake_cycles} + 9'd1;
                boost     <= wake_cycles != 8'd0;
            end
        end else if (mute) begin
            if (remaining == 9'd0) begin
                mute     <= 1'b0;
                settling <= 8'(SETTLE_CYCLES > 0 ? SETTLE_CYCLES - 1 : 0);
                ready    <= SETTLE_CYCLES == 0;
            end else begin
                remaining <= remaining - 9'd1;
                boost     <= remaining > 9'd2;
            end
        end else if (settling == 8'd0) begin
            ready <= 1'b1;
        end else begin
            settling <= settling - 8'd1;
        end
    end

    // drivers leave power-down on the clock that starts boost, so the
    // bias block holds the kick replica on the line across their release
    assign sleep = !started;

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
