`timescale 1ns / 1ps

module kavga_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [4:0] code_in,
    input  logic       cmp_out,
    output logic [4:0] code,
    output logic       tone_en,
    output logic       sense_en,
    output logic       cal_done
);

    // reset release synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // cal_en comes from another clock domain; its synchroniser fills during the reset release
    logic [1:0] cal_en_sync;
    logic       cal_en_s;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cal_en_sync <= 2'b00;
        else        cal_en_sync <= {cal_en_sync[0], cal_en};

    assign cal_en_s = cal_en_sync[1];

    // successive approximation, two cycles a bit after two cycles of wake-up
    logic [4:0] trial;
    logic       decide;
    logic       waking;
    logic       busy;
    logic       cal_en_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code        <= 5'b00000;
            trial       <= 5'b00000;
            decide      <= 1'b0;
            waking      <= 1'b0;
            busy        <= 1'b0;
            tone_en     <= 1'b0;
            sense_en    <= 1'b0;
            cal_done    <= 1'b0;
            cal_en_last <= 1'b0;
        end else begin
            cal_en_last <= cal_en_s;
            if (!cal_en_s) begin
                code     <= code_in;
                busy     <= 1'b0;
                decide   <= 1'b0;
                waking   <= 1'b0;
                tone_en  <= 1'b0;
                sense_en <= 1'b0;
                cal_done <= 1'b0;
            end else if (!cal_en_last) begin
                trial    <= 5'b10000;
                decide   <= 1'b0;
                waking   <= 1'b1;
                busy     <= 1'b1;
                tone_en  <= 1'b1;
                sense_en <= 1'b1;
                cal_done <= 1'b0;
            end else if (busy) begin
                decide <= !decide;
                // the sensing chain wakes for two cycles, so the first trial is written without a decision
                if (decide && waking) begin
                    code   <= trial;
                    waking <= 1'b0;
                end else if (decide) begin
                    // cmp_out was latched on the falling edge half a cycle ago
                    code  <= (cmp_out ? code & ~trial : code) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        busy     <= 1'b0;
                        tone_en  <= 1'b0;
                        sense_en <= 1'b0;
                        cal_done <= 1'b1;
                    end
                end
            end
        end

endmodule
