// PELAD sequencer reset test
`timescale 1ns/1ps

module pelad_seq_reset_tb;
    localparam realtime PERIOD = 20ns;
    localparam int      WAKE_CYCLES = 2 + 40 + 9;

    logic PD;
    logic CLK = 1'b0;
    logic EN, EN_N, HOLD, HOLD_N, READY;
    logic clock_on = 1'b0;
    logic watching = 1'b0;

    int failures = 0;
    int checks   = 0;

    pelad_seq dut (.PD(PD), .CLK(CLK), .EN(EN), .EN_N(EN_N), .HOLD(HOLD), .HOLD_N(HOLD_N),
                   .READY(READY));

    always #(PERIOD / 2) CLK = clock_on ? ~CLK : 1'b0;

    wire [4:0] outputs = {EN, EN_N, HOLD, HOLD_N, READY};

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // fail on any unknown output
    task automatic check_known(string when);
        checks++;
        if ($isunknown(outputs))
            fail($sformatf("unknown output %s: EN EN_N HOLD HOLD_N READY %b", when, outputs));
    endtask

    always @(outputs) if (watching) check_known("on a change");
    always @(posedge CLK) if (watching) #1ns check_known("after a clock edge");

    // check the outputs in power-down
    task automatic check_off(string when);
        check_known(when);
        checks++;
        if (outputs !== 5'b01010)
            fail($sformatf("outputs not off %s: EN EN_N HOLD HOLD_N READY %b", when, outputs));
    endtask

    initial begin
        // raise PD at time zero with the clock stopped
        // PD steps from X at time zero by a nonblocking assignment, which comes after the
        // flip-flops wait on its edge.
        PD <= 1'b1;
        #1ps;
        watching = 1'b1;
        check_off("1 ps after time zero");
        #200ns check_off("with the clock stopped");
        $display("step: reset from time zero with the clock stopped, %0d failures so far", failures);

        // start the clock with PD still high
        clock_on = 1'b1;
        repeat (5) @(posedge CLK);
        #1ns check_off("with PD high and the clock running");
        $display("step: reset held with the clock running, %0d failures so far", failures);

        // wake and power down again
        @(posedge CLK) #7ns PD = 1'b0;
        repeat (WAKE_CYCLES + 3) @(posedge CLK);
        #1ns check_known("after the wake");
        checks++;
        if (READY !== 1'b1) fail("no READY after the wake");
        #5ns PD = 1'b1;
        #1ns check_off("1 ns after PD rose");
        repeat (3) @(posedge CLK);
        #1ns check_off("after reset with the clock running");

        // stop the clock in power-down
        #2ns clock_on = 1'b0;
        #300ns check_off("after reset with the clock stopped");
        $display("step: known outputs after reset, %0d failures so far", failures);

        $display("SEQ_TB_SUMMARY pelad_seq_reset_tb checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
