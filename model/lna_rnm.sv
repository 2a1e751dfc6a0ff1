// ------------------------------------------------------------------------------
// lna_rnm.sv  --  real-number envelope model of the LNA
// ------------------------------------------------------------------------------
`timescale 1ps/1fs

module lna_rnm #(
    parameter real    FC_HZ     = 5.825e9,
    parameter real    STEP_PS   = 10.0,
    parameter real    GAIN_DB   = 13.6,
    parameter real    F_IN_HZ   = 5.95e9,
    parameter real    Q_IN      = 2.2,
    parameter real    F_TANK_HZ = 5.80e9,
    parameter real    Q_TANK    = 4.5,
    parameter real    IIP3_DBM  = -6.1,
    parameter real    NF_DB     = 1.77,
    parameter real    DELAY_NS  = 120.0,
    parameter real    TAU_NS    = 70.0,
    parameter integer SEED      = 1
) (
    input  real  rfin_i,
    input  real  rfin_q,
    input  logic en,
    output real  rfout_i,
    output real  rfout_q
);

    // --------------------------------------------------------------------------
    // constants
    // --------------------------------------------------------------------------
    localparam real PI        = 3.14159265358979323846;
    localparam real Z0        = 50.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0        = 290.0;
    localparam real STEP_S    = STEP_PS * 1.0e-12;

    // --------------------------------------------------------------------------
    // coefficients
    // --------------------------------------------------------------------------
    // Each resonance is the lowpass equivalent p / (p + j 2 pi d) about FC_HZ,
    // normalised to 1 at the carrier and held over a step ("lau_wimax_lna
    // architecture", section 8 Model). The input is a single resonance because
    // equation (1) of "The Design of Cascode, Shunt feedback Low Noise
    // Amplifiers in 180nm Technology for WiMAX Applications" (section "Cascode
    // Common Source Amplifier") makes it a series RLC.
    real in_pole_i, in_pole_q, in_feed_i, in_feed_q;
    real tank_pole_i, tank_pole_q, tank_feed_i, tank_feed_q;

    // gain and cubic from IIP3 (architecture, sections 4 Budgets and 8 Model)
    real gain;
    real amp2;
    real clip2;
    real clip_level;

    // noise from NF (architecture, sections 4 Budgets and 8 Model)
    // The variance per component, Z0 k T0 (F - 1) / T, makes the available
    // noise density k T0 (F - 1) over the simulated bandwidth 1 / T.
    real noise_sigma;
    integer seed;

    task automatic pole(input real f_r, input real q_r,
                        output real pole_i, output real pole_q,
                        output real feed_i, output real feed_q);
        real alpha, beta, decay;
        alpha  = PI * f_r / q_r;
        beta   = 2.0 * PI * (FC_HZ - f_r);
        decay  = $exp(-alpha * STEP_S);
        pole_i = decay * $cos(beta * STEP_S);
        pole_q = -decay * $sin(beta * STEP_S);
        feed_i = 1.0 - pole_i;
        feed_q = -pole_q;
    endtask

    initial begin
        if (STEP_PS <= 0.0 || Q_IN <= 0.0 || Q_TANK <= 0.0 || F_IN_HZ <= 0.0 ||
            F_TANK_HZ <= 0.0 || NF_DB < 0.0 || DELAY_NS < 0.0 || TAU_NS < 0.0)
            $fatal(1, "lna_rnm %m: parameter out of range");

        pole(F_IN_HZ, Q_IN, in_pole_i, in_pole_q, in_feed_i, in_feed_q);
        pole(F_TANK_HZ, Q_TANK, tank_pole_i, tank_pole_q, tank_feed_i, tank_feed_q);

        gain       = 10.0 ** (GAIN_DB / 20.0);
        amp2       = 2.0 * Z0 * 10.0 ** ((IIP3_DBM - 30.0) / 10.0);
        clip2      = amp2 / 3.0;
        clip_level = 2.0 * $sqrt(amp2) / (3.0 * $sqrt(3.0));

        noise_sigma = $sqrt(Z0 * BOLTZMANN * T0 * (10.0 ** (NF_DB / 10.0) - 1.0) / STEP_S);
        seed        = SEED;
    end

    // --------------------------------------------------------------------------
    // sample loop
    // --------------------------------------------------------------------------
    real u_i = 0.0, u_q = 0.0;
    real v_i = 0.0, v_q = 0.0;
    real z_i = 0.0, z_q = 0.0;
    real y_i = 0.0, y_q = 0.0;
    real next_i, next_q;
    real noise_i, noise_q;
    real mag2, shape, wake;
    real t_enable = 0.0;
    real t_gain_ps;
    bit  enabled = 0;

    initial begin
        rfout_i = 0.0;
        rfout_q = 0.0;

        forever begin
            #(STEP_PS);

            // input filter, fed by the previous sample
            next_i = in_pole_i * v_i - in_pole_q * v_q + in_feed_i * u_i - in_feed_q * u_q;
            next_q = in_pole_i * v_q + in_pole_q * v_i + in_feed_i * u_q + in_feed_q * u_i;
            v_i = next_i;
            v_q = next_q;

            // noise added at the input
            // $dist_normal returns an integer, so it draws with a deviation of
            // 1e6 and the result is scaled back.
            noise_i = 0.0;
            noise_q = 0.0;
            if (noise_sigma > 0.0) begin
                noise_i = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
                noise_q = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
            end
            u_i = rfin_i + noise_i;
            u_q = rfin_q + noise_q;

            // cubic, held at its peak so that overdrive does not fold back
            mag2 = v_i * v_i + v_q * v_q;
            if (mag2 <= clip2)
                shape = 1.0 - mag2 / amp2;
            else
                shape = clip_level / $sqrt(mag2);

            // wake-up (architecture, section 8 Model)
            if (en !== 1'b1) begin
                enabled = 0;
                wake    = 0.0;
            end else begin
                if (!enabled)
                    t_enable = $realtime;
                enabled   = 1;
                t_gain_ps = $realtime - t_enable - DELAY_NS * 1.0e3;
                if (t_gain_ps <= 0.0)
                    wake = 0.0;
                else if (TAU_NS == 0.0)
                    wake = 1.0;
                else
                    wake = 1.0 - $exp(-t_gain_ps / (TAU_NS * 1.0e3));
            end

            // drain tank
            // The tank is cleared while EN is low, so that a disabled LNA gives
            // exactly zero rather than a ring-down lasting a few hundred ps.
            if (enabled) begin
                next_i = tank_pole_i * y_i - tank_pole_q * y_q + tank_feed_i * z_i - tank_feed_q * z_q;
                next_q = tank_pole_i * y_q + tank_pole_q * y_i + tank_feed_i * z_q + tank_feed_q * z_i;
                y_i = next_i;
                y_q = next_q;
            end else begin
                y_i = 0.0;
                y_q = 0.0;
            end
            z_i = wake * gain * shape * v_i;
            z_q = wake * gain * shape * v_q;

            rfout_i = y_i;
            rfout_q = y_q;
        end
    end

endmodule
