// Model case: a quality factor that is not a number.
module model_nan_q;
    real inp = 0.5, inn = 0.5, outp, outn;
    matis #(
        .GAIN_HIGH(63.1), .GAIN_LOW(4.0), .Q(0.0 / 0.0), .H0(3.16), .GAIN_BUFFER(0.9), .OUT_CM(0.6),
        .F0_BY_CODE("1.7e8 1.72e8 1.74e8 1.76e8 1.78e8 1.8e8 1.82e8 1.84e8 1.86e8 1.88e8 1.9e8 1.92e8 1.94e8 1.96e8 1.98e8 2e8 2.02e8 2.04e8 2.06e8 2.08e8 2.1e8 2.12e8 2.14e8 2.16e8 2.18e8 2.2e8 2.22e8 2.24e8 2.26e8 2.28e8 2.3e8 2.32e8")
    ) dut (.inp(inp), .inn(inn), .range(1'b1), .trim4(1'b0), .trim3(1'b1), .trim2(1'b1), .trim1(1'b1), .trim0(1'b1),
           .outp(outp), .outn(outn));
    initial #1000 $finish;
endmodule
