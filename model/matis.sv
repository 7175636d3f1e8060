// Real-number model of the MATIS receive channel around its 200 MHz band.
`timescale 1ps / 1fs

module matis #(
    parameter real GAIN_HIGH   = -1.0e30,  // preamplifier at 200 MHz, high range (V/V)
    parameter real GAIN_LOW    = -1.0e30,  // preamplifier at 200 MHz, low range (V/V)
    parameter      F0_BY_CODE  = "",       // biquad centre frequency of codes 0 to 31 (Hz)
    parameter real Q           = -1.0e30,  // biquad quality factor at the trimmed code
    parameter real H0          = -1.0e30,  // biquad gain at f0 (V/V)
    parameter real GAIN_BUFFER = -1.0e30,  // buffer at 200 MHz (V/V)
    parameter real OUT_CM      = -1.0e30   // output common mode (V)
) (
    input  real  inp,
    input  real  inn,
    input  logic range,                    // 1: high range
    input  logic trim4,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    output real  outp,
    output real  outn
);

    // The model advances every STEP. Its biquad is the bilinear transform of the
    // s-domain bandpass, whose frequency axis is warped by tan(w T/2)/(w T/2): at
    // 200 MHz and 20 ps the warp is 10.5 kHz, which moves the gain at 200 MHz by
    // at most 0.011 dB at Q 24 (on the flank, where the slope is steepest).
    localparam real STEP_S  = 20.0e-12;
    localparam      STEP_PS = 20;
    localparam real UNSET   = -1.0e30;
    localparam real PI      = 3.14159265358979;

    // The coupling high-pass poles (preamplifier 15 and 24 kHz, biquad input
    // 1.6 MHz, buffer input 1.2 MHz) change the gain at 200 MHz by under
    // 0.001 dB, so the model has none.

    real f0_table [0:31];

    // PARAMETER CHECKS
    function automatic void require(input string name, input real value);
        if (value != value)
            $fatal(1, "matis model: parameter %s is not a number", name);
        if (value == UNSET)
            $fatal(1, "matis model: parameter %s is missing", name);
        // every parameter is a positive gain, frequency, Q or voltage; 1e15 stops a stray exponent
        if (!(value > 0.0) || value > 1.0e15)
            $fatal(1, "matis model: parameter %s = %g is outside its physical range", name, value);
    endfunction

    initial begin
        integer count;
        require("GAIN_HIGH", GAIN_HIGH);
        require("GAIN_LOW", GAIN_LOW);
        require("Q", Q);
        require("H0", H0);
        require("GAIN_BUFFER", GAIN_BUFFER);
        require("OUT_CM", OUT_CM);
        if (F0_BY_CODE == "")
            $fatal(1, "matis model: parameter F0_BY_CODE is missing");
        count = $sscanf(F0_BY_CODE,
            "%g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g",
            f0_table[0], f0_table[1], f0_table[2], f0_table[3], f0_table[4], f0_table[5], f0_table[6], f0_table[7],
            f0_table[8], f0_table[9], f0_table[10], f0_table[11], f0_table[12], f0_table[13], f0_table[14], f0_table[15],
            f0_table[16], f0_table[17], f0_table[18], f0_table[19], f0_table[20], f0_table[21], f0_table[22], f0_table[23],
            f0_table[24], f0_table[25], f0_table[26], f0_table[27], f0_table[28], f0_table[29], f0_table[30], f0_table[31]);
        if (count != 32)
            $fatal(1, "matis model: F0_BY_CODE holds %0d numbers before a non-number or its end, not 32", count);
        for (int code = 0; code < 32; code++)
            require($sformatf("F0_BY_CODE[%0d]", code), f0_table[code]);
    end

    // STATE
    real x1, x2, y1, y2;                   // biquad input and output, one and two steps back
    real b0, a1, a2;                       // biquad coefficients of the present code
    integer code_now = -1;

    // Bilinear transform, s = K (1 - 1/z) / (1 + 1/z) with K = 2/T, of
    //   H(s) = H0 (w0/Q) s / (s^2 + (w0/Q) s + w0^2)
    // gives y = b0 (x - x2) - a1 y1 - a2 y2.
    task automatic set_code(input integer code);
        real w0, k, norm;
        w0 = 2.0 * PI * f0_table[code];
        k = 2.0 / STEP_S;
        norm = k * k + w0 * k / Q + w0 * w0;
        b0 = H0 * (w0 / Q) * k / norm;
        a1 = 2.0 * (w0 * w0 - k * k) / norm;
        a2 = (k * k - w0 * k / Q + w0 * w0) / norm;
        code_now = code;
    endtask

    initial begin
        x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
        outp = OUT_CM;
        outn = OUT_CM;
    end

    // CHANNEL
    always begin
        logic [4:0] code;
        real preamp, x, y;
        #(STEP_PS);
        code = {trim4, trim3, trim2, trim1, trim0};
        if ($isunknown(code))
            $fatal(1, "matis model: trim pins read %b, not a code from 0 to 31", code);
        if ($isunknown(range))
            $fatal(1, "matis model: range pin reads %b", range);
        if (code != code_now)
            set_code(code);

        preamp = range ? GAIN_HIGH : GAIN_LOW;
        x = preamp * (inp - inn);
        y = b0 * (x - x2) - a1 * y1 - a2 * y2;
        x2 = x1; x1 = x;
        y2 = y1; y1 = y;

        outp = OUT_CM + 0.5 * GAIN_BUFFER * y;
        outn = OUT_CM - 0.5 * GAIN_BUFFER * y;
    end

endmodule
