// -----------------------------------------------------------------------------
// strip_model_tb.sv        wakes the strip model and records z
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module strip_model_tb;

    localparam real FCLK_HZ = 1735.68e6;

    logic clk4 = 1'b0;
    logic pwr  = 1'b0;
    logic hold = 1'b0;
    logic run  = 1'b0;
    logic clk_seq, if_clk;
    real  zi, zq;

    real    run_ns  = 60.0;
    real    stop_ns = 400.0;
    string  out     = "model.dat";
    bit     every_quarter = 1'b0;
    int     file;
    longint edges   = 0;
    longint clk_seq_edges = 0;

    strip_model dut (.clk4, .pwr, .hold, .run, .clk_seq, .if_clk, .zi, .zq);

    // -------------------------------------------------------------------------
    // Clock and sequence
    // -------------------------------------------------------------------------

    always #(0.5e9 / FCLK_HZ) clk4 = ~clk4;

    always @(posedge clk4)
        edges = edges + 1;

    always @(posedge clk_seq)
        clk_seq_edges = clk_seq_edges + 1;

    initial begin
        void'($value$plusargs("run_ns=%f", run_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("out=%s", out));
        every_quarter = $test$plusargs("every_quarter");
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("strip_model_tb: cannot write %s", out);
            $fatal(1);
        end
        $fdisplay(file, "time zi zq");

        #1.0;
        pwr  = 1'b1;
        hold = 1'b1;
        #(run_ns - 1.0);
        if (clk_seq_edges == 0) begin
            $display("strip_model_tb: clk_seq never rose before run");
            $fatal(1);
        end
        hold = 1'b0;
        run  = 1'b1;
        #(stop_ns - run_ns);
        $fclose(file);
        $display("strip_model_tb: %0d clk_seq edges, done", clk_seq_edges);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------
    // The instant of each sample is counted in clk4 periods, which keeps the
    // DFT on the model's own clock whatever the time step of the simulator.

    task automatic record();
        $fdisplay(file, "%.9e %.9e %.9e", (edges + 0.5) / FCLK_HZ, zi, zq);
    endtask

    // With +every_quarter each read is followed by the three other quarters
    // of its LO cycle, for the spread of the read instant.
    always @(posedge if_clk) begin
        record();
        if (every_quarter)
            repeat (3) begin
                @(negedge clk4);
                record();
            end
    end

endmodule
