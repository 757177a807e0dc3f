// Controller of the cam16x15 macro.
//
// We run a three-stage search pipeline: a search taken at edge n drives key bits 4:0 and en1 during
// cycle n, key bits 9:5 and en2 = hit1 during n+1, key bits 14:10 and en3 = hit2 during n+2, and
// registers match = m3 & hit2 at n+3. force travels with its search and switches segments two and
// three on for every word in that search's own cycles only. A small sequencer puts the array to sleep
// once the pipeline has drained, and wakes it on the first edge that samples sleep low.

`timescale 1ns/1ps

module cam_ctrl (
    input  wire        clk,
    input  wire        rst_n,

    // user side
    input  wire        search,
    input  wire [14:0] key,
    input  wire        force_all,   // force (a reserved word in Verilog)
    input  wire        write,
    input  wire [3:0]  addr,
    input  wire [14:0] data,
    input  wire        sleep,
    output reg  [15:0] match,
    output reg         match_valid,
    output wire        ready,
    output reg         asleep,

    // array side
    input  wire [15:0] m1,
    input  wire [15:0] m2,
    input  wire [15:0] m3,
    output reg  [14:0] akey,
    output reg         drven,
    output reg         run,
    output reg         en1,
    output wire [15:0] en2,
    output wire [15:0] en3,
    output wire [15:0] wl,
    output reg  [14:0] wdata,
    output reg         wen
);

    // reset: asserted at once, released on a clock edge
    reg [1:0] reset_sync;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire reset_n = reset_sync[1];
    wire reset = !reset_n;

    localparam AWAKE = 2'd0, DRAIN = 2'd1, SLEEP = 2'd2;
    reg [1:0] state;

    reg        force1, force2, force3;
    reg        valid2, valid3;
    reg [4:0]  key_mid, key_top, key_top2;
    reg [15:0] hit1, hit2;
    reg [3:0]  write_addr;

    wire in_flight = en1 | valid2 | valid3;
    wire awake     = state == AWAKE;

    // A search is refused while sleep is sampled high and during reset. A write is refused on an edge
    // that takes a search, and while a search is in flight, so no word changes under its own compare.
    wire take_search = search && !sleep && !reset;
    wire take_write  = write && !search && !sleep && !reset && awake && !in_flight;
    assign ready = awake && !in_flight && !reset;

    // Sleep overrides force.
    wire force_on1 = force1 && awake;
    wire force_on2 = force2 && awake;
    wire force_on3 = force3 && awake;

    // sleep sequencer
    // A low sleep during DRAIN abandons the entry, and the search of that edge is taken. Leaving SLEEP,
    // run rises a clock-to-output into the cycle, which is harmless because the column enables (rxen)
    // come later still.
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= SLEEP;
            asleep <= 1'b1;
            run    <= 1'b0;
            drven  <= 1'b0;
        end else begin
            case (state)
                AWAKE:
                    if (sleep) state <= DRAIN;
                DRAIN:
                    if (!sleep) state <= AWAKE;
                    else if (!in_flight) begin
                        state  <= SLEEP;
                        asleep <= 1'b1;
                        run    <= 1'b0;
                        drven  <= 1'b0;
                    end
                default:
                    if (!sleep) begin
                        state  <= AWAKE;
                        asleep <= 1'b0;
                        run    <= 1'b1;
                        drven  <= 1'b1;
                    end
            endcase
        end
    end

    // search pipeline
    // Segments two and three move their global lines only when their receivers will fire.
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en1    <= 1'b0;
            force1 <= 1'b0;
            valid2 <= 1'b0;
            force2 <= 1'b0;
            valid3 <= 1'b0;
            force3 <= 1'b0;
            hit1   <= 16'd0;
            hit2   <= 16'd0;
            akey     <= 15'd0;
            key_mid  <= 5'd0;
            key_top  <= 5'd0;
            key_top2 <= 5'd0;
            match       <= 16'd0;
            match_valid <= 1'b0;
        end else begin
            en1    <= take_search;
            force1 <= take_search && force_all;
            if (take_search) begin
                akey[4:0] <= key[4:0];
                key_mid   <= key[9:5];
                key_top   <= key[14:10];
            end

            valid2   <= en1;
            force2   <= en1 && force1;
            hit1     <= en1 ? m1 : 16'd0;
            key_top2 <= key_top;
            if (en1 && (|m1 || force_on1))
                akey[9:5] <= key_mid;

            valid3 <= valid2;
            force3 <= valid2 && force2;
            hit2   <= valid2 ? (m2 & hit1) : 16'd0;
            if (valid2 && (|(m2 & hit1) || force_on2))
                akey[14:10] <= key_top2;

            match       <= valid3 ? (m3 & hit2) : 16'd0;
            match_valid <= valid3;
        end
    end

    assign en2 = valid2 ? (hit1 | {16{force_on2}}) : 16'd0;
    assign en3 = valid3 ? (hit2 | {16{force_on3}}) : 16'd0;

    // write port
    // The word line opens in the low half of the cycle after the write is taken, once the write
    // drivers have had the high half to set the bit lines.
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wen        <= 1'b0;
            write_addr <= 4'd0;
            wdata      <= 15'd0;
        end else begin
            wen <= take_write;
            if (take_write) begin
                write_addr <= addr;
                wdata      <= data;
            end
        end
    end
    assign wl = (16'd1 << write_addr) & {16{wen && !clk}};

endmodule
