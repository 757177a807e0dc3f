// Always-on half of the cam16x15 controller, on vdd.
//
// We keep here everything that must live through sleep: the reset synchroniser, the sleep sequencer,
// the header control (on) and isolation (iso), and the latched pgood. The macro wakes at exactly one
// place, the first edge that sees sleep low and the latched pgood high, and the core takes a search
// only on the same condition, so a late pgood leaves the macro visibly asleep instead of sending a
// search into a core that is still in reset. Everything that comes from the core is ANDed with the
// inverse of iso here, because the core floats while its rail is off.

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
    assign on  = !(asleep && sleep);
    assign iso = asleep;

    // latched pgood
    // Set by the rising pgood while on is high and cleared as soon as on falls, so droop on a running
    // vddc never reaches the core's reset.
    reg power_good;
    always_ff @(posedge pgood or negedge on)
        if (!on) power_good <= 1'b0;
        else     power_good <= 1'b1;

    // The core's reset is released either just after a clock edge (rst_n) or by the latched pgood with
    // the clock stopped, before the first edge of a wake. An edge before that release is refused on both
    // sides. An edge that meets it breaks the recovery time of the core's flip-flops, which is why the
    // first edge must come t_wake after sleep falls. Even then a wake refused here drops the core's
    // search, because the core counts a search only if run was high through its first cycle.
    assign core_rst_n = reset_n && power_good;

    // wake decision, shared with the core
    assign accept = !sleep && reset_n && power_good;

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
