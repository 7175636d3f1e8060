// Tone bench of the MATIS model: the gain from inp - inn to outp - outn at each tone.
`timescale 1ps / 1fs

module matis_tone #(
    parameter real GAIN_HIGH   = -1.0e30,
    parameter real GAIN_LOW    = -1.0e30,
    parameter      F0_BY_CODE  = "",
    parameter real Q           = -1.0e30,
    parameter real H0          = -1.0e30,
    parameter real GAIN_BUFFER = -1.0e30,
    parameter real OUT_CM      = -1.0e30
);

    localparam real PI        = 3.14159265358979;
    localparam real AMPLITUDE = 1.0e-3;    // differential input, V peak; the model is linear
    localparam real IN_CM     = 0.5;       // any level: the model has no path from it
    localparam      STEP_PS   = 20;        // the model's step

    real inp, inn, outp, outn;
    logic range;
    logic [4:0] trim;

    matis #(
        .GAIN_HIGH(GAIN_HIGH), .GAIN_LOW(GAIN_LOW), .F0_BY_CODE(F0_BY_CODE), .Q(Q), .H0(H0),
        .GAIN_BUFFER(GAIN_BUFFER), .OUT_CM(OUT_CM)
    ) dut (
        .inp(inp), .inn(inn), .range(range),
        .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .outp(outp), .outn(outn)
    );

    // Least-squares fit of a sin + b cos at the tone, over samples taken half a step
    // after each model update; exact for a settled sine whatever the tone's period.
    task automatic measure(input real freq, output real gain_db);
        real w, t, s, c, y, ss, cc, sc, ys, yc, det, a, b;
        integer settle, count;
        w = 2.0 * PI * freq;
        // 12 time constants of the biquad's envelope, Q/(pi f), leave under 1e-5 of the step
        settle = $rtoi(12.0 * Q / (PI * freq) / (STEP_PS * 1.0e-12)) + 1;
        count = $rtoi(200.0e-9 / (STEP_PS * 1.0e-12));
        ss = 0.0; cc = 0.0; sc = 0.0; ys = 0.0; yc = 0.0;
        for (int n = 0; n < settle + count; n++) begin
            t = $realtime * 1.0e-12;
            inp = IN_CM + 0.5 * AMPLITUDE * $sin(w * t);
            inn = IN_CM - 0.5 * AMPLITUDE * $sin(w * t);
            #(STEP_PS);
            if (n >= settle) begin
                // the output now holds the model's answer to the input set one step back
                s = $sin(w * t);
                c = $cos(w * t);
                y = outp - outn;
                ss += s * s; cc += c * c; sc += s * c; ys += y * s; yc += y * c;
            end
        end
        det = ss * cc - sc * sc;
        a = (ys * cc - yc * sc) / det;
        b = (yc * ss - ys * sc) / det;
        gain_db = 20.0 * $log10($sqrt(a * a + b * b) / AMPLITUDE);
    endtask

    initial begin
        integer code, range_bit, points;
        real freq, fstart, fstop, gain_db;
        if (!$value$plusargs("code=%d", code))
            $fatal(1, "matis_tone: +code=N is missing");
        if (code < 0 || code > 31)
            $fatal(1, "matis_tone: code %0d is outside 0 to 31", code);
        if (!$value$plusargs("range=%d", range_bit) || (range_bit != 0 && range_bit != 1))
            $fatal(1, "matis_tone: +range=0 or +range=1 is missing");
        if ($value$plusargs("freq=%g", freq)) begin
            fstart = freq; fstop = freq; points = 1;
        end else if (!($value$plusargs("fstart=%g", fstart) && $value$plusargs("fstop=%g", fstop)
                       && $value$plusargs("points=%d", points)) || points < 2) begin
            $fatal(1, "matis_tone: give +freq=F or +fstart=F +fstop=F +points=N");
        end
        if (!(fstart > 0.0) || fstop < fstart)
            $fatal(1, "matis_tone: tone frequencies %g to %g Hz", fstart, fstop);

        trim = code;
        range = range_bit;
        inp = IN_CM;
        inn = IN_CM;
        // the tone starts on the model's step grid, half a step after its update
        #(STEP_PS / 2);
        for (int i = 0; i < points; i++) begin
            freq = points == 1 ? fstart : fstart + (fstop - fstart) * i / (points - 1);
            measure(freq, gain_db);
            $display("tone %0d %0d %.6e %.6f", code, range_bit, freq, gain_db);
        end
        $finish;
    end

endmodule
