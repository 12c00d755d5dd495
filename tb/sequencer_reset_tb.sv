// ------------------------------------------------------------------------------
// sequencer_reset_tb.sv     reset test of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real Period = 1000.0 / 108.48;

    // en starts low with no edge, as d_cosim sets it before any process runs
    logic en  = 1'b0;
    logic clk = 1'bz;
    logic pwr, hold, run, ready;

    sequencer dut (.en(en), .clk(clk), .pwr(pwr), .hold(hold), .run(run), .ready(ready));

    int failures        = 0;
    int unknown_outputs = 0;
    bit checking        = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic expect_low(input string step);
        if ({pwr, hold, run, ready} !== 4'b0000)
            fail($sformatf("%s: pwr hold run ready = %b, expected 0000", step, {pwr, hold, run, ready}));
    endtask

    task automatic toggle(input int count);
        repeat (count) begin
            clk = 1'b1;
            #(Period / 2.0);
            clk = 1'b0;
            #(Period / 2.0);
        end
    endtask

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    // Every change after time 0 is judged, and a level check follows each
    // step, so an output that starts unknown and never moves is caught too.

    always @(pwr or hold or run or ready)
        if (checking && (^{pwr, hold, run, ready}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output pwr=%b hold=%b run=%b ready=%b", pwr, hold, run, ready));
        end

    task automatic expect_known(input string step);
        if ((^{pwr, hold, run, ready}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("%s: unknown output pwr=%b hold=%b run=%b ready=%b",
                           step, pwr, hold, run, ready));
        end
    endtask

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    initial begin
        // reset from time 0, clk floating, unknown, then running
        #0.001;
        checking = 1;
        expect_known("time 0");
        expect_low("time 0");
        #50;
        clk = 1'bx;
        #50;
        expect_known("clk unknown");
        expect_low("clk unknown");
        clk = 1'b0;
        toggle(30);
        expect_known("clk running, en low");
        expect_low("clk running, en low");

        // reset in the middle of a wake-up, before and after run
        for (int cut = 1; cut <= 24; cut++) begin
            en = 1'b1;
            toggle(cut);
            clk = 1'b1;
            #(Period / 4.0);
            en = 1'b0;
            #0.001;
            expect_known($sformatf("en fell after %0d edges", cut));
            expect_low($sformatf("en fell after %0d edges", cut));
            #(Period / 4.0);
            clk = 1'b0;
            #(Period / 2.0);
            toggle(3);
            expect_low($sformatf("%0d edges, then en low", cut));
        end

        // reset with clk unknown and floating
        en = 1'b1;
        toggle(24);
        clk = 1'bx;
        en  = 1'b0;
        #0.001;
        expect_known("en fell with clk unknown");
        expect_low("en fell with clk unknown");
        #20;
        clk = 1'bz;
        #20;
        expect_known("clk floating, en low");
        expect_low("clk floating, en low");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0)
            $display("sequencer_reset_tb PASS");
        else
            $display("sequencer_reset_tb FAIL");
        $finish;
    end

endmodule
