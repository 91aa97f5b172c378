// dtf_decoder testbench
`timescale 1ns / 1ps

module dtf_decoder_tb;

    localparam real HALF_PERIOD = 1.0;
    localparam real DRIVE_DELAY = 0.5;
    localparam real CHECK_DELAY = 0.2;
    localparam int RANDOM_CYCLES = 20000;
    localparam int RESET_ODDS = 64;
    localparam int REPORTED_FAILURES = 20;

    logic clk;
    logic rst_n;
    logic [5:1][2:0] code;
    logic [2:0] term;
    logic test_en;
    logic [2:0] test_sel;
    wire [5:1][2:0] steer;
    wire [2:0] term_set;

    int seed = 1965;
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int resets = 0;

    dtf_decoder dut (
        .clk(clk),
        .rst_n(rst_n),
        .code1(code[1]),
        .code2(code[2]),
        .code3(code[3]),
        .code4(code[4]),
        .code5(code[5]),
        .term(term),
        .test_en(test_en),
        .test_sel(test_sel),
        .steer1(steer[1]),
        .steer2(steer[2]),
        .steer3(steer[3]),
        .steer4(steer[4]),
        .steer5(steer[5]),
        .term_set(term_set)
    );

    // Reference model

    logic [5:1][2:0] expected_steer;
    logic [2:0] expected_term;
    bit model_started = 0;

    // Clear the model's registers, as the asynchronous reset does
    function automatic void model_reset();
        expected_steer = '0;
        expected_term = '0;
        model_started = 1;
    endfunction

    // Advance the model by one rising clock edge
    function automatic void model_clock();
        logic [2:0] active;
        if (!model_started || rst_n !== 1'b1)
            return;
        // test_sel 0, 6 and 7 name no tap, so every tap is muted
        active = (test_en === 1'b1) ? test_sel : 3'd0;
        for (int position = 1; position <= 5; position++) begin
            if (test_en === 1'b0 || active == position)
                expected_steer[position] = code[position];
            else
                expected_steer[position] = 3'd0;
        end
        expected_term = term;
    endfunction

    // Comparison

    function automatic void compare(string name, logic [2:0] actual, logic [2:0] wanted, string label);
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if ($isunknown(actual[bit_index]))
                unknown_outputs++;
        if (actual !== wanted) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("logic: FAIL at %0.2f ns after %s: %s is %b, expected %b (test_en %b, test_sel %0d)",
                         $realtime, label, name, actual, wanted, test_en, test_sel);
        end
    endfunction

    function automatic void check(string label);
        if (!model_started)
            return;
        checks++;
        for (int position = 1; position <= 5; position++)
            compare($sformatf("steer%0d", position), steer[position], expected_steer[position], label);
        compare("term_set", term_set, expected_term, label);
    endfunction

    // Clock edges, each checked before the inputs move

    always @(posedge clk) begin
        model_clock();
        #(CHECK_DELAY) check("clock edge");
    end

    // Stimulus helpers

    task automatic run_clock();
        clk = 1'b0;
        forever #(HALF_PERIOD) clk = ~clk;
    endtask

    // Wait for the next rising edge, then for the point where inputs change
    task automatic next_cycle(int cycles = 1);
        repeat (cycles) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    task automatic assert_reset(string label);
        rst_n = 1'b0;
        resets++;
        model_reset();
        #(CHECK_DELAY) check(label);
    endtask

    task automatic release_reset(string label);
        rst_n = 1'b1;
        #(CHECK_DELAY) check(label);
    endtask

    task automatic set_codes(int first, int second, int third, int fourth, int fifth);
        code[1] = first;
        code[2] = second;
        code[3] = third;
        code[4] = fourth;
        code[5] = fifth;
    endtask

    task automatic set_test(logic enable, int select);
        test_en = enable;
        test_sel = select;
    endtask

    // Assert reset within a cycle, hold it over one or more clock edges and release it within
    // another. Both delays keep each reset edge and its check clear of the clock edges.
    task automatic reset_pulse(string state, int held_edges = 1, real assert_delay = 0.5, real release_delay = 1.0);
        #(assert_delay);
        assert_reset({"reset asserted ", state});
        repeat (held_edges) @(posedge clk);
        #(release_delay);
        release_reset({"reset released ", state});
        next_cycle();
    endtask

    task automatic random_inputs();
        for (int position = 1; position <= 5; position++)
            code[position] = $random(seed);
        term = $random(seed);
        test_en = $random(seed);
        test_sel = $random(seed);
    endtask

    // Sequences

    initial begin
        // Start with every input unknown, and show that the reset alone clears the outputs
        clk = 1'bx;
        rst_n = 1'bx;
        code = 'x;
        term = 'x;
        test_en = 1'bx;
        test_sel = 'x;
        #3;
        assert_reset("reset from power-up");
        #1;
        fork
            run_clock();
        join_none
        next_cycle(3);

        $display("logic: idle");
        set_codes(0, 0, 0, 0, 0);
        term = 0;
        set_test(0, 0);
        #(HALF_PERIOD - DRIVE_DELAY);
        release_reset("first reset released");
        next_cycle(2);
        reset_pulse("when idle");

        $display("logic: codes loaded");
        set_codes(3, 5, 6, 7, 1);
        term = 5;
        next_cycle(2);
        reset_pulse("with codes loaded", 3);
        next_cycle();

        $display("logic: test mode on each tap");
        for (int position = 1; position <= 5; position++) begin
            set_codes(7, 6, 5, 4, 3);
            set_test(1, position);
            next_cycle(2);
            reset_pulse($sformatf("in test mode on tap %0d", position));
        end
        set_test(0, 0);

        $display("logic: reset while codes change");
        set_codes(1, 2, 3, 4, 5);
        next_cycle();
        set_codes(6, 7, 1, 2, 3);
        term = 2;
        assert_reset("reset asserted as codes change");
        next_cycle();
        set_codes(4, 4, 4, 4, 4);
        #(HALF_PERIOD - DRIVE_DELAY);
        release_reset("reset released after codes changed");
        next_cycle();
        // Assert reset just after the edge that loads new codes
        set_codes(7, 7, 7, 7, 7);
        @(posedge clk);
        #(CHECK_DELAY / 4);
        assert_reset("reset asserted just after a load");
        #(HALF_PERIOD);
        release_reset("reset released after a load");
        next_cycle(2);

        $display("logic: every test_sel with test_en low and high");
        for (int enable = 0; enable <= 1; enable++)
            for (int select = 0; select <= 7; select++) begin
                set_codes(2, 3, 4, 5, 6);
                set_test(enable, select);
                next_cycle();
                set_codes(7, 7, 7, 7, 7);
                next_cycle();
            end

        $display("logic: codes change while test mode toggles");
        for (int cycle = 0; cycle < 64; cycle++) begin
            set_codes(cycle % 8, (cycle + 3) % 8, (cycle * 3) % 8, (cycle + 5) % 8, (63 - cycle) % 8);
            set_test(cycle % 2, cycle / 8);
            next_cycle();
        end

        $display("logic: term changes");
        for (int value = 0; value < 16; value++) begin
            term = value % 8;
            set_test(value / 8, value % 8);
            next_cycle();
        end

        $display("logic: %0d random cycles", RANDOM_CYCLES);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            random_inputs();
            if ($unsigned($random(seed)) % RESET_ODDS == 0)
                reset_pulse("in the random run", 1 + $unsigned($random(seed)) % 3,
                            0.1 + 0.1 * ($unsigned($random(seed)) % 12), 0.3 + 0.1 * ($unsigned($random(seed)) % 15));
            else
                next_cycle();
        end

        $display("logic: %0d resets asserted", resets);
        $display("logic: checks = %0d", checks);
        $display("logic: failures = %0d", failures);
        $display("logic: unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #((RANDOM_CYCLES * 2 + 5000) * 2 * HALF_PERIOD);
        $fatal(1, "logic: the testbench did not finish");
    end

endmodule
