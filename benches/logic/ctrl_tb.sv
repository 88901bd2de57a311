// syncpump_ctrl against a sequencing model
`timescale 1ns/1ps

module ctrl_tb;

    localparam int PERIOD = 50;
    localparam int FALL = PERIOD / 2;
    localparam int REPORT_EVERY = 20000;
    localparam int SHOWN_MISMATCHES = 10;
    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam int WAKE_CLOCKS = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic       trim_load = 1'b0;
    logic [1:0] test_mode = 2'b00;

    logic       active;
    logic       hold;
    logic [4:0] trim;
    logic       test_up;
    logic       test_dn;

    syncpump_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .trim_in   (trim_in),
        .trim_load (trim_load),
        .test_mode (test_mode),
        .active    (active),
        .hold      (hold),
        .trim      (trim),
        .test_up   (test_up),
        .test_dn   (test_dn)
    );

    // Model state
    logic       en_first;
    logic       en_second;
    logic [1:0] test_first;
    logic [1:0] test_second;
    logic       model_active;
    int         wake_clocks;
    logic [4:0] model_trim;
    logic       model_up;
    logic       model_dn;

    // hold is high until active has seen four clocks of an unbroken wake request
    wire model_hold = wake_clocks < WAKE_CLOCKS;
    wire request = en_second && test_second == 2'b00;
    wire standby = !model_active && model_hold;

    // Coverage counters
    int standby_cycles;
    int active_cycles;
    int up_cycles;
    int dn_cycles;
    int both_cycles;
    int wakes;
    int sleeps;
    int aborted_wakes;
    int tests_in_active;
    int trim_loads;
    int resets;
    int resets_in_sequence;

    int failures;
    int mismatches;
    int checks;

    // Sequencing model
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_first     <= 1'b0;
            en_second    <= 1'b0;
            test_first   <= 2'b00;
            test_second  <= 2'b00;
            model_active <= 1'b0;
            wake_clocks  <= 0;
            model_trim   <= TRIM_RESET;
            model_up     <= 1'b0;
            model_dn     <= 1'b0;
        end else begin
            en_first    <= en;
            en_second   <= en_first;
            test_first  <= test_mode;
            test_second <= test_first;

            // Sequence wake and sleep
            if (request) begin
                model_active <= 1'b1;
                if (model_active && wake_clocks < WAKE_CLOCKS)
                    wake_clocks <= wake_clocks + 1;
            end else begin
                wake_clocks <= 0;
                if (model_hold)
                    model_active <= 1'b0;
            end

            // Steer only from standby
            model_up <= test_second[0] && standby;
            model_dn <= test_second[1] && standby;

            if (trim_load)
                model_trim <= trim_in;
        end
    end

    // Count sequence events
    always @(posedge clk) begin
        if (rst_n) begin
            if (request && model_active && wake_clocks == WAKE_CLOCKS - 1)
                wakes++;
            if (!request && model_active && !model_hold)
                sleeps++;
            if (!request && model_active && model_hold)
                aborted_wakes++;
            if (test_second != 2'b00 && model_active && !model_hold)
                tests_in_active++;
            if (trim_load)
                trim_loads++;
        end
    end

    // Count modes
    task automatic count_mode();
        if (model_active && !model_hold)
            active_cycles++;
        else if (standby && model_up && model_dn)
            both_cycles++;
        else if (standby && model_up)
            up_cycles++;
        else if (standby && model_dn)
            dn_cycles++;
        else if (standby)
            standby_cycles++;
    endtask

    // Compare one output
    task automatic compare(string name, logic [4:0] seen, logic [4:0] expected, int cycle);
        checks++;
        if (seen !== expected) begin
            mismatches++;
            failures++;
            if (mismatches <= SHOWN_MISMATCHES)
                $display("ctrl_tb: cycle %0d at %0t: %s is %0d, the model has %0d", cycle, $time, name, seen, expected);
            else if (mismatches == SHOWN_MISMATCHES + 1)
                $display("ctrl_tb: further mismatches are counted but not shown");
        end
    endtask

    // Compare every output
    task automatic compare_all(int cycle);
        compare("active", {4'd0, active}, {4'd0, model_active}, cycle);
        compare("hold", {4'd0, hold}, {4'd0, model_hold}, cycle);
        compare("trim", trim, model_trim, cycle);
        compare("test_up", {4'd0, test_up}, {4'd0, model_up}, cycle);
        compare("test_dn", {4'd0, test_dn}, {4'd0, model_dn}, cycle);
    endtask

    // Random source
    logic [31:0] random_state;

    function automatic int unsigned draw(int unsigned range);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % range;
    endfunction

    function automatic int pick_between(int low, int high);
        return low + int'(draw(high - low + 1));
    endfunction

    // Choose how long en keeps its level
    // Dwells below eight clocks end inside the wake wait, so they give the aborted wakes.
    function automatic int en_dwell();
        int unsigned kind = draw(8);
        if (kind < 3)
            return pick_between(1, 8);
        else if (kind < 6)
            return pick_between(9, 40);
        else
            return pick_between(41, 200);
    endfunction

    function automatic logic in_sequence();
        return model_active || !model_hold || model_up || model_dn || test_second != 2'b00 || en_second;
    endfunction

    // Print coverage
    task automatic report_coverage(int cycle);
        $display("ctrl_tb: cycle %0d: standby %0d, active %0d, up-only %0d, dn-only %0d, both %0d cycles",
                 cycle, standby_cycles, active_cycles, up_cycles, dn_cycles, both_cycles);
        $display("ctrl_tb: cycle %0d: %0d wakes, %0d sleeps, %0d aborted wakes, %0d test requests in active, %0d trim loads, %0d resets (%0d in a sequence), %0d mismatches",
                 cycle, wakes, sleeps, aborted_wakes, tests_in_active, trim_loads, resets, resets_in_sequence, mismatches);
    endtask

    // Fail a class of events that never happened
    task automatic require(string name, int count);
        if (count == 0) begin
            failures++;
            $display("ctrl_tb: no %s happened", name);
        end
    endtask

    int unsigned seed;
    int cycles;
    int en_left;
    int test_left;
    int reset_left;
    int en_at;
    int test_at;
    int reset_fall_at;
    int reset_rise_at;
    logic [1:0] next_test;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 100000;
        $timeformat(-9, 0, " ns", 0);
        random_state = (seed * 32'h9E3779B9) ^ 32'h6D2B79F5;
        if (random_state == 0)
            random_state = 32'h1;
        $display("ctrl_tb: seed %0d, %0d cycles of %0d ns", seed, cycles, PERIOD);

        // Reset with the clock stopped low
        en_left = en_dwell();
        test_left = pick_between(20, 400);
        reset_left = -1;
        #5;
        rst_n = 1'b0;
        #(FALL - 5);
        rst_n = 1'b1;
        #(PERIOD - FALL);

        for (int cycle = 0; cycle < cycles; cycle++) begin
            // Plan the asynchronous changes of this cycle
            // Keep every change two nanoseconds clear of the rising edge, so the model samples the same values as the synchronisers.
            en_at = -1;
            test_at = -1;
            reset_fall_at = -1;
            reset_rise_at = -1;
            if (--en_left <= 0) begin
                en_at = pick_between(2, PERIOD - 3);
                en_left = en_dwell();
            end

            // Request a test mode, change it or drop it
            if (--test_left <= 0) begin
                test_at = pick_between(2, PERIOD - 3);
                if (test_mode == 2'b00) begin
                    next_test = 2'(pick_between(1, 3));
                    test_left = pick_between(1, 60);
                end else if (draw(4) == 0) begin
                    next_test = 2'(pick_between(1, 3));
                    test_left = pick_between(1, 30);
                end else begin
                    next_test = 2'b00;
                    test_left = pick_between(20, 400);
                end
            end

            // Pulse the reset now and then across zero to three rising edges
            if (reset_left > 0) begin
                reset_left--;
            end else if (reset_left == 0) begin
                reset_rise_at = pick_between(2, PERIOD - 3);
                reset_left = -1;
            end else if (draw(400) == 0) begin
                reset_fall_at = pick_between(2, PERIOD - 6);
                reset_left = int'(draw(4)) - 1;
                if (reset_left < 0)
                    reset_rise_at = pick_between(reset_fall_at + 2, PERIOD - 3);
            end

            // Rising edge, then one nanosecond steps to the next one
            clk = 1'b1;
            for (int at = 1; at < PERIOD; at++) begin
                #1;
                // Drive the synchronous inputs from the falling edge
                if (at == FALL) begin
                    clk = 1'b0;
                    trim_load = draw(8) == 0;
                    trim_in = 5'(draw(32));
                end
                if (at == en_at)
                    en = !en;
                if (at == test_at)
                    test_mode = next_test;
                if (at == reset_fall_at) begin
                    resets++;
                    if (in_sequence())
                        resets_in_sequence++;
                    rst_n = 1'b0;
                end
                if (at == reset_rise_at)
                    rst_n = 1'b1;

                // Check after a reset falls and before each rising edge
                if (at == reset_fall_at + 1 || at == PERIOD - 1)
                    compare_all(cycle);
            end
            count_mode();
            #1;

            if ((cycle + 1) % REPORT_EVERY == 0)
                report_coverage(cycle + 1);
        end

        // Check that every class of events happened
        if (cycles % REPORT_EVERY != 0)
            report_coverage(cycles);
        require("standby cycle", standby_cycles);
        require("active cycle", active_cycles);
        require("UP-only cycle", up_cycles);
        require("DN-only cycle", dn_cycles);
        require("cycle with both sources on", both_cycles);
        require("wake", wakes);
        require("sleep from active", sleeps);
        require("sleep during the wake wait", aborted_wakes);
        require("test request in active", tests_in_active);
        require("trim load", trim_loads);
        require("reset in a sequence", resets_in_sequence);
        $display("ctrl_tb: %0d comparisons, %0d mismatches", checks, mismatches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
