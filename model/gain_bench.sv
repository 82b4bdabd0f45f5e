`timescale 1ns / 1ps

module gain_bench #(
    parameter PARAMS = ""
);

    localparam real TONE_EMF = 44.72e-3;

    real outp, outn, phase;
    logic cmp_out;

    kavga_model #(.PARAMS(PARAMS), .GAIN_ONLY(1'b1)) channel (
        .rf_inp(TONE_EMF), .rf_inn(-TONE_EMF), .rf_outp(outp), .rf_outn(outn), .rf_phase_deg(phase),
        .vdd(1.2), .vss(0.0), .clk(1'b0), .code(5'b11111), .sense_en(1'b0), .cmp_out(cmp_out), .rf_hz(30e9),
        .gain_shift_db(0.0)
    );

    initial begin
        #1 $display("top_gain_db = %.6f", 20.0 * $log10((outp - outn) / TONE_EMF));
        $finish;
    end

endmodule
