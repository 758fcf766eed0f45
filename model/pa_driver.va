// ----------------------------------------------------------------------------
// pa_driver.va   RF behavioural model of the PA driver
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module pa_driver(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical res, coil, lag, quad;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // small signal at the reference frequency
    parameter real gain_db    = 20.0;
    parameter real phase_deg  = 0.0    from [-180:180];
    parameter real f_ref      = 5e9    from (0:inf);

    // band
    parameter real f0         = 5e9    from (0:inf);
    parameter real q          = 1.0    from (0:inf);

    // large signal, both at the output into z0
    parameter real op1db_dbm  = 10.0;
    parameter real smoothness = 2.0    from [0.2:inf);
    parameter real hd2_dbc    = -60.0  from (-inf:0);

    // ports
    parameter real z0         = 50.0   from (0:inf);

    real w0, w_ref, detune, gain, sign, phase_rest, tau;
    real a1db, asat, a2;
    real vin, x, xq, envelope2, compress, y, yq, vout;

    analog begin

        // --------------------------------------------------------------------
        // Constants from the parameters
        // --------------------------------------------------------------------

        w0     = 2 * `M_PI * f0;
        w_ref  = 2 * `M_PI * f_ref;
        detune = f_ref / f0 - f0 / f_ref;

        // gain_db and phase_deg hold at f_ref, so the resonator's own loss
        // and phase there are taken back out
        gain       = pow(10, gain_db / 20) * sqrt(1 + q * q * detune * detune);
        phase_rest = phase_deg + atan(q * detune) * 180 / `M_PI;

        // The rest of the phase, in (-360, 0], is a sign and a first-order
        // all-pass of at most 180 degrees of lag. OpenVAF crashes on ceil(),
        // so the wrap is one comparison, enough while phase_deg is within 180.
        if (phase_rest > 0)
            phase_rest = phase_rest - 360;
        if (phase_rest <= -180) begin
            sign       = -1;
            phase_rest = phase_rest + 180;
        end else begin
            sign       = 1;
        end
        tau = tan(-phase_rest / 2 * `M_PI / 180) / w_ref;

        // Rapp law a / (1 + (a/asat)^2p)^(1/2p) on the output amplitude a,
        // placed so that the gain is 1 dB down at op1db_dbm
        a1db = sqrt(2 * z0 * 1e-3 * pow(10, op1db_dbm / 10)) * pow(10, 1.0 / 20);
        asat = a1db / pow(pow(10, smoothness / 10) - 1, 1 / (2 * smoothness));

        // second-order term, HD2 = a2 y / 2 for a tone of peak y
        a2 = 2 * pow(10, hd2_dbc / 20) / sqrt(2 * z0 * 1e-3);

        // --------------------------------------------------------------------
        // Input port
        // --------------------------------------------------------------------

        vin = V(rfin, gnd);
        I(rfin, gnd) <+ vin / z0;

        // --------------------------------------------------------------------
        // Band-pass resonator, unity at f0
        // --------------------------------------------------------------------

        // res is a parallel RLC of 1 ohm, C = q/w0 and L = 1/(q w0), driven
        // by the linear output; coil carries the inductor current as a voltage
        I(res, gnd)  <+ V(res, gnd) - sign * gain * vin + ddt(q / w0 * V(res, gnd)) + V(coil, gnd);
        I(coil, gnd) <+ ddt(V(coil, gnd) / (q * w0)) - V(res, gnd);

        // --------------------------------------------------------------------
        // First-order all-pass
        // --------------------------------------------------------------------

        I(lag, gnd) <+ V(lag, gnd) - V(res, gnd) + ddt(tau * V(lag, gnd));
        x = 2 * V(lag, gnd) - V(res, gnd);

        // --------------------------------------------------------------------
        // Envelope and compression
        // --------------------------------------------------------------------

        // quad is the derivative scaled by 1/w_ref, the quadrature of x at
        // f_ref, so x^2 + xq^2 is the squared amplitude with no ripple
        I(quad, gnd) <+ V(quad, gnd) - ddt(x) / w_ref;
        xq = V(quad, gnd);

        // The floor keeps the derivative of pow() finite at zero drive.
        envelope2 = x * x + xq * xq + 1e-18;
        compress  = pow(1 + pow(envelope2 / (asat * asat), smoothness), -1 / (2 * smoothness));
        y         = compress * x;
        yq        = compress * xq;

        // --------------------------------------------------------------------
        // Second harmonic and output port
        // --------------------------------------------------------------------

        // (y^2 - yq^2)/2 is the second harmonic of y alone, with no DC,
        // as the output's blocking capacitor would leave it
        vout = y + a2 * (y * y - yq * yq) / 2;
        I(rfout, gnd) <+ (V(rfout, gnd) - 2 * vout) / z0;
    end

endmodule
