// ------------------------------------------------------------------------------
// sequencer.sv              wake-up sequencer of the strip
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
    input  logic en,
    input  logic clk,
    output logic pwr,
    output logic hold,
    output logic run,
    output logic ready
);

    // rising edges of the gated clock, counted from en
    localparam int RunEdge   = 10;
    localparam int ReadyEdge = 22;

    logic       clk_high;
    logic       gated;
    logic       reset_n;
    logic [1:0] synchroniser;
    logic       running;
    logic [4:0] count;

    // ------------------------------------------------------------------------
    // Isolation gate
    // ------------------------------------------------------------------------
    // Timing exception: en is asynchronous to clk at pin B, so the clock-gating
    // setup and hold checks that STA infers on this AND do not apply. Keep the
    // cell (dont_touch) and set a false path from en, which also covers the
    // recovery and removal checks of the flops. The synchroniser below retimes
    // the release, and while en is low the cell blocks a floating clk.
    //
    // If en rises while clk is high, the AND passes a runt rising edge at the
    // moment the reset is released. The counts are defined in gated edges, so
    // RTL takes this runt as the first edge. In silicon only the first
    // synchroniser flop has D unlike its reset value at that edge, so it alone
    // can miss the edge or go metastable, and it has a whole clock period to
    // settle. run then comes 9 or 10 clk rising edges after en, and exactly 10
    // when clk is low as en rises. A falling en cuts a high clk short, which
    // the flops ignore.

    // A clk between its thresholds (x, as a bridge shows a slow edge) is taken
    // as low, so a slow edge clocks the flops once. Synthesis reads === as ==,
    // so the gate's A pin is wired to clk.
    assign clk_high = (clk === 1'b1);

    (* keep *)
    sg13g2_and2_1 isolation (.A(clk_high), .B(en), .X(gated));

    // d_cosim sets the inputs before any process waits, so an en held low from
    // time 0 makes no edge. always_comb runs once at time 0, after the flops
    // wait, and asserts the reset there.
    always_comb reset_n = en;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    always_ff @(posedge gated or negedge reset_n)
        if (!reset_n) synchroniser <= 2'b00;
        else          synchroniser <= {synchroniser[0], 1'b1};

    assign running = synchroniser[1];

    // ------------------------------------------------------------------------
    // Wake-up counter
    // ------------------------------------------------------------------------
    // count holds the gated edges after the second synchroniser edge

    always_ff @(posedge gated or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            run   <= 1'b0;
            ready <= 1'b0;
        end else if (running && !ready) begin
            count <= count + 5'd1;
            if (count == 5'(RunEdge - 3))   run   <= 1'b1;
            if (count == 5'(ReadyEdge - 3)) ready <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign pwr  = en;
    assign hold = en & ~run;

endmodule
