`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, and lists their bits msb first
module kavga_cosim (
    input  logic [8:0] digital_in,
    output logic [7:0] digital_out
);

    logic [4:0] code;
    logic       tone_en;
    logic       sense_en;
    logic       cal_done;

    kavga_ctrl ctrl (
        .clk     (digital_in[8]),
        .rst_n   (digital_in[7]),
        .cal_en  (digital_in[6]),
        .code_in (digital_in[5:1]),
        .cmp_out (digital_in[0]),
        .code    (code),
        .tone_en (tone_en),
        .sense_en(sense_en),
        .cal_done(cal_done)
    );

    assign digital_out = {code, tone_en, sense_en, cal_done};

endmodule
