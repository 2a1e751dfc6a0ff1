// ------------------------------------------------------------------------------
// lna_rnm_tb.sv  --  self-checking testbench of the LNA model
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module lna_rnm_tb;

`include "lna_rnm_params.svh"

    // --------------------------------------------------------------------------
    // settings and limits
    // --------------------------------------------------------------------------
    localparam real    FC_HZ         = 5.825e9;
    localparam real    STEP_PS       = 10.0;
    localparam real    NOISE_STEP_PS = 100.0;
    localparam integer NOISE_SEED    = 11;
    localparam integer BLOCK_LENGTH  = 200;
    localparam integer BLOCKS        = 500;

    localparam real    GAIN_TOL_DB   = 0.02;
    localparam real    BAND_TOL_DB   = 0.05;
    localparam real    WAKE_TOL_NS   = 2.0;
    localparam real    SLOPE_TOL     = 0.1;
    localparam real    IIP3_TOL_DB   = 0.2;
    localparam real    P1DB_BACKOFF  = 9.6;
    localparam real    P1DB_TOL_DB   = 0.2;

    // Small tones sit at -40 dBm, or 30 dB below IIP3 where that is lower, so
    // that their own compression stays under 0.01 dB.
    localparam real    SMALL_DBM     = (IIP3_DBM - 30.0 < -40.0) ? IIP3_DBM - 30.0 : -40.0;

    localparam real    PI            = 3.14159265358979323846;
    localparam real    Z0            = 50.0;
    localparam real    BOLTZMANN     = 1.380649e-23;
    localparam real    T0            = 290.0;

    // --------------------------------------------------------------------------
    // models
    // --------------------------------------------------------------------------
    // The deterministic checks run without noise. The noise check has a model
    // of its own with a longer step, to keep the run short.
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

    real  quiet = 0.0;
    real  noise_i, noise_q;
    logic noise_en = 1'b0;

    lna_rnm #(
        .FC_HZ(FC_HZ), .STEP_PS(NOISE_STEP_PS), .GAIN_DB(GAIN_DB),
        .F_IN_HZ(F_IN_HZ), .Q_IN(Q_IN), .F_TANK_HZ(F_TANK_HZ), .Q_TANK(Q_TANK),
        .IIP3_DBM(IIP3_DBM), .NF_DB(NF_DB), .DELAY_NS(DELAY_NS), .TAU_NS(TAU_NS),
        .SEED(NOISE_SEED)
    ) noisy (
        .rfin_i(quiet), .rfin_q(quiet), .en(noise_en), .rfout_i(noise_i), .rfout_q(noise_q)
    );

    // --------------------------------------------------------------------------
    // helpers
    // --------------------------------------------------------------------------
    function automatic real resonance_db(input real f_hz, input real f_r, input real q_r);
        real carrier, offset;
        carrier = 2.0 * q_r * (FC_HZ - f_r) / f_r;
        offset  = 2.0 * q_r * (f_hz - f_r) / f_r;
        return 10.0 * $log10((1.0 + carrier * carrier) / (1.0 + offset * offset));
    endfunction

    function automatic real awake_ns();
        return DELAY_NS + 20.0 * TAU_NS + settle_ns();
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    function automatic real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    `include "lna_rnm_stimulus.svh"


    task automatic carrier_gain(input real pin_dbm, output real gain_db);
        set_tones(0.0, amplitude(pin_dbm), 0.0, 0.0);
        set_probes(0.0, 0.0, 0.0, 0.0);
        measure(1.0);
        gain_db = 20.0 * $log10(probe_amp(0) / amplitude(pin_dbm));
    endtask

    // worse IM3 product of two tones 5 MHz either side of the carrier
    task automatic two_tone(input real pin_dbm, output real p1_dbm, output real p3_dbm);
        real lower, upper;
        set_tones(-5.0e6, amplitude(pin_dbm), 5.0e6, amplitude(pin_dbm));
        set_probes(-5.0e6, 5.0e6, -15.0e6, 15.0e6);
        measure(200.0);
        lower = power_dbm(probe_amp(2));
        upper = power_dbm(probe_amp(3));
        if (lower >= upper) begin
            p1_dbm = power_dbm(probe_amp(0));
            p3_dbm = lower;
        end else begin
            p1_dbm = power_dbm(probe_amp(1));
            p3_dbm = upper;
        end
    endtask

    // --------------------------------------------------------------------------
    // noise run
    // --------------------------------------------------------------------------
    // Each block mean is one DFT bin of width 1 / (L T) at the carrier, so its
    // mean square times L T is the output noise density. With the resonances
    // near tt, the bin's leakage reads the density 1.4 % low at 200 samples,
    // which is 0.02 dB of NF.
    real noise_power = 0.0;
    bit  noise_done  = 0;

    initial begin : noise_run
        real sum_i, sum_q;
        integer block;
        #(NOISE_STEP_PS / 2.0);
        noise_en = 1'b1;
        repeat (steps(awake_ns(), NOISE_STEP_PS)) #(NOISE_STEP_PS);

        for (block = 0; block < BLOCKS; block = block + 1) begin
            sum_i = 0.0;
            sum_q = 0.0;
            repeat (BLOCK_LENGTH) begin
                #(NOISE_STEP_PS);
                sum_i = sum_i + noise_i;
                sum_q = sum_q + noise_q;
            end
            sum_i = sum_i / BLOCK_LENGTH;
            sum_q = sum_q / BLOCK_LENGTH;
            noise_power = noise_power + sum_i * sum_i + sum_q * sum_q;
        end
        noise_done = 1;
    end

    // --------------------------------------------------------------------------
    // checks
    // --------------------------------------------------------------------------
    integer failures = 0;

    task automatic verdict(input bit pass, input string name, input string detail);
        if (!pass)
            failures = failures + 1;
        $display("%s %s: %s", pass ? "PASS" : "FAIL", name, detail);
    endtask

    // output exactly zero at every sample for a while
    task automatic stays_zero(input real time_ns, output bit zero);
        zero = 1;
        repeat (steps(time_ns, STEP_PS)) begin
            advance(0);
            if (rfout_i != 0.0 || rfout_q != 0.0)
                zero = 0;
        end
    endtask

    initial begin : checks
        real    gain_db, band_db [0:2], band_expected [0:2], band_hz [0:2];
        real    t_rise, t_sample, t_half, final_amp, expected;
        real    trace [];
        real    p1_high, p3_high, p1_low, p3_low, pin_high, pin_low, slope, iip3_dbm;
        real    low_dbm, high_dbm, middle_dbm, compression, p1db_dbm;
        real    density, added, nf_db, nf_spread, nf_tol;
        bit     zero_before, zero_after, zero_delay, band_pass, bracket;
        integer k, n;
        string  detail_gain, detail_band, detail_en, detail_wake;
        string  detail_slope, detail_iip3, detail_p1db, detail_noise;
        bit     pass_gain, pass_band, pass_en, pass_wake;
        bit     pass_slope, pass_iip3, pass_p1db, pass_noise;

        // parameter file
        if (!(finite(GAIN_DB) && finite(F_IN_HZ) && finite(Q_IN) && finite(F_TANK_HZ) &&
              finite(Q_TANK) && finite(IIP3_DBM) && finite(NF_DB) && finite(DELAY_NS) &&
              finite(TAU_NS)))
            $fatal(1, "lna_rnm_tb: a parameter in lna_rnm_params.svh is not a finite number");
        if (F_IN_HZ < 1.0e9 || F_IN_HZ > 20.0e9 || F_TANK_HZ < 1.0e9 || F_TANK_HZ > 20.0e9 ||
            Q_IN <= 0.0 || Q_TANK <= 0.0 || NF_DB < 0.0 || DELAY_NS < 0.0 || TAU_NS < 0.0)
            $fatal(1, "lna_rnm_tb: a parameter in lna_rnm_params.svh is out of range");

        set_tones(0.0, 0.0, 0.0, 0.0);
        set_probes(0.0, 0.0, 0.0, 0.0);
        #(STEP_PS / 2.0);

        // disabled
        set_tones(0.0, amplitude(SMALL_DBM), 0.0, 0.0);
        stays_zero(50.0, zero_before);

        // wake-up from EN with the tone on
        en     = 1'b1;
        t_rise = $realtime;
        n      = steps(awake_ns(), STEP_PS);
        trace  = new[n];
        zero_delay = 1;
        for (k = 0; k < n; k = k + 1) begin
            advance(0);
            trace[k] = $sqrt(rfout_i * rfout_i + rfout_q * rfout_q);
            t_sample = (k + 0.5) * STEP_PS;
            if (t_sample < DELAY_NS * 1.0e3 && trace[k] != 0.0)
                zero_delay = 0;
        end
        final_amp = trace[n - 1];
        t_half    = -1.0;
        for (k = 0; k < n && t_half < 0.0; k = k + 1) begin
            if (final_amp > 0.0 && trace[k] >= 0.5 * final_amp) begin
                t_half = (k + 0.5) * STEP_PS;
                if (k > 0)
                    t_half = t_half - STEP_PS * (trace[k] - 0.5 * final_amp) / (trace[k] - trace[k - 1]);
                t_half = t_half * 1.0e-3;
            end
        end
        expected    = DELAY_NS + TAU_NS * $ln(2.0);
        pass_wake   = zero_delay && t_half >= 0.0 && absolute(t_half - expected) <= WAKE_TOL_NS;
        detail_wake = $sformatf("half amplitude %.3f ns after EN against %.3f ns within %.1f ns, %0s before %.1f ns",
                                t_half, expected, WAKE_TOL_NS,
                                zero_delay ? "zero" : "not zero", DELAY_NS);
        trace.delete();

        // small-signal gain at the carrier
        carrier_gain(SMALL_DBM, gain_db);
        pass_gain   = absolute(gain_db - GAIN_DB) <= GAIN_TOL_DB;
        detail_gain = $sformatf("|S21| %.3f dB at %.0f dBm against %.3f dB within %.2f dB",
                                gain_db, SMALL_DBM, GAIN_DB, GAIN_TOL_DB);

        // band edges and 5.9 GHz
        band_hz[0] = -100.0e6;
        band_hz[1] = 75.0e6;
        band_hz[2] = 100.0e6;
        band_pass  = 1;
        detail_band = "";
        for (k = 0; k < 3; k = k + 1) begin
            set_tones(band_hz[k], amplitude(SMALL_DBM), 0.0, 0.0);
            set_probes(band_hz[k], 0.0, 0.0, 0.0);
            measure(40.0);
            band_db[k]       = 20.0 * $log10(probe_amp(0) / amplitude(SMALL_DBM));
            band_expected[k] = GAIN_DB + resonance_db(FC_HZ + band_hz[k], F_IN_HZ, Q_IN)
                                       + resonance_db(FC_HZ + band_hz[k], F_TANK_HZ, Q_TANK);
            if (absolute(band_db[k] - band_expected[k]) > BAND_TOL_DB)
                band_pass = 0;
            detail_band = {detail_band, $sformatf("%.3f GHz %.3f dB against %.3f dB, ",
                           (FC_HZ + band_hz[k]) * 1.0e-9, band_db[k], band_expected[k])};
        end
        pass_band   = band_pass;
        detail_band = {detail_band, $sformatf("within %.2f dB", BAND_TOL_DB)};

        // two tones
        pin_high = IIP3_DBM - 20.0;
        pin_low  = IIP3_DBM - 25.0;
        two_tone(pin_high, p1_high, p3_high);
        two_tone(pin_low, p1_low, p3_low);
        slope      = (p3_high - p3_low) / (pin_high - pin_low);
        pass_slope = absolute(slope - 3.0) <= SLOPE_TOL;
        detail_slope = $sformatf("IM3 slope %.4f between %.2f and %.2f dBm per tone against 3 within %.1f",
                                 slope, pin_low, pin_high, SLOPE_TOL);

        iip3_dbm    = pin_high + (p1_high - p3_high) / 2.0;
        pass_iip3   = absolute(iip3_dbm - IIP3_DBM) <= IIP3_TOL_DB;
        detail_iip3 = $sformatf("%.3f dBm from %.2f dBm per tone against %.3f dBm within %.1f dB",
                                iip3_dbm, pin_high, IIP3_DBM, IIP3_TOL_DB);

        // 1 dB compression by bisection
        low_dbm  = IIP3_DBM - 20.0;
        high_dbm = IIP3_DBM;
        carrier_gain(low_dbm, compression);
        bracket = gain_db - compression < 1.0;
        carrier_gain(high_dbm, compression);
        bracket = bracket && gain_db - compression > 1.0;
        repeat (24) begin
            middle_dbm = 0.5 * (low_dbm + high_dbm);
            carrier_gain(middle_dbm, compression);
            if (gain_db - compression < 1.0)
                low_dbm = middle_dbm;
            else
                high_dbm = middle_dbm;
        end
        p1db_dbm    = 0.5 * (low_dbm + high_dbm);
        expected    = IIP3_DBM - P1DB_BACKOFF;
        pass_p1db   = bracket && absolute(p1db_dbm - expected) <= P1DB_TOL_DB;
        if (bracket)
            detail_p1db = $sformatf("%.3f dBm against %.3f dBm within %.1f dB",
                                    p1db_dbm, expected, P1DB_TOL_DB);
        else
            detail_p1db = $sformatf("no 1 dB compression between %.2f and %.2f dBm",
                                    IIP3_DBM - 20.0, IIP3_DBM);

        // disabled again
        en = 1'b0;
        stays_zero(5.0, zero_after);
        pass_en   = zero_before && zero_after;
        detail_en = $sformatf("output %0s for 50 ns before EN rose and %0s from the first sample after EN fell",
                              zero_before ? "zero" : "not zero", zero_after ? "zero" : "not zero");

        // noise density at the carrier
        // The block mean square has a relative spread of 1 / sqrt(BLOCKS), which
        // scales F - 1, so the limit is five times that spread in NF.
        wait (noise_done);
        density   = BLOCK_LENGTH * NOISE_STEP_PS * 1.0e-12 * noise_power / BLOCKS;
        added     = density / (2.0 * Z0 * 10.0 ** (gain_db / 10.0));
        nf_db     = 10.0 * $log10(1.0 + added / (BOLTZMANN * T0));
        nf_spread = 10.0 / $ln(10.0) * (1.0 - 10.0 ** (-NF_DB / 10.0)) / $sqrt(BLOCKS);
        nf_tol    = 5.0 * nf_spread;
        if (nf_tol < 0.01)
            nf_tol = 0.01;
        pass_noise   = absolute(nf_db - NF_DB) <= nf_tol;
        detail_noise = $sformatf("NF %.3f dB from %0d blocks of %0d samples against %.3f dB within %.3f dB (5 sigma)",
                                 nf_db, BLOCKS, BLOCK_LENGTH, NF_DB, nf_tol);

        // report
        $display("s21_5g725_db = %.4f", band_db[0]);
        $display("s21_5g9_db = %.4f", band_db[1]);
        $display("s21_5g925_db = %.4f", band_db[2]);
        $display("gain_db = %.4f", gain_db);
        $display("iip3_dbm = %.4f", iip3_dbm);
        $display("p1db_dbm = %.4f", p1db_dbm);
        $display("nf_db = %.4f", nf_db);
        $display("wake_50_ns = %.4f", t_half);

        verdict(pass_gain, "gain", detail_gain);
        verdict(pass_band, "band", detail_band);
        verdict(pass_en, "en_low", detail_en);
        verdict(pass_wake, "wake", detail_wake);
        verdict(pass_slope, "im3_slope", detail_slope);
        verdict(pass_iip3, "iip3", detail_iip3);
        verdict(pass_p1db, "p1db", detail_p1db);
        verdict(pass_noise, "noise", detail_noise);

        // Failed checks still end with exit status 0, because the bench reads
        // the verdicts from the lines above. Only a parameter file that cannot
        // be used stops the run with an error.
        $display("lna_rnm_tb: %0d of 8 checks failed", failures);
        $finish(0);
    end

endmodule
