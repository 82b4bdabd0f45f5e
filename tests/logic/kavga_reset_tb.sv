`timescale 1ns / 1ps

module kavga_reset_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int  RUN_CYCLES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'bx;
    logic [4:0] code_in = 5'bxxxxx;
    logic       cmp_out = 1'bx;
    logic [4:0] code;
    logic       tone_en;
    logic       sense_en;
    logic       cal_done;

    always #(PERIOD_NS / 2.0) clk = !clk;

    kavga_ctrl ctrl (
        .clk     (clk),
        .rst_n   (rst_n),
        .cal_en  (cal_en),
        .code_in (code_in),
        .cmp_out (cmp_out),
        .code    (code),
        .tone_en (tone_en),
        .sense_en(sense_en),
        .cal_done(cal_done)
    );

    // a comparator that balances between codes 12 and 13
    logic driven = 1'b0;

    always @(negedge clk) if (driven) cmp_out <= code > 5'd12;

    // unknown output bits on both clock edges after release
    int unknowns = 0;
    int samples = 0;

    always @(clk) if (rst_n) begin
        #1;
        samples++;
        foreach (code[n]) if (code[n] !== 1'b0 && code[n] !== 1'b1) unknowns++;
        if (tone_en !== 1'b0 && tone_en !== 1'b1) unknowns++;
        if (sense_en !== 1'b0 && sense_en !== 1'b1) unknowns++;
        if (cal_done !== 1'b0 && cal_done !== 1'b1) unknowns++;
    end

    // reset with every input but clk and rst_n unknown, known inputs only after release
    task automatic reset_cycle(input logic cal_en_value, input logic [4:0] code_in_value);
        @(posedge clk);
        #2;
        rst_n = 1'b0;
        driven = 1'b0;
        cal_en = 1'bx;
        code_in = 5'bxxxxx;
        cmp_out = 1'bx;
        repeat (4) @(posedge clk);
        #2 rst_n = 1'b1;
        #2;
        cal_en = cal_en_value;
        code_in = code_in_value;
        driven = 1'b1;
        cmp_out = 1'b0;
    endtask

    initial begin
        repeat (3) @(posedge clk);

        reset_cycle(1'b1, 5'b00101);
        repeat (RUN_CYCLES) @(posedge clk);
        #2;
        cal_en = 1'b0;
        code_in = 5'b11010;
        repeat (RUN_CYCLES / 4) @(posedge clk);
        #2 cal_en = 1'b1;
        repeat (RUN_CYCLES / 2) @(posedge clk);

        // mid-search
        reset_cycle(1'b1, 5'b01110);
        repeat (6) @(posedge clk);
        reset_cycle(1'b0, 5'b10011);
        repeat (RUN_CYCLES / 2) @(posedge clk);

        if (samples == 0) $fatal(1, "kavga_reset_tb: no samples after reset release");
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
