// ------------------------------------------------------------------------------
// lna_rnm_stimulus.svh  --  tones and correlation for the model's testbenches
// ------------------------------------------------------------------------------
// Included inside a testbench module that has STEP_PS, PI, Z0, the model's
// parameters, rfin_i/rfin_q driving the model and rfout_i/rfout_q from it.

    function automatic real amplitude(input real dbm);
        return $sqrt(2.0 * Z0 * 10.0 ** ((dbm - 30.0) / 10.0));
    endfunction

    function automatic real power_dbm(input real amp);
        return 10.0 * $log10(amp * amp / (2.0 * Z0)) + 30.0;
    endfunction

    function automatic real settle_ns();
        real slowest;
        slowest = Q_IN / (PI * F_IN_HZ);
        if (Q_TANK / (PI * F_TANK_HZ) > slowest)
            slowest = Q_TANK / (PI * F_TANK_HZ);
        return (40.0 * slowest * 1.0e9 > 2.0) ? 40.0 * slowest * 1.0e9 : 2.0;
    endfunction

    function automatic integer steps(input real time_ns, input real step_ps);
        return $rtoi(time_ns * 1.0e3 / step_ps + 0.5);
    endfunction

    // --------------------------------------------------------------------------
    // tones and correlation
    // --------------------------------------------------------------------------
    real tone_hz  [0:1];
    real tone_amp [0:1];
    real probe_hz [0:3];
    real probe_i  [0:3];
    real probe_q  [0:3];

    task automatic set_tones(input real hz_a, input real amp_a, input real hz_b, input real amp_b);
        tone_hz[0]  = hz_a;
        tone_amp[0] = amp_a;
        tone_hz[1]  = hz_b;
        tone_amp[1] = amp_b;
    endtask

    task automatic set_probes(input real hz_a, input real hz_b, input real hz_c, input real hz_d);
        probe_hz[0] = hz_a;
        probe_hz[1] = hz_b;
        probe_hz[2] = hz_c;
        probe_hz[3] = hz_d;
    endtask

    // Inputs change half a step after the model's sample instants, and the
    // output read here is the one of the sample half a step earlier.
    task automatic advance(input bit correlate);
        real t_s, phase, drive_i, drive_q;
        integer k;
        #(STEP_PS);
        t_s = $realtime * 1.0e-12;

        if (correlate) begin
            for (k = 0; k < 4; k = k + 1) begin
                phase      = 2.0 * PI * probe_hz[k] * t_s;
                probe_i[k] = probe_i[k] + rfout_i * $cos(phase) + rfout_q * $sin(phase);
                probe_q[k] = probe_q[k] + rfout_q * $cos(phase) - rfout_i * $sin(phase);
            end
        end

        drive_i = 0.0;
        drive_q = 0.0;
        for (k = 0; k < 2; k = k + 1) begin
            phase   = 2.0 * PI * tone_hz[k] * t_s;
            drive_i = drive_i + tone_amp[k] * $cos(phase);
            drive_q = drive_q + tone_amp[k] * $sin(phase);
        end
        rfin_i = drive_i;
        rfin_q = drive_q;
    endtask

    // The window must hold an integer number of periods of every tone and probe.
    task automatic measure(input real window_ns);
        integer n, k;
        repeat (steps(settle_ns(), STEP_PS)) advance(0);
        for (k = 0; k < 4; k = k + 1) begin
            probe_i[k] = 0.0;
            probe_q[k] = 0.0;
        end
        n = steps(window_ns, STEP_PS);
        repeat (n) advance(1);
        for (k = 0; k < 4; k = k + 1) begin
            probe_i[k] = probe_i[k] / n;
            probe_q[k] = probe_q[k] / n;
        end
    endtask

    function automatic real probe_amp(input integer k);
        return $sqrt(probe_i[k] * probe_i[k] + probe_q[k] * probe_q[k]);
    endfunction
