// syncpump_ctrl against the mode table
`timescale 1ns/1ps

module ctrl_tb;

    localparam int PERIOD = 50;
    localparam int FALL = PERIOD / 2;
    localparam int REPORT_EVERY = 20000;
    localparam int SHOWN_MISMATCHES = 10;
    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam int WAKE_CLOCKS = 4;
    localparam int MODE_SPACING = 8;
    // The datasheet's window for edge_mode at a wake: a change made in the clock after en's rise
    // (before the second rising edge after it), or earlier, is the mode of that wake's active period
    localparam int EDGE_WINDOW = 1;
    localparam int DIRECTED_ACTIVE_CLOCKS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic       trim_load = 1'b0;
    logic [1:0] test_mode = 2'b00;
    logic       edge_mode = 1'b0;

    logic       active;
    logic       hold;
    logic [4:0] trim;
    logic       test_up;
    logic       test_dn;
    logic       edge_rising;

    syncpump_ctrl dut (.*);

    // Mode pins as one request: {edge_mode, test_mode[1], test_mode[0]}
    wire [2:0] pins = {edge_mode, test_mode};

    // Model state
    // Each asynchronous pin passes two flip-flops. A mode is taken once two successive
    // synchronised samples agree, and until then the last agreed mode stands.
    logic       en_first;
    logic       en_second;
    logic [2:0] pins_first;
    logic [2:0] pins_second;
    logic [2:0] pins_previous;
    logic [2:0] agreed;
    logic       model_active;
    int         wake_clocks;
    logic [4:0] model_trim;
    logic [4:0] model_trim_waiting;
    logic       model_load_waiting;
    logic       model_up;
    logic       model_dn;
    logic       model_edge;

    wire [2:0] taken = pins_second == pins_previous ? pins_second : agreed;
    wire model_hold = wake_clocks < WAKE_CLOCKS;
    wire request = en_second && taken[1:0] == 2'b00;
    wire standby = !model_active && model_hold;
    // the clock edge at which hold falls
    wire model_release = request && model_active && wake_clocks == WAKE_CLOCKS - 1;

    // Coverage counters
    int standby_cycles;
    int active_cycles;
    int up_cycles;
    int dn_cycles;
    int both_cycles;
    int rising_cycles;
    int wakes;
    int sleeps;
    int aborted_wakes;
    int tests_in_active;
    int edge_requests_in_active;
    int trim_loads;
    int deferred_loads;
    int resets;
    int resets_in_sequence;
    int split_changes [3][2];
    int edge_loads_in_wait;
    int edge_requests_at_release;
    int releases_checked;
    int releases_after_late_edge;

    int failures;
    int mismatches;
    int violations;
    int checks;

    // Sequencing model
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_first           <= 1'b0;
            en_second          <= 1'b0;
            pins_first         <= 3'b000;
            pins_second        <= 3'b000;
            pins_previous      <= 3'b000;
            agreed             <= 3'b000;
            model_active       <= 1'b0;
            wake_clocks        <= 0;
            model_trim         <= TRIM_RESET;
            model_trim_waiting <= TRIM_RESET;
            model_load_waiting <= 1'b0;
            model_up           <= 1'b0;
            model_dn           <= 1'b0;
            model_edge         <= 1'b0;
        end else begin
            en_first      <= en;
            en_second     <= en_first;
            pins_first    <= pins;
            pins_second   <= pins_first;
            pins_previous <= pins_second;
            agreed        <= taken;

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

            // Steer only from standby. The edge mode follows the request while hold is high, in
            // standby and in the wake wait, but not on the clock at which hold falls.
            model_up <= taken[0] && standby;
            model_dn <= taken[1] && standby;
            if (model_hold && !model_release)
                model_edge <= taken[2];

            // Load trim only while hold is high, later loads waiting for it
            if (trim_load)
                model_trim_waiting <= trim_in;
            if (model_hold) begin
                model_load_waiting <= 1'b0;
                if (trim_load)
                    model_trim <= trim_in;
                else if (model_load_waiting)
                    model_trim <= model_trim_waiting;
            end else if (trim_load) begin
                model_load_waiting <= 1'b1;
            end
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
            if (taken[1:0] != 2'b00 && model_active && !model_hold)
                tests_in_active++;
            if (taken[2] != model_edge && model_active && !model_hold)
                edge_requests_in_active++;
            if (taken[2] != model_edge && model_active && model_hold && !model_release)
                edge_loads_in_wait++;
            if (taken[2] != model_edge && model_release)
                edge_requests_at_release++;
            if (trim_load)
                trim_loads++;
            if (trim_load && !model_hold)
                deferred_loads++;
        end
    end

    // Count modes
    task automatic count_mode();
        if (model_edge)
            rising_cycles++;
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
        compare("edge_rising", {4'd0, edge_rising}, {4'd0, model_edge}, cycle);
    endtask

    // Invariants of the mode table, independent of the model
    // Whenever the steering moves, it is off or one of the two last requested test modes, and
    // whenever the edge mode moves, it takes one of the two last requested edge modes, only while
    // hold is high and never on the clock edge at which hold falls. Trim never moves while hold is
    // low. Requests come at least MODE_SPACING clocks apart, so the older one has passed the
    // synchronisers.
    // The active period runs in the edge mode requested at the wake. When edge_mode has not moved
    // since the clock after en's rise (EDGE_WINDOW), EDGE equals the pin until hold rises again.
    logic [2:0] request_old;
    logic [2:0] request_new;
    logic       last_hold;
    logic       last_active;
    logic [4:0] last_trim;
    logic [1:0] last_steering;
    logic       last_edge;
    logic       invariants_armed;
    int         clock_index;
    int         en_rise_clock;
    int         edge_change_clock;
    logic       period_known;
    logic       period_edge;

    task automatic violation(string text, int cycle);
        violations++;
        failures++;
        if (violations <= SHOWN_MISMATCHES)
            $display("ctrl_tb: cycle %0d at %0t: %s", cycle, $time, text);
        else if (violations == SHOWN_MISMATCHES + 1)
            $display("ctrl_tb: further invariant violations are counted but not shown");
    endtask

    task automatic check_invariants(int cycle);
        logic [1:0] steering = {test_dn, test_up};
        if (invariants_armed) begin
            checks++;
            if (steering != last_steering && steering != 2'b00 && steering != request_old[1:0] && steering != request_new[1:0])
                violation($sformatf("steering moved to %b, neither requested mode %b nor %b", steering, request_old[1:0], request_new[1:0]), cycle);
            if (edge_rising != last_edge && edge_rising != request_old[2] && edge_rising != request_new[2])
                violation($sformatf("edge mode moved to %b, which was not requested", edge_rising), cycle);
            if (edge_rising != last_edge && !last_hold)
                violation($sformatf("edge mode moved to %b while hold was low", edge_rising), cycle);
            if (edge_rising != last_edge && last_hold && !hold)
                violation($sformatf("edge mode moved to %b on the clock edge at which hold fell", edge_rising), cycle);
            if (trim != last_trim && !last_hold)
                violation($sformatf("trim moved from %0d to %0d while hold was low", last_trim, trim), cycle);

            // The edge mode of the active period
            if (last_hold && !hold) begin
                period_known = edge_change_clock <= en_rise_clock + EDGE_WINDOW;
                period_edge = edge_mode;
                if (period_known)
                    releases_checked++;
                else
                    releases_after_late_edge++;
            end
            if (hold)
                period_known = 1'b0;
            if (period_known && edge_rising != period_edge)
                violation($sformatf("edge mode %b in the active period, the wake requested %b", edge_rising, period_edge), cycle);
        end else begin
            period_known = 1'b0;
        end
        last_hold = hold;
        last_active = active;
        last_trim = trim;
        last_steering = steering;
        last_edge = edge_rising;
        invariants_armed = 1'b1;
    endtask

    // Note the pins' changes for the request invariant
    task automatic note_en(logic level);
        if (level && !en)
            en_rise_clock = clock_index;
        en = level;
    endtask

    // A split change reaches the agreement stage as a whole change one clock later
    task automatic note_edge(logic level, logic split);
        if (level != edge_mode)
            edge_change_clock = split ? clock_index + 1 : clock_index;
    endtask

    // Released from reset, the synchronisers start from 0, as if en and edge_mode changed now
    task automatic note_reset_release();
        edge_change_clock = clock_index;
        if (en)
            en_rise_clock = clock_index;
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

    // Choose the next mode request
    // Most requests move one or two bits, so that pairs of bits often change together.
    function automatic logic [2:0] next_request(logic [2:0] now);
        logic [2:0] next;
        if (now[1:0] == 2'b00 && draw(2) == 0)
            next = {now[2], 2'(pick_between(1, 3))};
        else if (now[1:0] != 2'b00 && draw(2) == 0)
            next = {now[2], 2'b00};
        else
            next = now ^ 3'(pick_between(1, 7));
        return next;
    endfunction

    // Index of a pair of mode bits that both change
    function automatic int pair_index(int first, int second);
        return first + second - 1;
    endfunction

    // Directed cases of en and edge_mode
    // The expected mode comes from the request alone. A write up to two clocks after en's is the
    // mode of a wake from standby, and a later one waits for the next standby.
    int directed_cases;
    int directed_failures;
    int directed_releases_checked;

    task automatic directed_fail(string name, string text);
        directed_failures++;
        failures++;
        $display("ctrl_tb: directed %s: %s", name, text);
    endtask

    // One clock: rising edge, en and edge_mode changes at the given nanoseconds, checks before the next edge
    task automatic directed_clock(int en_at, logic en_level, int edge_at, logic edge_level);
        clk = 1'b1;
        for (int at = 1; at < PERIOD; at++) begin
            #1;
            if (at == FALL) begin
                clk = 1'b0;
                trim_load = 1'b0;
            end
            if (at == en_at)
                note_en(en_level);
            if (at == edge_at && edge_level != edge_mode) begin
                note_edge(edge_level, 1'b0);
                request_old = request_new;
                request_new = {edge_level, test_mode};
                edge_mode = edge_level;
            end
            if (at == PERIOD - 1) begin
                compare_all(clock_index);
                check_invariants(clock_index);
            end
        end
        #1;
        clock_index++;
    endtask

    task automatic directed_idle(int clocks);
        repeat (clocks)
            directed_clock(-1, 1'b0, -1, 1'b0);
    endtask

    // Reset in a clock, with en and edge_mode set while rst_n is low and held as it rises
    task automatic directed_reset(logic en_level, logic edge_level);
        clk = 1'b1;
        for (int at = 1; at < PERIOD; at++) begin
            #1;
            if (at == FALL)
                clk = 1'b0;
            if (at == 10) begin
                rst_n = 1'b0;
                invariants_armed = 1'b0;
            end
            if (at == 15) begin
                en = en_level;
                edge_mode = edge_level;
                test_mode = 2'b00;
                request_old = {edge_level, 2'b00};
                request_new = {edge_level, 2'b00};
            end
            if (at == 20) begin
                rst_n = 1'b1;
                note_reset_release();
            end
            if (at == PERIOD - 1) begin
                compare_all(clock_index);
                check_invariants(clock_index);
            end
        end
        #1;
        clock_index++;
    endtask

    // Run until hold falls, then check the active period's edge mode clock by clock
    task automatic directed_active(string name, logic expected);
        int waited = 0;
        while (hold && waited < 20) begin
            directed_idle(1);
            waited++;
        end
        if (hold) begin
            directed_fail(name, "hold never fell");
            return;
        end
        directed_releases_checked++;
        for (int clock = 0; clock < DIRECTED_ACTIVE_CLOCKS; clock++) begin
            if (hold || !active)
                directed_fail(name, "the active period ended early");
            if (edge_rising !== expected) begin
                directed_fail(name, $sformatf("EDGE %b in active clock %0d, the request was %b", edge_rising, clock, expected));
                break;
            end
            directed_idle(1);
        end
    endtask

    // Sleep, and check the edge mode in the standby that follows
    task automatic directed_sleep(string name, logic expected);
        directed_clock(10, 1'b0, -1, 1'b0);
        directed_idle(10);
        if (!hold || active)
            directed_fail(name, "not in standby after the sleep");
        if (edge_rising !== expected)
            directed_fail(name, $sformatf("EDGE %b in the standby after the sleep, the request was %b", edge_rising, expected));
    endtask

    // One case: en rises at (en_clock, en_at) and edge_mode moves to new_mode at (edge_clock, edge_at)
    task automatic directed_case(string relation, logic new_mode, int en_clock, int en_at, int edge_clock, int edge_at,
                                 logic taken_in_wake);
        string name = $sformatf("%s, edge_mode %0b to %0b", relation, !new_mode, new_mode);
        int last_clock = en_clock > edge_clock ? en_clock : edge_clock;
        directed_cases++;
        directed_reset(1'b0, !new_mode);
        directed_idle(8);
        if (edge_rising !== !new_mode || !hold || active)
            directed_fail(name, $sformatf("standby before the case has EDGE %b, hold %b, active %b", edge_rising, hold, active));
        for (int clock = 0; clock <= last_clock; clock++)
            directed_clock(clock == en_clock ? en_at : -1, 1'b1, clock == edge_clock ? edge_at : -1, new_mode);
        directed_active(name, taken_in_wake ? new_mode : !new_mode);
        directed_sleep(name, new_mode);
    endtask

    // Strapped: en and edge_mode held while rst_n rises, after an active period in the other mode
    task automatic directed_strap(logic new_mode);
        string name = $sformatf("strapped at reset, edge_mode %0b after an active period in %0b", new_mode, !new_mode);
        directed_cases++;
        directed_reset(1'b0, !new_mode);
        directed_idle(8);
        directed_clock(10, 1'b1, -1, 1'b0);
        directed_active(name, !new_mode);
        directed_reset(1'b1, new_mode);
        directed_active(name, new_mode);
        directed_sleep(name, new_mode);
    endtask

    task automatic directed_all();
        logic new_mode;
        for (int way = 0; way < 2; way++) begin
            new_mode = way == 0;
            directed_case("same clock, same instant", new_mode, 0, 10, 0, 10, 1'b1);
            directed_case("same clock, en early", new_mode, 0, 3, 0, 47, 1'b1);
            directed_case("same clock, edge_mode early", new_mode, 0, 47, 0, 3, 1'b1);
            directed_case("en a clock ahead", new_mode, 0, 25, 1, 25, 1'b1);
            directed_case("en a clock ahead, 5 ns apart", new_mode, 0, 47, 1, 2, 1'b1);
            directed_case("en a clock ahead, 95 ns apart", new_mode, 0, 3, 1, 47, 1'b1);
            directed_case("edge_mode a clock ahead", new_mode, 1, 25, 0, 25, 1'b1);
            directed_case("edge_mode a clock ahead, 5 ns apart", new_mode, 1, 2, 0, 47, 1'b1);
            directed_case("edge_mode a clock ahead, 95 ns apart", new_mode, 1, 47, 0, 3, 1'b1);
            directed_case("edge_mode two clocks after en", new_mode, 0, 3, 2, 47, 1'b1);
            directed_case("edge_mode three clocks after en, reaching the logic as hold falls", new_mode, 0, 47, 3, 3, 1'b0);
            directed_case("edge_mode four clocks after en", new_mode, 0, 25, 4, 25, 1'b0);
            directed_strap(new_mode);
        end
        $display("ctrl_tb: directed en and edge_mode cases: %0d cases, %0d releases checked, %0d failures",
                 directed_cases, directed_releases_checked, directed_failures);
    endtask

    function automatic logic in_sequence();
        return model_active || !model_hold || model_up || model_dn || pins_second != 3'b000 || en_second;
    endfunction

    // Print coverage
    task automatic report_coverage(int cycle);
        $display("ctrl_tb: cycle %0d: standby %0d, active %0d, up-only %0d, dn-only %0d, both %0d, rising-edge mode %0d cycles",
                 cycle, standby_cycles, active_cycles, up_cycles, dn_cycles, both_cycles, rising_cycles);
        $display("ctrl_tb: cycle %0d: %0d wakes, %0d sleeps, %0d aborted wakes, %0d test and %0d edge requests in active, %0d trim loads (%0d while hold was low), %0d resets (%0d in a sequence)",
                 cycle, wakes, sleeps, aborted_wakes, tests_in_active, edge_requests_in_active, trim_loads, deferred_loads, resets, resets_in_sequence);
        $display("ctrl_tb: cycle %0d: %0d edge loads in the wake wait, %0d edge requests reaching the logic as hold fell, %0d active periods checked against the request at wake, %0d after a late edge_mode change",
                 cycle, edge_loads_in_wait, edge_requests_at_release, releases_checked, releases_after_late_edge);
        $display("ctrl_tb: cycle %0d: bits changed 1 ns apart across an edge: test 0 and 1 %0d and %0d, test 0 and edge %0d and %0d, test 1 and edge %0d and %0d; %0d mismatches, %0d invariant violations",
                 cycle, split_changes[0][0], split_changes[0][1], split_changes[1][0], split_changes[1][1],
                 split_changes[2][0], split_changes[2][1], mismatches, violations);
    endtask

    // Fail a class of events that never happened
    task automatic require(string name, int count);
        if (count == 0) begin
            failures++;
            $display("ctrl_tb: no %s happened", name);
        end
    endtask

    // Change the mode pins with each pair of changing bits 1 ns apart across the rising edge
    // The first bit moves 0.5 ns before the edge and the rest 0.5 ns after it.
    task automatic split_change(logic [2:0] next);
        logic [2:0] changing = pins ^ next;
        int bits [3];
        int count = 0;
        int first;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (changing[bit_index])
                bits[count++] = bit_index;
        first = bits[draw(count)];
        for (int other = 0; other < count; other++)
            if (bits[other] != first)
                split_changes[pair_index(first < bits[other] ? first : bits[other], first < bits[other] ? bits[other] : first)][first > bits[other]]++;
        fork
            begin
                #0.5;
                if (first == 2)
                    edge_mode = next[2];
                else
                    test_mode[first] = next[first];
                #1;
                {edge_mode, test_mode} = next;
            end
        join_none
    endtask

    int unsigned seed;
    int cycles;
    int en_left;
    int mode_left;
    int reset_left;
    int en_at;
    int mode_at;
    int reset_fall_at;
    int reset_rise_at;
    logic [2:0] planned;
    logic split_planned;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 100000;
        $timeformat(-9, 1, " ns", 0);
        random_state = (seed * 32'h9E3779B9) ^ 32'h6D2B79F5;
        if (random_state == 0)
            random_state = 32'h1;
        $display("ctrl_tb: seed %0d, %0d cycles of %0d ns", seed, cycles, PERIOD);
        request_old = 3'b000;
        request_new = 3'b000;
        invariants_armed = 1'b0;
        period_known = 1'b0;
        clock_index = 0;
        en_rise_clock = 0;
        edge_change_clock = 0;

        // Run the directed cases, which draw no random numbers
        directed_all();
        en = 1'b0;
        edge_mode = 1'b0;
        test_mode = 2'b00;
        request_old = 3'b000;
        request_new = 3'b000;
        invariants_armed = 1'b0;
        period_known = 1'b0;
        // Clear the coverage for the random part
        releases_checked = 0;
        releases_after_late_edge = 0;
        edge_loads_in_wait = 0;
        edge_requests_at_release = 0;
        wakes = 0;
        sleeps = 0;
        aborted_wakes = 0;
        tests_in_active = 0;
        edge_requests_in_active = 0;
        trim_loads = 0;
        deferred_loads = 0;

        // Reset with the clock stopped low
        en_left = en_dwell();
        mode_left = pick_between(20, 400);
        reset_left = -1;
        #5;
        rst_n = 1'b0;
        #(FALL - 5);
        rst_n = 1'b1;
        note_reset_release();
        #(PERIOD - FALL);

        for (int cycle = 0; cycle < cycles; cycle++) begin
            // Plan the asynchronous changes of this cycle
            // Whole changes keep two nanoseconds clear of the rising edge. Split ones straddle it.
            en_at = -1;
            mode_at = -1;
            reset_fall_at = -1;
            reset_rise_at = -1;
            if (--en_left <= 0) begin
                en_at = pick_between(2, PERIOD - 3);
                en_left = en_dwell();
            end

            // Request another mode
            if (--mode_left <= 0) begin
                planned = next_request(pins);
                split_planned = $countones(planned ^ pins) > 1 && draw(2) == 0;
                mode_at = split_planned ? PERIOD - 1 : pick_between(2, PERIOD - 3);
                if (planned[1:0] != 2'b00)
                    mode_left = pick_between(MODE_SPACING, 60);
                else
                    mode_left = pick_between(MODE_SPACING, 400);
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
                    note_en(!en);
                if (at == reset_fall_at) begin
                    resets++;
                    if (in_sequence())
                        resets_in_sequence++;
                    rst_n = 1'b0;
                    invariants_armed = 1'b0;
                end
                if (at == reset_rise_at) begin
                    rst_n = 1'b1;
                    note_reset_release();
                end

                // Check after a reset falls and before each rising edge
                if (at == reset_fall_at + 1 || at == PERIOD - 1)
                    compare_all(cycle);
                if (at == PERIOD - 1)
                    check_invariants(cycle);

                // Change the mode pins after the checks
                if (at == mode_at) begin
                    note_edge(planned[2], split_planned);
                    request_old = request_new;
                    request_new = planned;
                    if (split_planned)
                        split_change(planned);
                    else
                        {edge_mode, test_mode} = planned;
                end
            end
            count_mode();
            #1;
            clock_index++;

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
        require("cycle in the rising-edge mode", rising_cycles);
        require("wake", wakes);
        require("sleep from active", sleeps);
        require("sleep during the wake wait", aborted_wakes);
        require("test request in active", tests_in_active);
        require("edge request in active", edge_requests_in_active);
        require("trim load", trim_loads);
        require("trim load while hold was low", deferred_loads);
        require("reset in a sequence", resets_in_sequence);
        require("edge load in the wake wait", edge_loads_in_wait);
        require("active period checked against the request at wake", releases_checked);
        require("active period after an edge_mode change late in the wake", releases_after_late_edge);
        for (int pair = 0; pair < 3; pair++)
            for (int order = 0; order < 2; order++)
                require($sformatf("split change of pair %0d in order %0d", pair, order), split_changes[pair][order]);
        $display("ctrl_tb: %0d comparisons, %0d mismatches, %0d invariant violations", checks, mismatches, violations);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
