// ------------------------------------------------------------------------------
// sequencer_tb.sv           self-checking testbench of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  RunEdge   = 10;
    localparam int  ReadyEdge = 22;
    localparam real Period    = 1000.0 / 108.48;
    localparam real Period4   = 1000.0 / 1735.68;
    localparam real PeriodLo  = 4.0 * Period4;
    localparam real Pi        = 3.14159265358979;
    localparam real SourceV   = 0.002;
    localparam real WakeDb    = 1.0;

    // en starts low with no edge, as d_cosim sets it before any process runs
    logic en = 1'b0;
    logic clk;
    logic pwr, hold, run, ready;

    logic clk4 = 1'b0;
    logic clk_seq, if_clk;
    real  zi, zq;

    sequencer dut (.en(en), .clk(clk), .pwr(pwr), .hold(hold), .run(run), .ready(ready));

    strip_model strip (.clk4(clk4), .pwr(pwr), .hold(hold), .run(run),
                       .clk_seq(clk_seq), .if_clk(if_clk), .zi(zi), .zq(zq));

    int failures        = 0;
    int unknown_outputs = 0;
    int cases           = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // The sequencer runs either on the bench clock, whose phase the cases set,
    // or on the model's clk_seq. With slow > 0 every edge of either passes
    // through x for that long, as a bridge with separate thresholds presents a
    // slow analog edge.

    bit   from_strip = 0;
    bit   clock_on   = 0;
    bit   clock4_on  = 0;
    real  slow       = 0.0;
    logic idle       = 1'bz;
    logic bench_clk;
    logic strip_clk  = 1'b0;

    assign clk = from_strip ? strip_clk : bench_clk;

    always begin
        if (!clock_on) begin
            bench_clk = idle;
            @(clock_on or idle);
        end else begin
            if (slow > 0.0) begin
                bench_clk = 1'bx;
                #(slow);
            end
            bench_clk = 1'b1;
            #(Period / 2.0 - slow);
            if (slow > 0.0) begin
                bench_clk = 1'bx;
                #(slow);
            end
            bench_clk = 1'b0;
            #(Period / 2.0 - slow);
        end
    end

    always begin
        if (!clock4_on) begin
            clk4 = 1'b0;
            @(clock4_on);
        end else begin
            #(Period4 / 2.0);
            clk4 = ~clk4;
        end
    end

    always @(clk_seq)
        if (slow > 0.0) begin
            strip_clk = 1'bx;
            strip_clk <= #(slow) clk_seq;
        end else begin
            strip_clk = clk_seq;
        end

    // ------------------------------------------------------------------------
    // Reference count
    // ------------------------------------------------------------------------
    // Gated edges since en last rose: clk reaching a definite 1 while en is
    // high, including the runt edge when en rises while clk is high.

    int  edges       = 0;
    int  clk_edges   = 0;
    int  seq_edges   = 0;
    real last_edge   = 0.0;
    bit  gate_level  = 0;
    bit  gate_next   = 0;
    int  run_at      = -1;
    int  ready_at    = -1;
    int  run_rises   = 0;
    int  ready_rises = 0;

    always @(en or clk) begin
        gate_next = (en === 1'b1) && (clk === 1'b1);
        if (en !== 1'b1) begin
            edges       = 0;
            clk_edges   = 0;
            seq_edges   = 0;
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

    always @(posedge clk_seq)
        if (en === 1'b1 && clk_seq === 1'b1)
            seq_edges++;

    // ------------------------------------------------------------------------
    // Sequence monitors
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
    // Strip monitors
    // ------------------------------------------------------------------------

    bit  checking_strip = 0;
    real last_sample    = 0.0;

    always @(clk_seq or if_clk)
        if (checking && (^{clk_seq, if_clk}) === 1'bx)
            fail($sformatf("unknown strip clock clk_seq=%b if_clk=%b", clk_seq, if_clk));

    task automatic expect_strip_known(input string step);
        if ((^{clk_seq, if_clk}) === 1'bx)
            fail($sformatf("%s: unknown strip clock clk_seq=%b if_clk=%b", step, clk_seq, if_clk));
        if (zi != zi || zq != zq || zi - zi != 0.0 || zq - zq != 0.0)
            fail($sformatf("%s: IF output not a number: zi=%g zq=%g", step, zi, zq));
    endtask

    int strip_edges = 0;

    always @(posedge clk_seq)
        strip_edges++;

    // The strip's clocks may stop and restart for a while after pwr moves, so
    // the if_clk period is judged only 100 ns after that.
    real pwr_moved = 0.0;

    always @(posedge pwr or negedge pwr)
        pwr_moved = $realtime;

    // IF level: z is derotated by the wanted tone, one sample an LO cycle, and
    // averaged over the last IF period (16 samples) and the last four (64).
    real derotated_i[64];
    real derotated_q[64];
    int  samples      = 0;
    real level        = 0.0;
    real level_long   = 0.0;
    bit  watching     = 0;
    int  watched      = 0;
    real level_low    = 0.0;
    real level_high   = 0.0;

    always @(posedge if_clk) begin
        real angle, sum_i, sum_q;
        int  slot;
        #0.001;
        if (checking_strip) begin
            if (zi != zi || zq != zq || zi - zi != 0.0 || zq - zq != 0.0)
                fail($sformatf("IF output not a number: zi=%g zq=%g", zi, zq));
            if (pwr === 1'b1 && last_sample - pwr_moved > 100.0 &&
                ($realtime - last_sample < 0.95 * PeriodLo || $realtime - last_sample > 1.05 * PeriodLo))
                fail($sformatf("if_clk period %0.3f ns, expected one LO cycle", $realtime - last_sample));
        end
        last_sample = $realtime;
        angle = 2.0 * Pi * (samples % 16) / 16.0;
        slot  = samples % 64;
        derotated_i[slot] = zi * $cos(angle) + zq * $sin(angle);
        derotated_q[slot] = zq * $cos(angle) - zi * $sin(angle);
        samples++;
        if (samples >= 64) begin
            sum_i = 0.0;
            sum_q = 0.0;
            for (int k = 0; k < 16; k++) begin
                sum_i += derotated_i[(samples - 1 - k) % 64];
                sum_q += derotated_q[(samples - 1 - k) % 64];
            end
            level = $sqrt(sum_i * sum_i + sum_q * sum_q) / 16.0;
            for (int k = 16; k < 64; k++) begin
                sum_i += derotated_i[(samples - 1 - k) % 64];
                sum_q += derotated_q[(samples - 1 - k) % 64];
            end
            level_long = $sqrt(sum_i * sum_i + sum_q * sum_q) / 64.0;
            if (watching) begin
                watched++;
                if (level < level_low)  level_low  = level;
                if (level > level_high) level_high = level;
            end
        end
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
                clk_at_run = from_strip ? seq_edges : clk_edges;
                @(posedge ready);
            end
            #(Period * (ReadyEdge + 12) + 20.0);
        join_any
        disable fork;
        #0.001;
        if (run_rises != 1 || ready_rises != 1)
            fail($sformatf("%s: run rose %0d and ready %0d times, expected once each",
                           step, run_rises, ready_rises));
        if (clk_run >= 0 && clk_at_run != clk_run)
            fail($sformatf("%s: run after %0d clk rising edges, expected %0d", step, clk_at_run, clk_run));
        if (clk_ready >= 0 && ready_rises == 1 && (from_strip ? seq_edges : clk_edges) != clk_ready)
            fail($sformatf("%s: ready after %0d clk rising edges, expected %0d",
                           step, from_strip ? seq_edges : clk_edges, clk_ready));
        expect_outputs({step, ", ready"}, 4'b1011);
    endtask

    // lowest and highest IF level over the given time from ready
    task automatic watch_level(input real span);
        level_low  = 1e30;
        level_high = 0.0;
        watched    = 0;
        watching   = 1;
        #(span);
        watching   = 0;
    endtask

    real settled       = 0.0;
    real wake_worst_db = 0.0;

    task automatic judge_level(input string step);
        real error_db;
        if (watched < 16) begin
            fail($sformatf("%s: %0d IF samples after ready", step, watched));
            return;
        end
        error_db = 20.0 * $log10(settled / (level_low + 1e-30));
        if (20.0 * $log10(level_high / settled) > error_db)
            error_db = 20.0 * $log10(level_high / settled);
        if (error_db > wake_worst_db)
            wake_worst_db = error_db;
        if (error_db > WakeDb)
            fail($sformatf("%s: IF level %0.2f dB from settled after ready", step, error_db));
    endtask

    // en high at a given delay after a rising clk edge, after a low pulse of a given width
    task automatic pulse_en(input real width, input real phase);
        string step;
        real   rise;
        step = $sformatf("%s pulse %0.3f ns, en rises %0.3f ns after clk",
                         from_strip ? "strip" : "bench", width, phase);
        @(posedge clk);
        rise = 3.0 * Period + phase;
        #(rise - width);
        en = 1'b0;
        #(width);
        raise_en(step);
        finish_wake(step);
        if (from_strip) begin
            watch_level(4.0 * 16.0 * PeriodLo);
            judge_level(step);
        end
    endtask

    real phases[$];
    real widths[$];

    // en low pulses at every width and phase, then slow clock edges with en
    // rising while clk is low, unknown and high
    task automatic sweep_pulses();
        foreach (widths[w])
            foreach (phases[p])
                pulse_en(widths[w], phases[p]);
        foreach (phases[p]) begin
            if (p % 4 != 0) continue;
            slow = 1.0;
            pulse_en(5.0, phases[p]);
            slow = 3.0;
            pulse_en(5.0, phases[p]);
        end
        slow = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Cases on the bench clock
    // ------------------------------------------------------------------------

    initial begin
        // reset with clk floating, then unknown
        #0.001;
        checking = 1;
        expect_outputs("reset, clk floating", 4'b0000);
        expect_strip_known("reset, clk4 stopped");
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
        expect_strip_known("clock stopped");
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
        sweep_pulses();

        // sleep again with the clock floating
        @(posedge clk);
        en = 1'b0;
        clock_on = 0;
        idle = 1'bz;
        #100;
        expect_outputs("sleep, clk floating", 4'b0000);
        expect_strip_known("sleep, clk floating");

        // --------------------------------------------------------------------
        // Cases around the strip model
        // --------------------------------------------------------------------

        // wake from sleep on clk_seq, which stays low until vdds is up
        from_strip = 1;
        clock4_on  = 1;
        #(20 * PeriodLo);
        checking_strip = 1;
        raise_en("strip wake-up");
        finish_wake("strip wake-up", RunEdge, ReadyEdge);
        watch_level(8.0 * 16.0 * PeriodLo);

        // settled level over the last four IF periods, 2 us after en
        #(2000.0 - Period * ReadyEdge - 8.0 * 16.0 * PeriodLo);
        settled = level_long;
        if (!(settled > SourceV)) begin
            fail($sformatf("strip wake-up: settled IF level %g V, below the source tone", settled));
            settled = SourceV;
        end
        judge_level("strip wake-up");

        // sleep with clk4 running, then stopped
        en = 1'b0;
        #500;
        if (clk_seq !== 1'b0) fail("sleep: clk_seq not low 500 ns after en fell");
        strip_edges = 0;
        #100;
        if (strip_edges != 0) fail("sleep: clk_seq still running with en low");
        clock4_on = 0;
        #200;
        expect_outputs("sleep, clk4 stopped", 4'b0000);
        expect_strip_known("sleep, clk4 stopped");

        // wake again and judge the level after ready
        clock4_on = 1;
        #(20 * PeriodLo);
        raise_en("strip second wake-up");
        finish_wake("strip second wake-up", RunEdge, ReadyEdge);
        watch_level(8.0 * 16.0 * PeriodLo);
        judge_level("strip second wake-up");

        // en low pulses at clk_seq phases, then slow clk_seq edges
        sweep_pulses();

        // final sleep
        en = 1'b0;
        #500;
        clock4_on = 0;
        #100;
        expect_outputs("final sleep", 4'b0000);
        expect_strip_known("final sleep");
        if (clk_seq !== 1'b0) fail("final sleep: clk_seq not low");

        $display("cases = %0d", cases);
        $display("wake_error_db = %0.3f", wake_worst_db);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && cases > 0)
            $display("sequencer_tb PASS");
        else
            $display("sequencer_tb FAIL");
        $finish;
    end

    initial begin
        #5ms;
        fail("time-out");
        $display("cases = %0d", cases);
        $display("wake_error_db = %0.3f", wake_worst_db);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sequencer_tb FAIL");
        $finish;
    end

endmodule
