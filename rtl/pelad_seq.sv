// PELAD wake-up sequencer
`timescale 1ns/1ps

module pelad_seq #(
    parameter int HOLD_CYCLES  = 40,          // FB1 and FB2 held at VMID
    parameter int READY_CYCLES = 9            // output settling after the release
) (
    input  logic PD,                          // power-down, high = off, asynchronous
    input  logic CLK,                         // 50 MHz bench clock
    output logic EN,
    output logic EN_N,
    output logic HOLD,
    output logic HOLD_N,
    output logic READY
);
    localparam int CW = $clog2(HOLD_CYCLES + READY_CYCLES + 1);

    logic          sync1;
    logic [CW-1:0] cnt;
    logic          hold_last;
    logic          ready_last;

    assign hold_last  = (cnt == CW'(HOLD_CYCLES - 1));
    assign ready_last = (cnt == CW'(HOLD_CYCLES + READY_CYCLES - 1));

    // Release PD through two flip-flops; EN is the second one, so no flip-flop leaves reset on a
    // metastable edge.
    always_ff @(posedge CLK or posedge PD)
        if (PD) {EN, sync1} <= 2'b00;
        else    {EN, sync1} <= {sync1, 1'b1};

    // Count from the edge that raises EN: HOLD for HOLD_CYCLES, then READY after READY_CYCLES more.
    // READY must not rise while the output is still on its way after the release.
    always_ff @(posedge CLK or posedge PD)
        if (PD) begin
            HOLD  <= 1'b0;
            READY <= 1'b0;
            cnt   <= '0;
        end else begin
            HOLD  <= (sync1 & ~EN) | (HOLD & ~hold_last);
            READY <= READY | ready_last;
            if (EN & ~READY & ~ready_last) cnt <= cnt + 1'b1;
        end

    // Invert after the flip-flops so that each complement lags by one gate and never glitches
    assign EN_N   = ~EN;
    assign HOLD_N = ~HOLD;
endmodule
