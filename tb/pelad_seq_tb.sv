// PELAD sequencer testbench
`timescale 1ns/1ps

module pelad_seq_tb;
    localparam realtime PERIOD       = 20ns;      // 50 MHz
    localparam int      SYNC_CYCLES  = 2;
    localparam int      HOLD_CYCLES  = 40;
    localparam int      READY_CYCLES = 9;
    localparam realtime SETTLE       = 160ns;     // HOLD falling to the output within 1 mV
    localparam realtime SKEW         = 1ns;       // outputs follow a clock edge or PD within this
    localparam realtime WATCHDOG     = 100us;

    logic PD;
    logic CLK = 1'b0;
    logic EN, EN_N, HOLD, HOLD_N, READY;
    logic clock_on = 1'b1;

    int failures = 0;
    int checks   = 0;

    pelad_seq dut (.PD(PD), .CLK(CLK), .EN(EN), .EN_N(EN_N), .HOLD(HOLD), .HOLD_N(HOLD_N),
                   .READY(READY));

    // run the clock, held low while stopped
    always #(PERIOD / 2) CLK = clock_on ? ~CLK : 1'b0;

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // stand in for the amplifier
    // The output comes within 1 mV of its final value SETTLE after HOLD falls, if EN stays high
    // and HOLD low. Any move of either starts the wait again.
    realtime quiet_since = 0;
    always @(EN or HOLD) quiet_since = $realtime;

    function automatic bit out_settled();
        return EN === 1'b1 && HOLD === 1'b0 && $realtime - quiet_since >= SETTLE;
    endfunction

    // count rising edges since PD fell
    int edges = 0;
    always @(posedge CLK or posedge PD)
        if (PD) edges = 0;
        else    edges = edges + 1;

    function automatic logic want_en();
        return edges >= SYNC_CYCLES;
    endfunction

    function automatic logic want_hold();
        return edges >= SYNC_CYCLES && edges < SYNC_CYCLES + HOLD_CYCLES;
    endfunction

    function automatic logic want_ready();
        return edges >= SYNC_CYCLES + HOLD_CYCLES + READY_CYCLES;
    endfunction

    // compare every output with the reference
    task automatic check_state(string when);
        checks++;
        if (EN !== want_en())
            fail($sformatf("EN is %b %s, %0d edges after release, expected %b", EN, when, edges, want_en()));
        if (HOLD !== want_hold())
            fail($sformatf("HOLD is %b %s, %0d edges after release, expected %b", HOLD, when, edges, want_hold()));
        if (READY !== want_ready())
            fail($sformatf("READY is %b %s, %0d edges after release, expected %b", READY, when, edges, want_ready()));
        if (EN_N !== ~EN)
            fail($sformatf("EN_N is %b with EN %b %s", EN_N, EN, when));
        if (HOLD_N !== ~HOLD)
            fail($sformatf("HOLD_N is %b with HOLD %b %s", HOLD_N, HOLD, when));
        if (READY === 1'b1 && !out_settled())
            fail($sformatf("READY is high %s while the output is still settling", when));
    endtask

    // check after each clock edge and each PD rise
    realtime last_rise = -1us;
    realtime last_pd   = -1us;
    always @(posedge CLK) begin
        last_rise = $realtime;
        #(SKEW) check_state("after a clock edge");
    end
    always @(negedge CLK) check_state("mid-cycle");
    always @(posedge PD) begin
        last_pd = $realtime;
        #(SKEW) check_state("after PD rose");
    end

    // allow moves only on a clock edge or PD
    always @(EN or EN_N or HOLD or HOLD_N or READY)
        if ($realtime > 0 && $realtime - last_rise > SKEW && $realtime - last_pd > SKEW)
            fail($sformatf("an output moved with no clock edge or PD (EN %b HOLD %b READY %b)", EN, HOLD, READY));

    // allow READY only on a settled output
    always @(posedge READY)
        if (!out_settled()) fail("READY rose while the output was still settling");

    // drive PD an offset after a rising edge, never on one
    task automatic pd_after_edge(logic value, realtime offset);
        @(posedge CLK);
        #(offset);
        PD = value;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge CLK);
    endtask

    // run from a release until READY
    task automatic expect_ready(string after);
        cycles(SYNC_CYCLES + HOLD_CYCLES + READY_CYCLES + 4);
        #(PERIOD / 4);
        checks++;
        if (READY !== 1'b1 || EN !== 1'b1 || HOLD !== 1'b0)
            fail($sformatf("no READY %s (EN %b HOLD %b READY %b)", after, EN, HOLD, READY));
    endtask

    task automatic step(string name);
        $display("step: %s, %0d failures so far", name, failures);
    endtask

    initial begin
        #(WATCHDOG);
        $display("FAIL: the bench was still running after %0t", WATCHDOG);
        $fatal(1);
    end

    initial begin
        // power up with PD high
        // PD steps from X at time zero by a nonblocking assignment, which comes after the
        // flip-flops wait on its edge.
        PD <= 1'b1;
        cycles(3);

        // release mid-cycle
        step("release at mid-cycle");
        pd_after_edge(1'b0, 7ns);
        expect_ready("after the first release");

        // release just before and just after an edge
        step("release 1 ns before an edge");
        pd_after_edge(1'b1, 5ns);
        pd_after_edge(1'b0, PERIOD - 1ns);
        expect_ready("after a release 1 ns before an edge");
        step("release 1 ns after an edge");
        pd_after_edge(1'b1, 5ns);
        pd_after_edge(1'b0, 1ns);
        expect_ready("after a release 1 ns after an edge");

        // pulse PD while READY
        step("PD pulse of 6 ns between edges");
        cycles(5);
        pd_after_edge(1'b1, 4ns);
        #6ns PD = 1'b0;
        expect_ready("after a 6 ns PD pulse");
        step("PD pulse of 14 ns across an edge");
        pd_after_edge(1'b1, PERIOD - 5ns);
        #14ns PD = 1'b0;
        expect_ready("after a 14 ns PD pulse across an edge");
        step("PD pulse of 0.5 ns");
        pd_after_edge(1'b1, 9ns);
        #0.5ns PD = 1'b0;
        expect_ready("after a 0.5 ns PD pulse");

        // raise PD in each phase of the wake
        step("PD in the synchroniser");
        pd_after_edge(1'b1, 3ns);
        pd_after_edge(1'b0, 8ns);
        pd_after_edge(1'b1, 8ns);
        cycles(2);
        pd_after_edge(1'b0, 8ns);
        expect_ready("after PD in the synchroniser");
        step("PD during the hold");
        pd_after_edge(1'b1, 3ns);
        pd_after_edge(1'b0, 8ns);
        cycles(SYNC_CYCLES + HOLD_CYCLES / 2);
        pd_after_edge(1'b1, 12ns);
        cycles(3);
        pd_after_edge(1'b0, 8ns);
        expect_ready("after PD during the hold");
        step("short PD pulse at the last hold cycle");
        cycles(2);
        pd_after_edge(1'b1, 3ns);
        pd_after_edge(1'b0, 8ns);
        cycles(SYNC_CYCLES + HOLD_CYCLES - 2);
        pd_after_edge(1'b1, 12ns);
        #5ns PD = 1'b0;
        expect_ready("after a PD pulse at the end of the hold");
        step("PD between HOLD and READY");
        pd_after_edge(1'b1, 3ns);
        pd_after_edge(1'b0, 8ns);
        cycles(SYNC_CYCLES + HOLD_CYCLES + READY_CYCLES / 2);
        pd_after_edge(1'b1, 6ns);
        cycles(2);
        pd_after_edge(1'b0, 8ns);
        expect_ready("after PD between HOLD and READY");

        // stop the clock while PD is high
        step("clock stopped in READY, then PD");
        cycles(3);
        #3ns clock_on = 1'b0;
        #50ns PD = 1'b1;
        #500ns clock_on = 1'b1;
        cycles(4);
        pd_after_edge(1'b0, 8ns);
        expect_ready("after PD with the clock stopped in READY");
        step("clock stopped in the hold, PD high and released while stopped");
        pd_after_edge(1'b1, 3ns);
        pd_after_edge(1'b0, 8ns);
        cycles(SYNC_CYCLES + 10);
        #3ns clock_on = 1'b0;
        #100ns PD = 1'b1;
        #300ns PD = 1'b0;
        #200ns clock_on = 1'b1;
        expect_ready("after PD and its release with the clock stopped");

        cycles(5);
        $display("SEQ_TB_SUMMARY pelad_seq_tb checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
