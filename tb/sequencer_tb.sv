// ------------------------------------------------------------------------------
// sequencer_tb.sv           self-checking testbench of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  RunEdge   = 10;
    localparam int  ReadyEdge = 22;
    localparam real Period    = 1000.0 / 108.48;

    // en starts low with no edge, as d_cosim sets it before any process runs
    logic en = 1'b0;
    logic clk;
    logic pwr, hold, run, ready;

    sequencer dut (.en(en), .clk(clk), .pwr(pwr), .hold(hold), .run(run), .ready(ready));

    int failures        = 0;
    int unknown_outputs = 0;
    int cases           = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // With slow > 0 every edge passes through x for that long, as a bridge
    // with separate thresholds presents a slow analog edge.

    bit   clock_on = 0;
    real  slow     = 0.0;
    logic idle     = 1'bz;

    always begin
        if (!clock_on) begin
            clk = idle;
            @(clock_on or idle);
        end else begin
            if (slow > 0.0) begin
                clk = 1'bx;
                #(slow);
            end
            clk = 1'b1;
            #(Period / 2.0 - slow);
            if (slow > 0.0) begin
                clk = 1'bx;
                #(slow);
            end
            clk = 1'b0;
            #(Period / 2.0 - slow);
        end
    end

    // ------------------------------------------------------------------------
    // Reference count
    // ------------------------------------------------------------------------
    // Gated edges since en last rose: clk reaching a definite 1 while en is
    // high, including the runt edge when en rises while clk is high.

    int   edges       = 0;
    int   clk_edges   = 0;
    real  last_edge   = 0.0;
    bit   gate_level  = 0;
    bit   gate_next   = 0;
    int   run_at      = -1;
    int   ready_at    = -1;
    int   run_rises   = 0;
    int   ready_rises = 0;

    always @(en or clk) begin
        gate_next = (en === 1'b1) && (clk === 1'b1);
        if (en !== 1'b1) begin
            edges       = 0;
            clk_edges   = 0;
            run_at      = -1;
            ready_at    = -1;
            run_rises   = 0;
            ready_rises = 0;
        end
        if (gate_next && !gate_level) begin
            edges++;
            last_edge = $realtime;
        end
        gate_level = gate_next;
    end

    always @(posedge clk)
        if (en === 1'b1 && clk === 1'b1)
            clk_edges++;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    bit checking = 0;

    // Icarus 13 returns 1 from $isunknown of any concatenation, so the
    // reduction XOR finds x and z here.
    always @(pwr or hold or run or ready)
        if (checking && (^{pwr, hold, run, ready}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output pwr=%b hold=%b run=%b ready=%b", pwr, hold, run, ready));
        end

    always @(posedge pwr or posedge hold or posedge run or posedge ready)
        if (checking && en !== 1'b1)
            fail("an output rose while en was low");

    always @(posedge run) begin
        run_rises++;
        run_at = edges;
        if (edges != RunEdge)
            fail($sformatf("run rose at gated edge %0d, expected %0d", edges, RunEdge));
        if ($realtime != last_edge)
            fail("run rose away from a gated clock edge");
        #0.001;
        if (hold !== 1'b0)
            fail("hold did not fall with run");
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_at = edges;
        if (edges != ReadyEdge)
            fail($sformatf("ready rose at gated edge %0d, expected %0d", edges, ReadyEdge));
        if ($realtime != last_edge)
            fail("ready rose away from a gated clock edge");
    end

    always @(negedge hold)
        if (checking && en === 1'b1 && run !== 1'b1)
            fail("hold fell without run");

    always @(negedge en) begin
        #0.001;
        if (en === 1'b0) expect_outputs("en low", 4'b0000);
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic expect_outputs(input string step, input logic [3:0] expected);
        if ({pwr, hold, run, ready} !== expected)
            fail($sformatf("%s: pwr hold run ready = %b, expected %b",
                           step, {pwr, hold, run, ready}, expected));
    endtask

    task automatic raise_en(input string step);
        expect_outputs({step, ", before en rises"}, 4'b0000);
        en = 1'b1;
        #0.001;
        expect_outputs({step, ", en high"}, 4'b1100);
    endtask

    // en is high; wait for ready and check both counts of this wake-up
    task automatic finish_wake(input string step, input int clk_run = -1, input int clk_ready = -1);
        int clk_at_run;
        clk_at_run = -1;
        cases++;
        fork
            begin
                @(posedge run);
                clk_at_run = clk_edges;
                @(posedge ready);
            end
            #(Period * (ReadyEdge + 8));
        join_any
        disable fork;
        if (run_rises != 1 || ready_rises != 1)
            fail($sformatf("%s: run rose %0d and ready %0d times, expected once each",
                           step, run_rises, ready_rises));
        if (clk_run >= 0 && clk_at_run != clk_run)
            fail($sformatf("%s: run after %0d clk rising edges, expected %0d", step, clk_at_run, clk_run));
        if (clk_ready >= 0 && ready_rises == 1 && clk_edges != clk_ready)
            fail($sformatf("%s: ready after %0d clk rising edges, expected %0d", step, clk_edges, clk_ready));
        #0.001;
        expect_outputs({step, ", ready"}, 4'b1011);
    endtask

    // en high at a given delay after a rising clk edge, after a low pulse of a given width
    task automatic pulse_en(input real width, input real phase);
        string step;
        real   rise;
        step = $sformatf("pulse %0.3f ns, en rises %0.3f ns after clk", width, phase);
        @(posedge clk);
        rise = 3.0 * Period + phase;
        #(rise - width);
        en = 1'b0;
        #(width);
        raise_en(step);
        finish_wake(step);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        real phases[$];
        real widths[$];

        // reset with clk floating, then unknown
        #0.001;
        checking = 1;
        expect_outputs("reset, clk floating", 4'b0000);
        #50;
        idle = 1'bx;
        #50;
        expect_outputs("reset, clk unknown", 4'b0000);

        // en high with the clock stopped low: nothing counts
        idle = 1'b0;
        #10;
        raise_en("clock stopped");
        #100;
        expect_outputs("clock stopped", 4'b1100);
        if (edges != 0) fail("gated edges counted with the clock stopped");
        en = 1'b0;
        #20;

        // normal wake-up, clk low as en rises
        clock_on = 1;
        @(posedge clk);
        #(Period * 0.75);
        raise_en("normal wake-up");
        finish_wake("normal wake-up", RunEdge, ReadyEdge);

        // stays put after ready
        #(Period * 100);
        expect_outputs("100 cycles after ready", 4'b1011);
        if (ready_at != ReadyEdge || run_at != RunEdge)
            fail("normal wake-up: counts were not recorded");

        // runt edge: en rises while clk is high
        @(posedge clk);
        #(Period * 0.5);
        en = 1'b0;
        @(posedge clk);
        #(Period * 0.25);
        raise_en("en rises with clk high");
        finish_wake("en rises with clk high", RunEdge - 1, ReadyEdge - 1);

        // en low pulses over a whole clock period
        for (int step = 0; step < 16; step++) phases.push_back(Period * step / 16.0);
        phases.push_back(0.001);
        phases.push_back(Period / 2.0 - 0.001);
        phases.push_back(Period / 2.0 + 0.001);
        phases.push_back(Period - 0.001);
        for (int width = 1; width <= 20; width++) widths.push_back(width);
        foreach (widths[w])
            foreach (phases[p])
                pulse_en(widths[w], phases[p]);

        // slow clock edges through x, en rising low, unknown and high
        foreach (phases[p]) begin
            if (p % 4 != 0) continue;
            slow = 1.0;
            pulse_en(5.0, phases[p]);
            slow = 3.0;
            pulse_en(5.0, phases[p]);
        end
        slow = 0.0;

        // sleep again with the clock floating
        @(posedge clk);
        en = 1'b0;
        clock_on = 0;
        idle = 1'bz;
        #100;
        expect_outputs("sleep, clk floating", 4'b0000);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && cases > 0)
            $display("sequencer_tb PASS");
        else
            $display("sequencer_tb FAIL");
        $finish;
    end

    initial begin
        #2ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("sequencer_tb FAIL");
        $finish;
    end

endmodule
