// Self-checking bench of cam_ctrl around a reference model of the macro's behaviour.
//
// A behavioural array answers the controller's segment enables from its own copy of the stored words,
// and a reference model restates the rules of the datasheet (search and write acceptance, the three-
// cycle latency, segment enables, force, sleep entry and wake) cycle by cycle. Every cycle the bench
// compares the controller's user outputs and segment enables with the model. Random traffic with a
// fixed seed covers writes beside searches, force switched mid-stream and through sleep entry, and sleep
// released on every edge of its entry.

`timescale 1ns/1ps

module logic_tb;

    localparam integer SEED = 1608;
    localparam integer CYCLES = 4000;

    reg         clk = 1'b0;
    reg         rst_n = 1'b0;
    reg         search = 1'b0, force_all = 1'b0, write = 1'b0, sleep = 1'b0;
    reg  [14:0] key = 15'd0, data = 15'd0;
    reg  [3:0]  addr = 4'd0;
    reg  [15:0] m1 = 16'd0, m2 = 16'd0, m3 = 16'd0;

    wire [15:0] match, en2, en3, wl;
    wire        match_valid, ready, asleep, drven, run, en1, wen;
    wire [14:0] akey, wdata;

    cam_ctrl dut (
        .clk(clk), .rst_n(rst_n),
        .search(search), .key(key), .force_all(force_all), .write(write), .addr(addr), .data(data),
        .sleep(sleep), .match(match), .match_valid(match_valid), .ready(ready), .asleep(asleep),
        .m1(m1), .m2(m2), .m3(m3), .akey(akey), .drven(drven), .run(run), .en1(en1),
        .en2(en2), .en3(en3), .wl(wl), .wdata(wdata), .wen(wen)
    );

    always #5 clk = !clk;

    // behavioural array
    reg [14:0] stored [0:15];
    integer word;
    always @(negedge clk or posedge clk) begin
        // word lines open in the low half; the write lands before the next rising edge
        #4;
        for (word = 0; word < 16; word = word + 1)
            if (wl[word] && wen) stored[word] = wdata;
    end
    always @(*) begin
        for (word = 0; word < 16; word = word + 1) begin
            m1[word] = en1 && stored[word][4:0] == akey[4:0];
            m2[word] = en2[word] && stored[word][9:5] == akey[9:5];
            m3[word] = en3[word] && stored[word][14:10] == akey[14:10];
        end
    end

    // reference model
    localparam AWAKE = 0, DRAIN = 1, ASLEEP = 2;
    integer    state;
    reg [14:0] model_words [0:15];
    reg [14:0] pending_key [0:3];        // searches taken 1, 2 and 3 edges ago
    reg        pending_valid [0:3];
    reg        pending_force [0:3];
    reg [15:0] expect_match;
    reg        expect_valid;
    integer    failures = 0, checks = 0, reset_unknowns = 0;
    integer    index;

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

    // the edge: the model decides what the controller takes
    reg take_search, take_write, in_flight, forced_now;
    task model_edge;
        begin
            in_flight = pending_valid[1] || pending_valid[2] || pending_valid[3];
            take_search = search && !sleep;
            take_write = write && !search && !sleep && state == AWAKE && !in_flight;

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

            case (state)
                AWAKE: if (sleep) state = DRAIN;
                DRAIN: if (!sleep) state = AWAKE;
                       else if (!in_flight) state = ASLEEP;
                default: if (!sleep) state = AWAKE;
            endcase

            if (take_write) model_words[addr] = data;
        end
    endtask

    // after the edge: compare
    reg [15:0] want_en2, want_en3;
    task compare;
        begin
            check(match_valid === expect_valid, "match_valid");
            if (expect_valid) check(match === expect_match, "match vector");
            check(asleep === (state == ASLEEP), "asleep");
            check(ready === (state == AWAKE && !(pending_valid[1] || pending_valid[2] || pending_valid[3])), "ready");
            check(en1 === pending_valid[1], "en1");

            // a later segment is on only for words still matching, or for every word under force
            forced_now = state == AWAKE;
            want_en2 = pending_valid[2] ? (words_matching(pending_key[2], 1) | {16{pending_force[2] && forced_now}}) : 16'd0;
            want_en3 = pending_valid[3] ? (words_matching(pending_key[3], 2) | {16{pending_force[3] && forced_now}}) : 16'd0;
            check(en2 === want_en2, "en2");
            check(en3 === want_en3, "en3");
            if (state == ASLEEP) check(!drven && !run && !en1 && en2 == 0 && en3 == 0, "array quiet in sleep");
            if (pending_valid[1]) check(akey[4:0] === pending_key[1][4:0], "segment one key");
        end
    endtask

    // stimulus
    integer seed = SEED;
    integer cycle, choice, sleep_left, release_at;
    reg [14:0] probe;

    task random_inputs;
        begin
            choice = $unsigned($random(seed)) % 100;
            search = 1'b0; write = 1'b0;
            probe = model_words[$unsigned($random(seed)) % 16];
            // keys near stored words, so that one, two and three segments match
            for (index = $unsigned($random(seed)) % 4; index > 0; index = index - 1)
                probe[$unsigned($random(seed)) % 15] = !probe[$unsigned($random(seed)) % 15];
            key = choice < 10 ? $random(seed) : probe;
            if (choice < 60) search = 1'b1;
            else if (choice < 75) write = 1'b1;
            else if (choice < 80) begin search = 1'b1; write = 1'b1; end
            addr = $random(seed);
            data = $unsigned($random(seed)) % 3 == 0 ? probe : $random(seed);
            if ($unsigned($random(seed)) % 25 == 0) force_all = !force_all;

            // sleep episodes, released after 1 to 8 edges of entry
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
                sleep = 1'b1;
            end
        end
    endtask

    integer bit_index;
    reg [100:0] outputs;
    initial begin
        for (index = 0; index < 16; index = index + 1) begin
            model_words[index] = 15'd0;
            stored[index] = 15'd0;
        end
        for (index = 0; index < 4; index = index + 1) begin
            pending_valid[index] = 1'b0;
            pending_force[index] = 1'b0;
            pending_key[index] = 15'd0;
        end
        state = ASLEEP;
        sleep_left = 0;
        release_at = 0;

        // reset test: two edges in reset, then every output must be known
        repeat (2) @(posedge clk);
        #1;
        outputs = {match, match_valid, ready, asleep, akey, drven, run, en1, en2, en3, wl, wdata, wen};
        for (bit_index = 0; bit_index < 101; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) reset_unknowns = reset_unknowns + 1;
        check(asleep === 1'b1 && run === 1'b0 && drven === 1'b0, "reset leaves the macro asleep");

        // release on a falling edge; the synchroniser takes two rising edges
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk); @(posedge clk);

        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            @(negedge clk);
            random_inputs;
            @(posedge clk);
            model_edge;
            #2;
            compare;
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
