// Switched half of the cam16x15 controller, on vddc, with its clock gate.
//
// We run a three-stage search pipeline: a search taken at edge n drives key bits 4:0 and en1 during
// cycle n, key bits 9:5 and en2 = hit1 during n+1, key bits 14:10 and en3 = hit2 during n+2, and
// registers match = m3 & hit2 at n+3. force travels with its search and switches segments two and
// three on for every word in that search's own cycles only. Each register group is clocked only when
// it has something to load, and the core loses its rail in sleep and comes back through the reset that
// cam_ctrl_aon gives it.

`timescale 1ns/1ps

module cam_ctrl_core (
    input  wire        clk,
    input  wire        rst_n,

    // from cam_ctrl_aon
    input  wire        accept,
    input  wire        awake,
    input  wire        run,
    output wire        busy,
    output reg         match_valid,
    output reg  [15:0] match,

    // user side
    input  wire        search,
    input  wire [14:0] key,
    input  wire        force_all,   // force (a reserved word in Verilog)
    input  wire        write,
    input  wire [3:0]  addr,
    input  wire [14:0] data,

    // array side
    input  wire [15:0] m1,
    input  wire [15:0] m2,
    input  wire [15:0] m3,
    output wire [14:0] akey,
    output reg         en1,
    output wire [15:0] en2,
    output wire [15:0] en3,
    output wire [15:0] wl,
    output reg  [14:0] wdata,
    output reg         wen
);

    reg        force1, force2, force3;
    reg        valid2, valid3;
    reg [4:0]  key_mid, key_top, key_top2;
    reg [4:0]  drive_key1, drive_key2, drive_key3;
    reg [15:0] hit2;
    wire [15:0] hit1;
    reg [3:0]  write_addr;

    // The reset reaches all 105 flip-flops of this half. Synthesis alone leaves it on the one gate of
    // cam_ctrl_aon that makes it, which at ss_cold rose over about 4 ns and still held en1 at the
    // first edge of a wake; a kit buffer at the input gives the flip-flops a sharp release.
    wire reset_n;
    cam_reset_buffer reset_buffer (.in(rst_n), .out(reset_n));

    assign busy = en1 | valid2 | valid3;

    // A write is refused on an edge that takes a search, and while a search is in flight, so no word
    // changes under its own compare.
    wire take_search = search && accept;
    wire take_write  = write && !search && accept && awake && !busy;

    // Sleep overrides force.
    wire force_on1 = force1 && awake;
    wire force_on2 = force2 && awake;
    wire force_on3 = force3 && awake;

    // hit1, hit2 and match hold what they would if clocked on every search, because each group is
    // clocked only when it holds a word or is about to take one, and is left alone while it stays zero.
    wire [15:0] hit2_next = m2 & hit1;
    wire        any_hit2  = |hit2;
    wire        load_mid  = en1 && (|m1 || force_on1);
    wire        load_top  = valid2 && (|hit2_next || force_on2);
    wire        load_hit2 = valid2 && (|hit2_next || any_hit2);
    wire        load_match = valid3 && (any_hit2 || |match);

    // The pipeline flags, force and wen sit still through a run of back-to-back searches, so their
    // group is clocked only on an edge where one of them changes.
    wire [7:0] control_now  = {en1, valid2, valid3, match_valid, force1, force2, force3, wen};
    wire [7:0] control_next = {take_search, en1 && run, valid2, valid3,
                               take_search && force_all, en1 && run && force1, valid2 && force2, take_write};
    wire       load_control = |(control_next ^ control_now);

    // clock gates
    wire       clk_control, clk_key, clk_mid, clk_stage3, clk_top, clk_match, clk_write;
    wire [3:0] clk_hit1;
    cam_clock_gate gate_control (.clk(clk), .enable(load_control), .gated_clk(clk_control));
    cam_clock_gate gate_key    (.clk(clk), .enable(take_search), .gated_clk(clk_key));
    cam_clock_gate gate_mid    (.clk(clk), .enable(load_mid),    .gated_clk(clk_mid));
    cam_clock_gate gate_stage3 (.clk(clk), .enable(load_hit2),   .gated_clk(clk_stage3));
    cam_clock_gate gate_top    (.clk(clk), .enable(load_top),    .gated_clk(clk_top));
    cam_clock_gate gate_match  (.clk(clk), .enable(load_match),  .gated_clk(clk_match));
    cam_clock_gate gate_write  (.clk(clk), .enable(take_write),  .gated_clk(clk_write));

    // pipeline control, force and the write enable
    // A search goes on to segment two only if run was high through its first cycle, that is if
    // cam_ctrl_aon woke on the edge that took it. In RTL the two always agree, and in silicon this
    // drops the search that met the release of the core's reset.
    always_ff @(posedge clk_control or negedge reset_n) begin
        if (!reset_n) begin
            en1         <= 1'b0;
            valid2      <= 1'b0;
            valid3      <= 1'b0;
            match_valid <= 1'b0;
            force1      <= 1'b0;
            force2      <= 1'b0;
            force3      <= 1'b0;
            wen         <= 1'b0;
        end else begin
            {en1, valid2, valid3, match_valid, force1, force2, force3, wen} <= control_next;
        end
    end

    // key
    always_ff @(posedge clk_key or negedge reset_n)
        if (!reset_n) begin
            drive_key1 <= 5'd0;
            key_mid    <= 5'd0;
            key_top    <= 5'd0;
        end else begin
            drive_key1 <= key[4:0];
            key_mid    <= key[9:5];
            key_top    <= key[14:10];
        end

    // segment one results, four words a clock gate
    // A group is clocked when one of its words matched or to clear it.
    genvar group;
    generate
        for (group = 0; group < 4; group = group + 1) begin : hit1_group
            wire [3:0] matched = m1[4*group +: 4];
            reg  [3:0] words;
            cam_clock_gate clock_gate (.clk(clk), .enable(en1 && (|matched || |words)),
                                       .gated_clk(clk_hit1[group]));
            always_ff @(posedge clk_hit1[group] or negedge reset_n)
                if (!reset_n) words <= 4'd0;
                else        words <= matched;
            assign hit1[4*group +: 4] = words;
        end
    endgenerate

    // Segments two and three move their global lines only when their receivers will fire. key_top2
    // is needed only by a search that goes on to segment three, which must have matched segment one
    // or carry force, so it loads with segment two's key.
    always_ff @(posedge clk_mid or negedge reset_n)
        if (!reset_n) begin
            key_top2   <= 5'd0;
            drive_key2 <= 5'd0;
        end else begin
            key_top2   <= key_top;
            drive_key2 <= key_mid;
        end

    always_ff @(posedge clk_top or negedge reset_n)
        if (!reset_n) drive_key3 <= 5'd0;
        else        drive_key3 <= key_top2;

    assign akey = {drive_key3, drive_key2, drive_key1};

    // segment two and three results
    always_ff @(posedge clk_stage3 or negedge reset_n)
        if (!reset_n) hit2 <= 16'd0;
        else        hit2 <= hit2_next;

    always_ff @(posedge clk_match or negedge reset_n)
        if (!reset_n) match <= 16'd0;
        else        match <= m3 & hit2;

    // hit1 and hit2 keep the last search's words between searches, so the enables are masked by valid
    assign en2 = valid2 ? (hit1 | {16{force_on2}}) : 16'd0;
    assign en3 = valid3 ? (hit2 | {16{force_on3}}) : 16'd0;

    // write port
    // The word line opens in the low half of the cycle after the write is taken, once the write
    // drivers have had the high half to set the bit lines. wen is clocked with the pipeline control.
    always_ff @(posedge clk_write or negedge reset_n)
        if (!reset_n) begin
            write_addr <= 4'd0;
            wdata      <= 15'd0;
        end else begin
            write_addr <= addr;
            wdata      <= data;
        end

    assign wl = (16'd1 << write_addr) & {16{wen && !clk}};

endmodule

// Reset buffer: a kit sg13g2_buf_8 in synthesis, whose input is one load for the driver in
// cam_ctrl_aon and whose output drives the 105 reset pins (about 0.54 pF with the kit's pin
// capacitance, inside the cell's 2.4 pF). A wire for Icarus and Verilator.
/* verilator lint_off DECLFILENAME */
module cam_reset_buffer (
    input  wire in,
    output wire out
);

`ifdef SYNTHESIS
    sg13g2_buf_8 kit_buffer (.X(out), .A(in));
`else
    assign out = in;
`endif

endmodule
/* verilator lint_on DECLFILENAME */

// Latch-based clock gate: the enable is taken while clk is low and held through the high half.
// Synthesis gets the kit's cell; the latch model is for Icarus and Verilator. It lives in this file
// because only the core uses it.
/* verilator lint_off DECLFILENAME */
module cam_clock_gate (
    input  wire clk,
    input  wire enable,
    output wire gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (.GCLK(gated_clk), .CLK(clk), .GATE(enable));
`else
    reg enable_held;
    always_latch
        if (!clk) enable_held = enable;
    assign gated_clk = clk & enable_held;
`endif

endmodule
/* verilator lint_on DECLFILENAME */
