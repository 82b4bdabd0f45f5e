`timescale 1ns / 1ps

module kavga_ctrl_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real TONE_EMF_V = 44.72e-3;
    localparam real TONE_HZ = 30e9;
    localparam int  DONE_EDGE = 15;
    localparam int  DONE_LIMIT = 16;
    localparam real TIMEOUT_NS = 200e3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic [4:0] code_in = 5'b00000;
    logic       cmp_out;
    logic [4:0] code;
    logic       tone_en;
    logic       sense_en;
    logic       cal_done;

    real rf_inp, rf_inn, rf_outp, rf_outn, rf_phase_deg;
    real vdd = 1.2;
    real vss = 0.0;
    real rf_hz = TONE_HZ;
    real gain_shift_db = 0.0;

    always #(PERIOD_NS / 2.0) clk = !clk;

    // calibration tone
    always @* begin
        rf_inp = tone_en === 1'b1 ? TONE_EMF_V : 0.0;
        rf_inn = -rf_inp;
    end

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

    kavga_model #(.PARAMS("")) channel (
        .rf_inp       (rf_inp),
        .rf_inn       (rf_inn),
        .rf_outp      (rf_outp),
        .rf_outn      (rf_outn),
        .rf_phase_deg (rf_phase_deg),
        .vdd          (vdd),
        .vss          (vss),
        .clk          (clk),
        .code         (code),
        .sense_en     (sense_en),
        .cmp_out      (cmp_out),
        .rf_hz        (rf_hz),
        .gain_shift_db(gain_shift_db)
    );

    // failure count
    int failures = 0;
    int checks = 0;

    function automatic void check(input bit ok, input string name, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (%0t)", name, what, $time);
        end
    endfunction

    // tone_en and sense_en rise and fall on the same edges
    task automatic expect_outputs(input string name, input string where, input logic [4:0] code_want,
                                  input logic enable_want, input logic done_want);
        check(code === code_want, name, $sformatf("%s: code %b, expected %b", where, code, code_want));
        check(tone_en === enable_want, name, $sformatf("%s: tone_en %b, expected %b", where, tone_en, enable_want));
        check(sense_en === enable_want, name,
              $sformatf("%s: sense_en %b, expected %b", where, sense_en, enable_want));
        check(cal_done === done_want, name, $sformatf("%s: cal_done %b, expected %b", where, cal_done, done_want));
    endtask

    // edges since reset release
    int release_edges = 0;
    int done_edge = 0;

    always @(posedge rst_n) begin
        release_edges = 0;
        done_edge = 0;
    end

    always @(posedge clk) release_edges++;

    always @(posedge cal_done) if (rst_n && done_edge == 0) done_edge = release_edges;

    // comparator decision, read after each falling edge
    logic decision;

    always @(negedge clk) #1 decision = cmp_out;

    // model gain at 30 GHz without shift
    real gain_table[32], balance_table[32];

    // the gain at which cmp_out flips, from the model's own flip ratio and port term
    task automatic read_gains();
        gain_shift_db = 0.0;
        #1;
        for (int c = 0; c < 32; c++) begin
            gain_table[c] = channel.gain_db(c, TONE_HZ);
            balance_table[c] = channel.flip_db + channel.term_db(c, TONE_HZ);
        end
    endtask

    // balance half a step above the target code's gain
    function automatic real shift_for(input int target);
        real step_db;

        step_db = target < 31 ? gain_table[target + 1] - gain_table[target] : gain_table[31] - gain_table[30];
        return balance_table[target] - gain_table[target] - step_db / 2.0;
    endfunction

    // the highest code whose gain is not above balance
    function automatic int predicted_code(input real shift_db);
        predicted_code = 0;
        for (int c = 0; c < 32; c++)
            if (gain_table[c] + shift_db <= balance_table[c]) predicted_code = c;
    endfunction

    // search, checked on each rising edge: two wake-up edges, the first trial, then a write every other edge
    localparam int FIRST_TRIAL_STEP = 2;
    localparam int LAST_WRITE_STEP = 12;

    int         step;
    logic [4:0] held;

    task automatic search_edge(input string name);
        int         bit_index;
        logic [4:0] want;

        if (step == 0) held = code;
        @(posedge clk);
        #1;
        if (step < FIRST_TRIAL_STEP) begin
            expect_outputs(name, $sformatf("wake-up edge %0d, code held", step + 1), held, 1'b1, 1'b0);
        end else if (step == FIRST_TRIAL_STEP) begin
            expect_outputs(name, "first trial", 5'b10000, 1'b1, 1'b0);
        end else if (step > LAST_WRITE_STEP) begin
            expect_outputs(name, $sformatf("hold %0d after the last write", step - LAST_WRITE_STEP), held, 1'b0, 1'b1);
        end else if (step % 2 == 1) begin
            expect_outputs(name, $sformatf("edge %0d of the search, no write", step), held, 1'b1, 1'b0);
        end else begin
            bit_index = (LAST_WRITE_STEP - step) / 2;
            want = decision === 1'b1 ? held & ~(5'b00001 << bit_index) : held;
            if (bit_index > 0) want |= 5'b00001 << (bit_index - 1);
            check(decision === 1'b0 || decision === 1'b1, name,
                  $sformatf("decision on bit %0d is %b", bit_index, decision));
            expect_outputs(name, $sformatf("write of bit %0d after decision %b", bit_index, decision), want,
                           bit_index > 0, bit_index == 0);
        end

        // follow the written code, so that one wrong write is reported once
        held = code;
        step++;
    endtask

    task automatic search_edges(input string name, input int count);
        repeat (count) search_edge(name);
    endtask

    task automatic finish_search(input string name, input int target);
        while (step < LAST_WRITE_STEP + 3) search_edge(name);
        check(code === target[4:0], name, $sformatf("settled code %b, predicted %b", code, target[4:0]));
    endtask

    task automatic check_done_edge(input string name);
        check(done_edge == DONE_EDGE, name,
              $sformatf("cal_done rose on edge %0d after reset release, expected %0d", done_edge, DONE_EDGE));
        check(done_edge > 0 && done_edge <= DONE_LIMIT, name,
              $sformatf("cal_done rose on edge %0d after reset release, limit %0d", done_edge, DONE_LIMIT));
    endtask

    // reset release: two edges of synchroniser fill, then the first active edge
    task automatic release_reset(input string name);
        @(posedge clk);
        #2 rst_n = 1'b1;
        for (int edge_index = 1; edge_index <= 2; edge_index++) begin
            @(posedge clk);
            #1 expect_outputs(name, $sformatf("edge %0d after reset release", edge_index), 5'b00000, 1'b0, 1'b0);
        end
        step = 0;
    endtask

    task automatic assert_reset(input string name);
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1 expect_outputs(name, "reset asserted", 5'b00000, 1'b0, 1'b0);
    endtask

    // code_in applied between edges, seen on code at the next rising edge
    task automatic apply_code(input string name, input logic [4:0] value);
        logic [4:0] previous;

        @(posedge clk);
        #2;
        previous = code;
        code_in = value;
        @(negedge clk);
        #1 check(code === previous, name, $sformatf("code %b moved to %b before a rising edge", previous, code));
        @(posedge clk);
        #1 expect_outputs(name, $sformatf("code_in %b after one edge", value), value, 1'b0, 1'b0);
    endtask

    // cases
    task automatic code_in_pass();
        string       name = "code_in_pass";
        logic [4:0]  values[10] = '{5'd31, 5'd0, 5'd21, 5'd10, 5'd1, 5'd30, 5'd16, 5'd15, 5'b01010, 5'b10101};

        assert_reset(name);
        cal_en = 1'b0;
        code_in = 5'b10110;
        release_reset(name);
        @(posedge clk);
        #1 expect_outputs(name, "first active edge with cal_en 0", 5'b10110, 1'b0, 1'b0);
        foreach (values[n]) apply_code(name, values[n]);
    endtask

    task automatic settle(input int target);
        string name;
        int    predicted;

        name = $sformatf("settle_%02d", target);
        assert_reset(name);
        gain_shift_db = shift_for(target);
        predicted = predicted_code(gain_shift_db);
        check(predicted == target, name, $sformatf("balance placed for code %0d predicts code %0d", target, predicted));
        cal_en = 1'b1;
        code_in = ~target[4:0];
        release_reset(name);
        search_edges(name, LAST_WRITE_STEP + 1);
        check_done_edge(name);
        finish_search(name, predicted);
    endtask

    task automatic cal_en_toggle();
        string name = "cal_en_toggle";

        assert_reset(name);
        gain_shift_db = shift_for(21);
        cal_en = 1'b1;
        code_in = 5'b00011;
        release_reset(name);
        search_edges(name, 5);

        // the search runs on through the two synchroniser edges
        #1 cal_en = 1'b0;
        search_edges(name, 2);
        @(posedge clk);
        #1 expect_outputs(name, "second edge after cal_en fell", 5'b00011, 1'b0, 1'b0);
        apply_code(name, 5'b11100);
        apply_code(name, 5'b00110);

        @(posedge clk);
        #2;
        gain_shift_db = shift_for(9);
        cal_en = 1'b1;
        for (int edge_index = 1; edge_index <= 2; edge_index++) begin
            @(posedge clk);
            #1 expect_outputs(name, $sformatf("edge %0d after cal_en rose", edge_index), 5'b00110, 1'b0, 1'b0);
        end
        step = 0;
        finish_search(name, predicted_code(gain_shift_db));
    endtask

    // cal_en low across two rising edges, then a new search
    task automatic cal_en_pulse();
        string name = "cal_en_pulse";

        assert_reset(name);
        gain_shift_db = shift_for(14);
        cal_en = 1'b1;
        code_in = 5'b01001;
        release_reset(name);
        search_edges(name, 7);
        #1 cal_en = 1'b0;
        search_edges(name, 2);
        #1 cal_en = 1'b1;
        gain_shift_db = shift_for(25);
        for (int edge_index = 3; edge_index <= 4; edge_index++) begin
            @(posedge clk);
            #1 expect_outputs(name, $sformatf("edge %0d after cal_en fell", edge_index), 5'b01001, 1'b0, 1'b0);
        end
        step = 0;
        finish_search(name, predicted_code(gain_shift_db));
    endtask

    task automatic reset_mid_search();
        string name = "reset_mid_search";

        assert_reset(name);
        gain_shift_db = shift_for(6);
        cal_en = 1'b1;
        code_in = 5'b11000;
        release_reset(name);
        search_edges(name, 6);

        // asserted away from any edge
        #6 rst_n = 1'b0;
        #1 expect_outputs(name, "reset asserted mid-search", 5'b00000, 1'b0, 1'b0);
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            @(posedge clk);
            #1 expect_outputs(name, $sformatf("edge %0d in reset", edge_index), 5'b00000, 1'b0, 1'b0);
        end

        gain_shift_db = shift_for(27);
        release_reset(name);
        search_edges(name, LAST_WRITE_STEP + 1);
        check_done_edge(name);
        finish_search(name, predicted_code(gain_shift_db));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        read_gains();
        repeat (3) @(posedge clk);

        code_in_pass();
        for (int target = 0; target < 32; target++) settle(target);
        cal_en_toggle();
        cal_en_pulse();
        reset_mid_search();

        $display("checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

    // a hung bench prints no figure
    initial begin
        #(TIMEOUT_NS);
        $fatal(1, "kavga_ctrl_tb: no result after %0.0f ns", TIMEOUT_NS);
    end

endmodule
