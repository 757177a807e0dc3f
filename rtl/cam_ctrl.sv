// Controller of the cam16x15 macro: cam_ctrl_aon on vdd and cam_ctrl_core on the switched rail vddc.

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
    output wire [15:0] match,
    output wire        match_valid,
    output wire        ready,
    output wire        asleep,

    // array side
    input  wire [15:0] m1,
    input  wire [15:0] m2,
    input  wire [15:0] m3,
    output wire [14:0] akey,
    output wire        drven,
    output wire        run,
    output wire        en1,
    output wire [15:0] en2,
    output wire [15:0] en3,
    output wire [15:0] wl,
    output wire [14:0] wdata,
    output wire        wen,

    // header and isolation
    input  wire        pgood,
    output wire        on,
    output wire        iso
);

    wire        core_rst_n, accept, awake;
    wire        core_busy, core_match_valid;
    wire [15:0] core_match;

    cam_ctrl_aon aon (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .pgood(pgood),
        .core_busy(core_busy), .core_match_valid(core_match_valid), .core_match(core_match),
        .core_rst_n(core_rst_n), .accept(accept), .awake(awake),
        .match(match), .match_valid(match_valid), .ready(ready), .asleep(asleep),
        .run(run), .drven(drven), .on(on), .iso(iso)
    );

    cam_ctrl_core core (
        .clk(clk), .rst_n(core_rst_n),
        .accept(accept), .awake(awake), .run(run),
        .busy(core_busy), .match_valid(core_match_valid), .match(core_match),
        .search(search), .key(key), .force_all(force_all), .write(write), .addr(addr), .data(data),
        .m1(m1), .m2(m2), .m3(m3), .akey(akey), .en1(en1), .en2(en2), .en3(en3),
        .wl(wl), .wdata(wdata), .wen(wen)
    );

endmodule
