// ------------------------------------------------------------------------------
// lna_rnm_sweep.sv  --  input power sweep of the LNA model
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module lna_rnm_sweep;

`include "lna_rnm_params.svh"

    // --------------------------------------------------------------------------
    // settings
    // --------------------------------------------------------------------------
    localparam real    FC_HZ       = 5.825e9;
    localparam real    STEP_PS     = 10.0;
    localparam real    PIN_START   = -40.0;
    localparam real    PIN_STOP    = 0.0;
    localparam real    PIN_STEP    = 1.0;
    localparam real    SPACING_HZ  = 50.0e6;
    localparam real    WINDOW_NS   = 20.0;

    localparam real    PI          = 3.14159265358979323846;
    localparam real    Z0          = 50.0;

    // --------------------------------------------------------------------------
    // model
    // --------------------------------------------------------------------------
    // Noise is off, so that the IM3 products stay clean down to -40 dBm.
    real  rfin_i = 0.0, rfin_q = 0.0;
    real  rfout_i, rfout_q;
    logic en = 1'b0;

    lna_rnm #(
        .FC_HZ(FC_HZ), .STEP_PS(STEP_PS), .GAIN_DB(GAIN_DB),
        .F_IN_HZ(F_IN_HZ), .Q_IN(Q_IN), .F_TANK_HZ(F_TANK_HZ), .Q_TANK(Q_TANK),
        .IIP3_DBM(IIP3_DBM), .NF_DB(0.0), .DELAY_NS(DELAY_NS), .TAU_NS(TAU_NS)
    ) dut (
        .rfin_i(rfin_i), .rfin_q(rfin_q), .en(en), .rfout_i(rfout_i), .rfout_q(rfout_q)
    );

    // --------------------------------------------------------------------------
    // helpers
    // --------------------------------------------------------------------------
    `include "lna_rnm_stimulus.svh"

    function automatic real probe_dbm(input integer k);
        return power_dbm(probe_amp(k));
    endfunction

    // --------------------------------------------------------------------------
    // sweep
    // --------------------------------------------------------------------------
    initial begin : sweep
        string  run, compression_path, two_tone_path;
        integer compression_file, two_tone_file, n, k;
        real    pin, pout, p1, p3;

        if (!$value$plusargs("run=%s", run))
            $fatal(1, "lna_rnm_sweep: no run folder, give +run=DIR");
        compression_path = {run, "/model_compression.dat"};
        two_tone_path    = {run, "/model_two_tone.dat"};
        compression_file = $fopen(compression_path, "w");
        two_tone_file    = $fopen(two_tone_path, "w");
        if (compression_file == 0 || two_tone_file == 0)
            $fatal(1, "lna_rnm_sweep: cannot write to %0s", run);
        $fdisplay(compression_file, "%-10s %-10s %-10s", "pin_dbm", "pout_dbm", "gain_db");
        $fdisplay(two_tone_file, "%-10s %-10s %-10s", "pin_dbm", "p1_dbm", "p3_dbm");

        set_tones(0.0, 0.0, 0.0, 0.0);
        set_probes(0.0, 0.0, 0.0, 0.0);
        #(STEP_PS / 2.0);
        en = 1'b1;
        repeat (steps(DELAY_NS + 20.0 * TAU_NS + settle_ns(), STEP_PS)) advance(0);

        // one tone at the carrier
        n = $rtoi((PIN_STOP - PIN_START) / PIN_STEP + 0.5);
        for (k = 0; k <= n; k = k + 1) begin
            pin = PIN_START + k * PIN_STEP;
            set_tones(0.0, amplitude(pin), 0.0, 0.0);
            set_probes(0.0, 0.0, 0.0, 0.0);
            measure(1.0);
            pout = probe_dbm(0);
            $fdisplay(compression_file, "%-10.3f %-10.4f %-10.4f", pin, pout, pout - pin);
        end

        // Two tones 50 MHz either side of the carrier. The worse IM3 product is
        // kept with the fundamental next to it.
        for (k = 0; k <= n; k = k + 1) begin
            pin = PIN_START + k * PIN_STEP;
            set_tones(-SPACING_HZ, amplitude(pin), SPACING_HZ, amplitude(pin));
            set_probes(-SPACING_HZ, SPACING_HZ, -3.0 * SPACING_HZ, 3.0 * SPACING_HZ);
            measure(WINDOW_NS);
            if (probe_dbm(2) >= probe_dbm(3)) begin
                p1 = probe_dbm(0);
                p3 = probe_dbm(2);
            end else begin
                p1 = probe_dbm(1);
                p3 = probe_dbm(3);
            end
            $fdisplay(two_tone_file, "%-10.3f %-10.4f %-10.4f", pin, p1, p3);
        end

        $fclose(compression_file);
        $fclose(two_tone_file);
        $display("lna_rnm_sweep: wrote %0s and %0s", compression_path, two_tone_path);
        $finish(0);
    end

endmodule
