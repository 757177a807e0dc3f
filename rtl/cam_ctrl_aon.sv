// Always-on half of the cam16x15 controller, on vdd.
//
// We keep here everything that must live through sleep: the reset synchroniser, the sleep sequencer,
// and the header control (on) and isolation (iso). pgood arrives already latched by the header. The
// macro wakes at exactly one place, the first edge that sees sleep low and pgood high, and the core
// takes a search only on the same condition, so a late pgood leaves the macro visibly asleep instead of
// sending a search into a core that is still in reset. Everything that comes from the core is ANDed
// with the inverse of iso here, because the core floats while its rail is off.

`timescale 1ns/1ps

module cam_ctrl_aon (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        sleep,
    input  wire        pgood,

    // core side
    input  wire        core_busy,
    input  wire        core_match_valid,
    input  wire [15:0] core_match,
    output wire        core_rst_n,
    output wire        accept,
    output wire        awake,

    // user side
    output wire [15:0] match,
    output wire        match_valid,
    output wire        ready,
    output reg         asleep,

    // array and header side
    output wire        run,
    output wire        drven,
    output wire        on,
    output wire        iso
);

    // reset: asserted at once, released on a clock edge
    reg [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire reset_n = reset_sync[1];

    // header control
    // on falls with asleep and can't rise again until asleep has come through the hold delay. With
    // NOT(asleep AND sleep) alone, a sleep released just after the entry edge races asleep and gives the
    // header's pgood latch a runt of any width. Here every low pulse on on lasts at least the hold delay,
    // several times what the latch needs, and a reset from awake gives the same pulse while the core is
    // held in reset anyway. We use a delay rather than the next falling clock edge, because with the
    // header off for half a cycle the core's reset came up only 0.5 ns before the next edge at ss_cold.
    wire asleep_held;
    cam_hold_delay hold (.in(asleep), .out(asleep_held));
    assign on  = !(asleep && (sleep || !asleep_held));
    assign iso = asleep;

    // pgood comes from the header's own latch and is taken as it is. That latch is set while on is high
    // and cleared when on falls, so droop on a running vddc never reaches the core's reset. A second
    // latch here could be cleared by a pulse on on that the header's latch rides out, and then no new
    // pgood edge would ever come.
    // The core's reset is released either just after a clock edge (rst_n) or by pgood with the clock
    // stopped, before the first edge of a wake. An edge before that release is refused on both sides.
    // An edge that meets it breaks the recovery time of the core's flip-flops, which is why the first
    // edge must come t_wake after sleep falls. Even then a wake refused here drops the core's search,
    // because the core counts a search only if run was high through its first cycle.
    assign core_rst_n = reset_n && pgood;

    // wake decision, shared with the core
    assign accept = !sleep && reset_n && pgood;

    // isolation of the core's outputs
    // The core loads its match register only with a search, so match is held low outside match_valid.
    wire active = !iso;
    wire busy   = core_busy && active;
    assign match_valid = core_match_valid && active;
    assign match = core_match & {16{match_valid}};

    // sleep sequencer
    // A low sleep while draining abandons the entry, and the search of that edge is taken. On a wake,
    // run rises a clock-to-output into the cycle, which is harmless because the column enables (rxen)
    // come later still.
    // run and drven are decoded from asleep, not registered beside it. As three flip-flops they each
    // sampled the wake condition, which pgood moves without regard to the clock, and on transistors
    // a pgood just ahead of the first edge woke asleep but left run low for good.
    reg draining;
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            asleep   <= 1'b1;
            draining <= 1'b0;
        end else if (asleep) begin
            if (accept)
                asleep <= 1'b0;
        end else if (draining) begin
            if (!sleep)
                draining <= 1'b0;
            else if (!busy) begin
                asleep   <= 1'b1;
                draining <= 1'b0;
            end
        end else if (sleep)
            draining <= 1'b1;
    end
    assign run   = !asleep;
    assign drven = !asleep;
    assign awake = !asleep && !draining;
    assign ready = awake && !busy;

endmodule

// Hold delay of the header control: two kit delay cells in synthesis, which hold on low for 0.66 ns at
// ff_hot and 0.98 ns at ss_cold on transistors, against the 0.11 ns that the header's latch needs at
// ss_cold. Icarus takes a plain delay, and Verilator, which d_cosim builds without timing, a wire.
/* verilator lint_off DECLFILENAME */
module cam_hold_delay (
    input  wire in,
    output wire out
);

`ifdef SYNTHESIS
    wire middle;
    sg13g2_dlygate4sd3_1 first_delay (.X(middle), .A(in));
    sg13g2_dlygate4sd3_1 second_delay (.X(out), .A(middle));
`elsif VERILATOR
    assign out = in;
`else
    assign #0.7 out = in;
`endif

endmodule
/* verilator lint_on DECLFILENAME */
