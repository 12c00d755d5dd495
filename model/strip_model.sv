// -----------------------------------------------------------------------------
// strip_model.sv           real-number charge model of the receive strip
// -----------------------------------------------------------------------------
// Compile from the project root: the parameter set is included by its path
// from there, which Icarus and Verilator both resolve.

`timescale 1ns / 1fs

module strip_model (
    input  logic clk4,
    input  logic pwr,
    input  logic hold,
    input  logic run,
    output logic clk_seq,
    output logic if_clk,
    output real  zi,
    output real  zq
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

`include "model/strip_typical.svh"

    localparam real PI           = 3.14159265358979;
    localparam real FCLK_HZ      = 1735.68e6;
    localparam real F_LO         = FCLK_HZ / 4.0;
    localparam real F_IF         = F_LO / 16.0;
    localparam real T_QUARTER    = 1.0 / FCLK_HZ;
    localparam int  VDDS_TICKS   = 35;

    // Each parameter can be replaced at run time by a plusarg of its name in
    // lower case, so the bench runs one compiled model at every corner.
    real lnta_gm_wanted, lnta_tilt_wanted, lnta_gm_image, lnta_tilt_image;
    real rf_cap, rf_conductance, mixer_switch_ohm;
    real history1_cap, rotating1_cap, rotation1_switch_ohm, history1_conductance;
    real gm_if_gm, history2_cap, rotating2_cap, rotation2_switch_ohm, history2_conductance;
    real rf_hz, rf_amp;

    initial begin
        lnta_gm_wanted       = LNTA_GM_WANTED;
        lnta_tilt_wanted     = LNTA_TILT_WANTED;
        lnta_gm_image        = LNTA_GM_IMAGE;
        lnta_tilt_image      = LNTA_TILT_IMAGE;
        rf_cap               = RF_CAP;
        rf_conductance       = RF_CONDUCTANCE;
        mixer_switch_ohm     = MIXER_SWITCH_OHM;
        history1_cap         = HISTORY1_CAP;
        rotating1_cap        = ROTATING1_CAP;
        rotation1_switch_ohm = ROTATION1_SWITCH_OHM;
        history1_conductance = HISTORY1_CONDUCTANCE;
        gm_if_gm             = GM_IF_GM;
        history2_cap         = HISTORY2_CAP;
        rotating2_cap        = ROTATING2_CAP;
        rotation2_switch_ohm = ROTATION2_SWITCH_OHM;
        history2_conductance = HISTORY2_CONDUCTANCE;
        rf_hz                = F_LO + F_IF;
        rf_amp               = 2e-3;

        void'($value$plusargs("lnta_gm_wanted=%f", lnta_gm_wanted));
        void'($value$plusargs("lnta_tilt_wanted=%f", lnta_tilt_wanted));
        void'($value$plusargs("lnta_gm_image=%f", lnta_gm_image));
        void'($value$plusargs("lnta_tilt_image=%f", lnta_tilt_image));
        void'($value$plusargs("rf_cap=%f", rf_cap));
        void'($value$plusargs("rf_conductance=%f", rf_conductance));
        void'($value$plusargs("mixer_switch_ohm=%f", mixer_switch_ohm));
        void'($value$plusargs("history1_cap=%f", history1_cap));
        void'($value$plusargs("rotating1_cap=%f", rotating1_cap));
        void'($value$plusargs("rotation1_switch_ohm=%f", rotation1_switch_ohm));
        void'($value$plusargs("history1_conductance=%f", history1_conductance));
        void'($value$plusargs("gm_if_gm=%f", gm_if_gm));
        void'($value$plusargs("history2_cap=%f", history2_cap));
        void'($value$plusargs("rotating2_cap=%f", rotating2_cap));
        void'($value$plusargs("rotation2_switch_ohm=%f", rotation2_switch_ohm));
        void'($value$plusargs("history2_conductance=%f", history2_conductance));
        void'($value$plusargs("rf_hz=%f", rf_hz));
        void'($value$plusargs("rf_amp=%f", rf_amp));
    end

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // Branches are indexed in rotation order: 0 = I+, 1 = Q+, 2 = I-, 3 = Q-.
    // Every rotating capacitor moves from branch b to b + 1 once per LO cycle,
    // and the mixer phases p1 to p4 visit 0, 3, 2, 1, against the rotation.

    real    first[4], second[4], rf_node;
    real    previous[4];
    longint tick;
    int     powered_ticks;
    logic   vdds, running, run_seen;
    int     window_branch;

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    // LNTA transconductance from the open-circuit source, with the RF shaping's
    // tilt around the wanted tone and around the 3fLO + fIF image
    function automatic real lnta_gm(input real frequency);
        if (frequency < 2.0 * F_LO)
            return lnta_gm_wanted * 10.0 ** (lnta_tilt_wanted * (frequency - (F_LO + F_IF)) / 1e6 / 20.0);
        return lnta_gm_image * 10.0 ** (lnta_tilt_image * (frequency - (3.0 * F_LO + F_IF)) / 1e6 / 20.0);
    endfunction

    // charge of the LNTA current over one quarter of the LO cycle
    function automatic real window_charge(input longint n);
        real start, stop;
        start = 2.0 * PI * rf_hz * n * T_QUARTER;
        stop  = 2.0 * PI * rf_hz * (n + 1) * T_QUARTER;
        return lnta_gm(rf_hz) * rf_amp * ($sin(stop) - $sin(start)) / (2.0 * PI * rf_hz);
    endfunction

    // charge sharing of one rotating capacitor arriving from the previous
    // branch, with what its switch leaves unsettled in one LO cycle
    function automatic real shared(input real own, input real arriving, input real history,
                                   input real rotating, input real switch_ohm);
        real settled, residue;
        settled = (history * own + rotating * arriving) / (history + rotating);
        residue = $exp(-(4.0 * T_QUARTER) * (history + rotating) / (switch_ohm * history * rotating));
        return settled + residue * rotating / (history + rotating) * (own - arriving);
    endfunction

    // share of a quarter's charge that the leak leaves, 1 as the leak vanishes
    function automatic real leak_share(input real settle);
        real loss;
        loss = -$ln(settle);
        return loss < 1e-9 ? 1.0 : (1.0 - settle) / loss;
    endfunction

    task automatic rotate();
        for (int b = 0; b < 4; b++)
            previous[b] = first[b];
        for (int b = 0; b < 4; b++)
            first[b] = shared(previous[b], previous[(b + 3) % 4], history1_cap, rotating1_cap, rotation1_switch_ohm);
        for (int b = 0; b < 4; b++)
            previous[b] = second[b];
        for (int b = 0; b < 4; b++)
            second[b] = shared(previous[b], previous[(b + 3) % 4], history2_cap, rotating2_cap, rotation2_switch_ohm);
    endtask

    // -------------------------------------------------------------------------
    // Quarter of the LO cycle
    // -------------------------------------------------------------------------

    task automatic advance_quarter();
        real c1, c2, current, charge, loaded, settle;
        c1 = history1_cap + rotating1_cap;
        c2 = history2_cap + rotating2_cap;
        for (int b = 0; b < 4; b++)
            previous[b] = first[b];

        // mixer window: LNTA current and its output conductance on branch and RF node
        if (running) begin
            loaded = c1 + rf_cap;
            charge = window_charge(tick - 1);
            first[window_branch] = first[window_branch] * $exp(-rf_conductance * T_QUARTER / loaded)
                                   + charge / loaded;
            rf_node = first[window_branch];
        end

        // gm_if input leak on the first filter
        for (int b = 0; b < 4; b++)
            first[b] = first[b] * $exp(-history1_conductance * T_QUARTER / c1);

        // gm_if: inverting transconductance into the second filter, and its output leak
        for (int b = 0; b < 4; b++) begin
            current   = -gm_if_gm * 0.5 * (previous[b] + first[b]);
            settle    = $exp(-history2_conductance * T_QUARTER / c2);
            second[b] = second[b] * settle + current * T_QUARTER / c2 * leak_share(settle);
        end
    endtask

    task automatic quarter_events();
        real c1, share;
        c1 = history1_cap + rotating1_cap;

        // rotation edge at the start of p1
        if (running && tick % 4 == 0)
            rotate();

        // The RF node still holds the branch of the last window and shares it
        // with the branch that the next phase opens.
        if (running) begin
            window_branch = (4 - int'(tick % 4)) % 4;
            share = 1.0 - $exp(-T_QUARTER * (c1 + rf_cap) / (mixer_switch_ohm * c1 * rf_cap));
            first[window_branch] = first[window_branch]
                                   + share * rf_cap / (c1 + rf_cap) * (rf_node - first[window_branch]);
            rf_node = first[window_branch];
        end
    endtask

    task automatic rest();
        for (int b = 0; b < 4; b++) begin
            first[b]  = 0.0;
            second[b] = 0.0;
        end
        rf_node = 0.0;
    endtask

    // -------------------------------------------------------------------------
    // Supply, phases and outputs
    // -------------------------------------------------------------------------

    initial begin
        rest();
        tick          = 0;
        powered_ticks = 0;
        vdds          = 1'b0;
        running       = 1'b0;
        run_seen      = 1'b0;
        window_branch = 0;
        clk_seq       = 1'b0;
        if_clk        = 1'b0;
        zi            = 0.0;
        zq            = 0.0;
    end

    always @(posedge clk4) begin
        if (!pwr) begin
            powered_ticks = 0;
            vdds          = 1'b0;
        end else if (powered_ticks < VDDS_TICKS) begin
            powered_ticks = powered_ticks + 1;
        end else begin
            vdds = 1'b1;
        end

        if (!vdds) begin
            rest();
            tick     = 0;
            running  = 1'b0;
            run_seen = 1'b0;
        end else begin
            tick = tick + 1;
            if (hold)
                rest();
            else
                advance_quarter();

            // run is sampled as r4 starts, and the phases start at the next r1
            if (tick % 16 == 12)
                run_seen = run;
            if (tick % 16 == 0)
                running = run_seen;
            if (!run)
                running = 1'b0;
            if (!hold)
                quarter_events();
        end

        clk_seq = vdds && (tick % 16 >= 8);
        zi      = second[0] - second[2];
        zq      = second[1] - second[3];
    end

    // z is read as p4 starts, three quarters of a cycle after the rotation
    // edge. The sample clock rises half a clk4 period later, so a bench that
    // reads z at its edge never races the update.
    always @(negedge clk4)
        if_clk = vdds && running && (tick % 4 == 3);

endmodule
