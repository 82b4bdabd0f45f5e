`timescale 1ns / 1ps

module records #(
    parameter PARAMS = ""
);

    localparam real TARGET_DB = 3.0;
    localparam real REF_EMF = 44.72e-3;

    real  emf, outp, outn, phase, shift = 0.0, hz = 30e9, level_emf = REF_EMF;
    logic clk = 1'b0, rst_n = 1'b0, cmp_out, tone_en, sense_en, cal_done, tracing = 1'b0;
    logic [4:0] code;
    int   edges;

    kavga_model #(.PARAMS(PARAMS)) channel (
        .rf_inp(emf), .rf_inn(-emf), .rf_outp(outp), .rf_outn(outn), .rf_phase_deg(phase),
        .vdd(1.2), .vss(0.0), .clk(clk), .code(code), .sense_en(sense_en), .cmp_out(cmp_out), .rf_hz(hz), .gain_shift_db(shift)
    );

    kavga_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cal_en(1'b1), .code_in(5'b00000), .cmp_out(cmp_out),
        .code(code), .tone_en(tone_en), .sense_en(sense_en), .cal_done(cal_done)
    );

    assign emf = tone_en || cal_done ? level_emf : 0.0;

    always #5 clk = !clk;

    always @(posedge clk) begin
        if (rst_n && !cal_done) edges++;
        #1 if (tracing)
            $display("trace %0t %0d %.4f %b %b", $time, code, channel.gain_db(code, 30e9), tone_en, cal_done);
    end

    task automatic calibrate(output int settled, output real error_db);
        rst_n = 1'b0;
        edges = 0;
        #20 rst_n = 1'b1;
        wait (cal_done);
        #1;
        settled = code;
        error_db = channel.gain_db(code, 30e9) - TARGET_DB;
    endtask

    initial begin
        int  settled;
        real error_db;

        // search trace at the corner's own gain
        tracing = 1'b1;
        calibrate(settled, error_db);
        tracing = 1'b0;
        $display("calibration %0d %.4f %0d", settled, error_db, edges);

        // gain table: the channel's gain moved in 0.05 dB steps, so that the search settles at every code
        for (int step = -140; step <= 180; step++) begin
            shift = 0.05 * step;
            calibrate(settled, error_db);
            $display("table %.2f %0d %.4f", shift, settled, error_db);
        end
        shift = 0.0;

        // tone level
        for (int dbm = -30; dbm <= -10; dbm++) begin
            level_emf = REF_EMF * 10.0 ** ((dbm + 20) / 20.0);
            calibrate(settled, error_db);
            $display("level %0d %0d %.4f", dbm, settled, error_db);
        end
        level_emf = REF_EMF;

        // settled gain across the band
        calibrate(settled, error_db);
        for (int step = 0; step <= 16; step++) begin
            hz = 28e9 + 0.25e9 * step;
            #1 $display("band %.3f %0d %.4f %.3f", hz / 1e9, settled, channel.gain_db(settled, hz), phase);
        end
        hz = 30e9;

        // gain and phase of every code
        for (int setting = 0; setting < 32; setting++)
            $display("codes %0d %.4f %.3f", setting, channel.gain_db(setting, 30e9), channel.phase_deg(setting, 30e9));
        $finish;
    end

endmodule
