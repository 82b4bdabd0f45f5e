`timescale 1ns / 1ps

module model_bench #(
    parameter PARAMS = ""
);

    localparam real TONE_EMF = 44.72e-3;
    localparam real TARGET_DB = 3.0;

    real  emf, outp, outn, phase;
    logic clk = 1'b0, rst_n = 1'b0, probe = 1'b1, cmp_out, tone_en, sense_en, cal_done;
    logic [4:0] code, setting;
    int   edges = 0;

    kavga_model #(.PARAMS(PARAMS)) channel (
        .rf_inp(emf), .rf_inn(-emf), .rf_outp(outp), .rf_outn(outn), .rf_phase_deg(phase),
        .vdd(1.2), .vss(0.0), .clk(clk), .code(setting), .sense_en(sense_en), .cmp_out(cmp_out), .rf_hz(30e9), .gain_shift_db(0.0)
    );

    kavga_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cal_en(1'b1), .code_in(5'b00000), .cmp_out(cmp_out),
        .code(code), .tone_en(tone_en), .sense_en(sense_en), .cal_done(cal_done)
    );

    // the probe reads the top code before the controller takes over
    assign setting = probe ? 5'b11111 : code;
    assign emf = probe || tone_en || cal_done ? TONE_EMF : 0.0;

    always #5 clk = !clk;
    always @(posedge clk) if (rst_n && !cal_done) edges++;

    function automatic real gain_now();
        return 20.0 * $log10(2.0 * (outp - outn) / (2.0 * emf));
    endfunction

    initial begin
        #1 $display("top_gain_db = %.6f", gain_now());
        probe = 1'b0;
        #20 rst_n = 1'b1;
        wait (cal_done);
        #1;
        $display("settled_code = %0d", code);
        $display("settle_cycles = %0d", edges);
        $display("gain_error_db = %.6f", gain_now() - TARGET_DB);
        $finish;
    end

endmodule
