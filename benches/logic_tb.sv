// Self-checking testbench of cam_ctrl: a behavioural array behind the iso clamps, a header model and
// a reference model of the datasheet's rules, compared every cycle, with fixed-seed random traffic and
// directed wake and reset sequences.

`timescale 1ns/1ps

module logic_tb;

    localparam integer SEED = 1608;
    localparam integer CYCLES = 4000;
    localparam real    PGOOD_DELAY = 2.0;   // on to pgood in ns, inside t_wake
    localparam real    LATCH_WIDTH = 0.15;  // shortest low pulse on on that clears pgood, in ns
    localparam real    HOLD_DELAY = 0.7;    // cam_hold_delay in Icarus, in ns

    reg         clk = 1'b0;
    reg         clock_running = 1'b1;
    reg         rst_n = 1'b0;
    reg         search = 1'b0, force_all = 1'b0, write = 1'b0, sleep = 1'b0;
    reg  [14:0] key = 15'd0, data = 15'd0;
    reg  [3:0]  addr = 4'd0;
    reg  [15:0] m1 = 16'd0, m2 = 16'd0, m3 = 16'd0;
    // pgood starts unknown, so that the core's reset sees an edge when rst_n asserts
    reg         pgood;

    wire [15:0] match, en2, en3, wl;
    wire        match_valid, ready, asleep, drven, run, en1, wen, on, iso;
    wire [14:0] akey, wdata;

    cam_ctrl dut (
        .clk(clk), .rst_n(rst_n),
        .search(search), .key(key), .force_all(force_all), .write(write), .addr(addr), .data(data),
        .sleep(sleep), .match(match), .match_valid(match_valid), .ready(ready), .asleep(asleep),
        .m1(m1), .m2(m2), .m3(m3), .akey(akey), .drven(drven), .run(run), .en1(en1),
        .en2(en2), .en3(en3), .wl(wl), .wdata(wdata), .wen(wen),
        .pgood(pgood), .on(on), .iso(iso)
    );

    // The clock stops low.
    always #5 clk = clock_running ? !clk : 1'b0;

    // header
    // ctrl_switch latches pgood itself. The inertial delay stands for that latch: it swallows a low
    // pulse on on shorter than LATCH_WIDTH (the latch needs 0.11 ns at ss_cold on transistors), which
    // leaves both pgood and the rail alone. Once on has been seen high for pgood_delay with vddc up, the
    // detector sets pgood, and pgood holds until on is seen low. The detector is sampled off the clock's
    // grid, so it never races an edge.
    real       pgood_delay = PGOOD_DELAY;
    realtime   on_since = 0;
    reg        droop = 1'b0;
    wire       on_seen;
    assign #(LATCH_WIDTH) on_seen = on;
    always @(posedge on_seen) on_since = $realtime;
    initial begin
        #0.25;
        forever begin
            if (on_seen === 1'b1 && $realtime - on_since >= pgood_delay && !droop) pgood = 1'b1;
            #0.5;
        end
    end

    // switched rail
    // From on falling until pgood comes back, every core output floats.
    reg vddc_up = 1'b1;
    always @(negedge on_seen) begin
        pgood = 1'b0;
        if (vddc_up) begin
            vddc_up = 1'b0;
            force dut.akey = 15'bx;
            force dut.en1 = 1'bx;
            force dut.en2 = 16'bx;
            force dut.en3 = 16'bx;
            force dut.wl = 16'bx;
            force dut.wdata = 15'bx;
            force dut.wen = 1'bx;
            force dut.core_busy = 1'bx;
            force dut.core_match_valid = 1'bx;
            force dut.core_match = 16'bx;
        end
    end
    always @(posedge pgood)
        if (!vddc_up) begin
            vddc_up = 1'b1;
            release dut.akey;
            release dut.en1;
            release dut.en2;
            release dut.en3;
            release dut.wl;
            release dut.wdata;
            release dut.wen;
            release dut.core_busy;
            release dut.core_match_valid;
            release dut.core_match;
        end

    // array inputs behind the clamps
    wire        array_en1   = en1 & !iso;
    wire [15:0] array_en2   = en2 & {16{!iso}};
    wire [15:0] array_en3   = en3 & {16{!iso}};
    wire [14:0] array_key   = akey & {15{!iso}};
    wire [15:0] array_wl    = wl & {16{!iso}};
    wire [14:0] array_wdata = wdata & {15{!iso}};
    wire        array_wen   = wen & !iso;

    // behavioural array
    reg [14:0] stored [0:15];
    integer word;
    always @(negedge clk or posedge clk) begin
        // word lines open in the low half; the write lands before the next rising edge
        #4;
        for (word = 0; word < 16; word = word + 1)
            if (array_wl[word] && array_wen) stored[word] = array_wdata;
    end
    always @(*) begin
        for (word = 0; word < 16; word = word + 1) begin
            m1[word] = run && array_en1 && stored[word][4:0] == array_key[4:0];
            m2[word] = run && array_en2[word] && stored[word][9:5] == array_key[9:5];
            m3[word] = run && array_en3[word] && stored[word][14:10] == array_key[14:10];
        end
    end

    // reference model
    localparam AWAKE = 0, DRAIN = 1, ASLEEP = 2;
    integer    state;
    integer    reset_edges;              // edges taken with rst_n high, up to 2
    reg [14:0] model_words [0:15];
    reg [14:0] pending_key [0:3];        // searches taken 1, 2 and 3 edges ago
    reg        pending_valid [0:3];
    reg        pending_force [0:3];
    reg [15:0] expect_match;
    reg [14:0] model_key, model_wdata;   // key and data lines, which move only on their use
    reg        expect_valid;
    integer    failures = 0, checks = 0, reset_unknowns = 0;
    integer    index;

    // on falls with asleep and stays low for the hold delay at least
    wire model_asleep = state == ASLEEP;
    wire model_asleep_held;
    assign #(HOLD_DELAY) model_asleep_held = model_asleep;
    wire model_on = !(model_asleep && (sleep || !model_asleep_held));

    function [15:0] words_matching(input [14:0] probe, input integer segments);
        integer w;
        reg [14:0] mask;
        begin
            mask = segments == 1 ? 15'h001f : segments == 2 ? 15'h03ff : 15'h7fff;
            for (w = 0; w < 16; w = w + 1)
                words_matching[w] = (model_words[w] & mask) == (probe & mask);
        end
    endfunction

    task check(input condition, input [8*40-1:0] what);
        begin
            checks = checks + 1;
            if (!condition) begin
                failures = failures + 1;
                if (failures <= 20) $display("%t fail: %0s", $time, what);
            end
        end
    endtask

    task clear_pipeline;
        begin
            for (index = 0; index < 4; index = index + 1) begin
                pending_valid[index] = 1'b0;
                pending_force[index] = 1'b0;
                pending_key[index] = 15'd0;
            end
            expect_valid = 1'b0;
            expect_match = 16'd0;
        end
    endtask

    // rst_n asserts at once
    always @(negedge rst_n) begin
        state = ASLEEP;
        reset_edges = 0;
        clear_pipeline;
    end

    // the edge: the model decides what the controller takes
    reg reset_active, core_running, accept, take_search, take_write, in_flight, forced_now;
    task model_edge;
        begin
            reset_active = !rst_n || reset_edges < 2;
            core_running = !reset_active && pgood;
            in_flight = pending_valid[1] || pending_valid[2] || pending_valid[3];
            accept = !sleep && core_running;
            take_search = search && accept;
            take_write = write && !search && accept && state == AWAKE && !in_flight;

            if (core_running) begin
                if (take_search) model_key[4:0] = key[4:0];
                if (pending_valid[1] && (|words_matching(pending_key[1], 1) || pending_force[1] && state == AWAKE))
                    model_key[9:5] = pending_key[1][9:5];
                if (pending_valid[2] && (|words_matching(pending_key[2], 2) || pending_force[2] && state == AWAKE))
                    model_key[14:10] = pending_key[2][14:10];
                if (take_write) model_wdata = data;
            end

            expect_valid = pending_valid[3];
            expect_match = pending_valid[3] ? words_matching(pending_key[3], 3) : 16'd0;

            for (index = 3; index > 1; index = index - 1) begin
                pending_key[index] = pending_key[index - 1];
                pending_valid[index] = pending_valid[index - 1];
                pending_force[index] = pending_force[index - 1];
            end
            pending_key[1] = key;
            pending_valid[1] = take_search;
            pending_force[1] = take_search && force_all;
            if (!core_running) clear_pipeline;

            if (reset_active) state = ASLEEP;
            else case (state)
                AWAKE: if (sleep) state = DRAIN;
                DRAIN: if (!sleep) state = AWAKE;
                       else if (!in_flight) state = ASLEEP;
                default: if (accept) state = AWAKE;
            endcase

            if (take_write) model_words[addr] = data;
            if (rst_n && reset_edges < 2) reset_edges = reset_edges + 1;
        end
    endtask

    // between edges: compare
    reg [15:0] want_en2, want_en3;
    reg        want_core_rst_n;
    task compare;
        begin
            check(match_valid === expect_valid, "match_valid");
            check(match === expect_match, "match vector");
            check(asleep === (state == ASLEEP), "asleep");
            check(iso === (state == ASLEEP), "iso");
            check(on === model_on, "on");
            want_core_rst_n = rst_n && reset_edges >= 2 && pgood;
            check(dut.core_rst_n === want_core_rst_n, "core reset");
            check(ready === (state == AWAKE && !(pending_valid[1] || pending_valid[2] || pending_valid[3])), "ready");
            check(run === (state != ASLEEP) && drven === (state != ASLEEP), "run and drven");
            check(array_en1 === pending_valid[1], "en1");

            // a later segment is on only for words still matching, or for every word under force
            forced_now = state == AWAKE;
            want_en2 = pending_valid[2] ? (words_matching(pending_key[2], 1) | {16{pending_force[2] && forced_now}}) : 16'd0;
            want_en3 = pending_valid[3] ? (words_matching(pending_key[3], 2) | {16{pending_force[3] && forced_now}}) : 16'd0;
            check(array_en2 === want_en2, "en2");
            check(array_en3 === want_en3, "en3");
            if (state == ASLEEP)
                check(array_en1 === 1'b0 && array_en2 === 16'd0 && array_en3 === 16'd0 && array_wl === 16'd0
                      && array_wen === 1'b0, "array quiet in sleep");
            if (!want_core_rst_n) begin
                model_key = 15'd0;
                model_wdata = 15'd0;
            end
            if (state != ASLEEP) begin
                check(array_key === model_key, "key lines");
                check(array_wdata === model_wdata, "write data lines");
            end
            check(^{match, match_valid, ready, asleep, drven, run, on, iso, array_en1, array_en2, array_en3,
                    array_key, array_wl, array_wdata, array_wen} !== 1'bx, "no unknown at the outputs");
        end
    endtask

    task edge_and_compare;
        begin
            @(posedge clk);
            model_edge;
            #2;
            compare;
        end
    endtask

    // stimulus
    integer seed = SEED;
    integer cycle, choice, sleep_left, release_at, droop_left, step, step_ps;
    wire    write_stretch = (cycle / 50) % 4 == 3;
    reg [14:0] probe;

    // keys near stored words, so that one, two and three segments match
    task choose_probe(input integer flips);
        begin
            probe = model_words[$unsigned($random(seed)) % 16];
            for (index = flips; index > 0; index = index - 1)
                probe[$unsigned($random(seed)) % 15] = !probe[$unsigned($random(seed)) % 15];
        end
    endtask

    task search_for(input integer flips);
        begin
            choose_probe(flips);
            search = 1'b1;
            write = 1'b0;
            key = probe;
        end
    endtask

    task random_inputs;
        begin
            choice = $unsigned($random(seed)) % 100;
            search = 1'b0; write = 1'b0;
            choose_probe($unsigned($random(seed)) % 4);
            key = choice < 10 ? $random(seed) : probe;
            // one stretch in four is mostly writes, because a write is taken only with no search in flight
            if (write_stretch) begin
                if (choice < 15) search = 1'b1;
                else if (choice < 75) write = 1'b1;
                else if (choice < 80) begin search = 1'b1; write = 1'b1; end
            end else begin
                if (choice < 60) search = 1'b1;
                else if (choice < 75) write = 1'b1;
                else if (choice < 80) begin search = 1'b1; write = 1'b1; end
            end
            addr = $random(seed);
            data = $unsigned($random(seed)) % 3 == 0 ? probe : $random(seed);
            if ($unsigned($random(seed)) % 25 == 0) force_all = !force_all;

            // droop on a running vddc, which must change nothing
            if (droop_left > 0) droop_left = droop_left - 1;
            else if (state == AWAKE && $unsigned($random(seed)) % 50 == 0) droop_left = 1 + $unsigned($random(seed)) % 3;
            droop = droop_left > 0;

            // sleep episodes, released after 1 to 8 edges of entry, with pgood late by up to two edges
            if (sleep_left > 0) begin
                sleep_left = sleep_left - 1;
                sleep = sleep_left > 0;
                // a search on every release edge
                if (!sleep) begin
                    search = 1'b1;
                    write = 1'b0;
                end
            end else if ($unsigned($random(seed)) % 40 == 0) begin
                sleep_left = 1 + release_at;
                release_at = (release_at + 1) % 8;
                choice = $unsigned($random(seed)) % 6;
                pgood_delay = choice == 4 ? PGOOD_DELAY + 5.0 : choice == 5 ? PGOOD_DELAY + 10.0 : PGOOD_DELAY;
                sleep = 1'b1;
            end
        end
    endtask

    task quiet_inputs;
        begin
            search = 1'b0;
            write = 1'b0;
            droop = 1'b0;
            droop_left = 0;
            sleep_left = 0;
        end
    endtask

    task enter_sleep;
        begin
            step = 0;
            while (state != ASLEEP && step < 10) begin
                @(negedge clk);
                quiet_inputs;
                sleep = 1'b1;
                edge_and_compare;
                step = step + 1;
            end
            check(state == ASLEEP, "sleep entry completes");
        end
    endtask

    // searches on every edge until the macro has been awake for four edges
    task wake_with_searches;
        begin
            step = 0;
            while (step < 12) begin
                @(negedge clk);
                quiet_inputs;
                sleep = 1'b0;
                search_for(0);
                edge_and_compare;
                step = state == ASLEEP ? step + 1 : 12;
            end
            check(state == AWAKE, "wake");
            repeat (4) begin
                @(negedge clk);
                search_for($unsigned($random(seed)) % 3);
                edge_and_compare;
            end
        end
    endtask

    // pgood late after sleep release, with the clock running
    task late_pgood(input integer edges_late);
        begin
            enter_sleep;
            pgood_delay = PGOOD_DELAY + 5.0 * edges_late;
            @(negedge clk);
            quiet_inputs;
            sleep = 1'b0;
            search_for(0);
            edge_and_compare;
            check(asleep === 1'b1 && match_valid === 1'b0, "late pgood keeps the macro asleep");
            wake_with_searches;
            pgood_delay = PGOOD_DELAY;
        end
    endtask

    // Sleep is released with the clock stopped, and the first edge comes 4 ns later.
    task stopped_clock(input real delay);
        begin
            enter_sleep;
            @(negedge clk);
            clock_running = 1'b0;
            #21;
            compare;
            check(on === 1'b0 && dut.core_rst_n === 1'b0, "header open in sleep");
            pgood_delay = delay;
            quiet_inputs;
            sleep = 1'b0;
            search_for(0);
            #0.5;
            compare;
            check(on === 1'b1 && iso === 1'b1, "on rises at once");
            #0.5;
            clock_running = 1'b1;
            edge_and_compare;
            check(asleep === (delay > 4.0), "first edge wakes only after pgood");
            wake_with_searches;
            pgood_delay = PGOOD_DELAY;
        end
    endtask

    // Sleep is released a given delay after the edge on which asleep rises, then a search comes on every
    // edge until the macro is awake. Each search must come back right or be refused with asleep high.
    task release_on_entry(input real delay);
        begin
            step = 0;
            while (state != ASLEEP && step < 10) begin
                @(negedge clk);
                quiet_inputs;
                sleep = 1'b1;
                @(posedge clk);
                model_edge;
                if (state == ASLEEP) begin
                    #(delay) sleep = 1'b0;
                    #(2.0 - delay);
                end else
                    #2;
                compare;
                step = step + 1;
            end
            check(state == ASLEEP, "sleep entry completes");
            @(negedge clk);
            search_for(0);
            edge_and_compare;
            check(take_search ? asleep === 1'b0 : asleep === 1'b1 && match_valid === 1'b0,
                  "search after release on entry");
            wake_with_searches;
        end
    endtask

    // rst_n asserted in the low or the high half, asleep or with searches in flight, then a search
    task reset_then_search(input asleep_first, input high_half);
        begin
            if (asleep_first) enter_sleep;
            else wake_with_searches;
            if (high_half) #0.5;
            else begin
                @(negedge clk);
                #2.5;
            end
            rst_n = 1'b0;
            #0.5;
            compare;
            check(asleep === 1'b1 && match_valid === 1'b0 && dut.core_rst_n === 1'b0, "reset reaches both halves");
            if (!high_half) edge_and_compare;
            // released in the high half, clear of both edges
            rst_n = 1'b1;
            wake_with_searches;
        end
    endtask

    integer bit_index;
    reg [102:0] outputs;
    reg [10:0]  gated_clocks;
    initial begin
        for (index = 0; index < 16; index = index + 1) begin
            model_words[index] = 15'd0;
            stored[index] = 15'd0;
        end
        state = ASLEEP;
        reset_edges = 0;
        model_key = 15'd0;
        model_wdata = 15'd0;
        clear_pipeline;
        sleep_left = 0;
        release_at = 0;
        droop_left = 0;

        // reset test: two edges in reset, then every output must be known
        repeat (2) @(posedge clk);
        #1;
        outputs = {match, match_valid, ready, asleep, akey, drven, run, en1, en2, en3, wl, wdata, wen, iso, on};
        for (bit_index = 0; bit_index < 103; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) reset_unknowns = reset_unknowns + 1;
        check(asleep === 1'b1 && run === 1'b0 && drven === 1'b0, "reset leaves the macro asleep");
        gated_clocks = {dut.core.clk_control, dut.core.clk_key, dut.core.clk_hit1, dut.core.clk_mid,
                        dut.core.clk_stage3, dut.core.clk_top, dut.core.clk_match, dut.core.clk_write};
        check(^gated_clocks !== 1'bx, "gated clocks known in reset");

        // release in the high half; the model counts the synchroniser's two edges
        #1 rst_n = 1'b1;

        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            if (cycle % 200 == 100) begin
                case ((cycle / 200) % 6)
                    0: late_pgood(1 + (cycle / 1200) % 3);
                    1: stopped_clock(PGOOD_DELAY);
                    2: stopped_clock((cycle / 1200) % 2 ? 14.0 : 8.0);
                    3: reset_then_search(1'b1, (cycle / 1200) % 2);
                    4: reset_then_search(1'b0, (cycle / 1200) % 2);
                    default: reset_then_search(1'b0, !((cycle / 1200) % 2));
                endcase
            end
            @(negedge clk);
            random_inputs;
            edge_and_compare;
        end

        // sleep released 0 to 1000 ps after the entry edge, inside the hold delay and past it, with the
        // detector at its usual delay and an edge late
        wake_with_searches;
        for (choice = 0; choice < 2; choice = choice + 1) begin
            pgood_delay = choice ? PGOOD_DELAY + 10.0 : PGOOD_DELAY;
            for (step_ps = 0; step_ps <= 1000; step_ps = step_ps + 20)
                release_on_entry(step_ps / 1000.0);
        end
        pgood_delay = PGOOD_DELAY;

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
