// pelad_seq: the PELAD wake-up sequencer (the specification, Sequencer; the architecture,
// Modes and the wake sequence).
//
//   PD high  : off. Every flip-flop is reset asynchronously (EN=0, HOLD=0, READY=0); CLK may stop.
//   release  : PD's fall passes through a two-flip-flop reset synchroniser (asserted
//              asynchronously, released on CLK), so no flip-flop leaves reset on a metastable edge.
//   hold     : at the clock edge on which the synchronised release arrives, EN and HOLD rise
//              together; HOLD stays high for HOLD_CYCLES clock cycles, counted by cnt.
//   run      : HOLD falls and READY rises on the same edge, HOLD_CYCLES + 2 cycles after the
//              release (42 cycles, 840 ns at 50 MHz).
//
// EN is the second synchroniser flip-flop itself; EN_N and HOLD_N are plain inverters of the
// flip-flop outputs, so each complement lags its signal by one gate and never glitches.
`timescale 1ns/1ps

module pelad_seq #(
    parameter int HOLD_CYCLES = 40            // FB1/FB2 held at VMID this many CLK cycles
) (
    input  logic PD,                          // power-down, high = off, asynchronous
    input  logic CLK,                         // 50 MHz bench clock
    output logic EN,                          // bias enable
    output logic EN_N,
    output logic HOLD,                        // compensation held at mid-rail
    output logic HOLD_N,
    output logic READY                        // compensation released
);
    localparam int CW = $clog2(HOLD_CYCLES + 1);  // 6 bits count 0 .. HOLD_CYCLES

    logic          sync1;                     // first synchroniser stage
    logic [CW-1:0] cnt;                       // HOLD cycles elapsed minus one
    logic          last;                      // the last cycle of HOLD

    assign last = (cnt == CW'(HOLD_CYCLES - 1));

    // Reset synchroniser: EN is its second stage.
    always_ff @(posedge CLK or posedge PD)
        if (PD) {EN, sync1} <= 2'b00;
        else    {EN, sync1} <= {sync1, 1'b1};

    always_ff @(posedge CLK or posedge PD)
        if (PD) begin
            HOLD  <= 1'b0;
            READY <= 1'b0;
            cnt   <= '0;
        end else begin
            // HOLD rises on the edge that raises EN (sync1 high, EN still low) and falls after
            // HOLD_CYCLES edges; READY rises on that same edge and stays until PD.
            HOLD  <= (sync1 & ~EN) | (HOLD & ~last);
            READY <= READY | (HOLD & last);
            if (HOLD) cnt <= cnt + 1'b1;
        end

    assign EN_N   = ~EN;
    assign HOLD_N = ~HOLD;
endmodule
