// cam_ctrl for ngspice's d_cosim: its inputs and outputs as two vectors, in that order. The first node
// of a d_cosim port list is the most significant bit. The Verilator shim of d_cosim sets bits with
// 32-bit shifts and groups ports by their C type, so each vector is cut into ports of 17 to 32 bits,
// which keeps them in the order declared here.

`timescale 1ns/1ps

module cam_ctrl_cosim (
    input  wire [31:0] din_2,
    input  wire [31:0] din_1,
    input  wire [23:0] din_0,
    output wire [25:0] dout_3,
    output wire [25:0] dout_2,
    output wire [25:0] dout_1,
    output wire [24:0] dout_0
);

    wire [87:0]  din = {din_2, din_1, din_0};
    wire [102:0] dout;
    assign {dout_3, dout_2, dout_1, dout_0} = dout;

    wire        clk, rst_n, search, force_all, write, sleep;
    wire [14:0] key, data;
    wire [3:0]  addr;
    wire [15:0] m1, m2, m3;
    assign {clk, rst_n, search, force_all, write, sleep, key, addr, data, m1, m2, m3} = din;

    wire [15:0] match, en2, en3, wl;
    wire        match_valid, ready, asleep, drven, run, en1, wen, iso, on;
    wire [14:0] akey, wdata;
    assign dout = {match, match_valid, ready, asleep, akey, drven, run, en1, en2, en3, wl, wdata, wen,
                   iso, on};

    // These benches have no header, so pgood follows on.
    cam_ctrl ctrl (
        .clk(clk), .rst_n(rst_n),
        .search(search), .key(key), .force_all(force_all), .write(write), .addr(addr), .data(data),
        .sleep(sleep), .match(match), .match_valid(match_valid), .ready(ready), .asleep(asleep),
        .m1(m1), .m2(m2), .m3(m3), .akey(akey), .drven(drven), .run(run), .en1(en1),
        .en2(en2), .en3(en3), .wl(wl), .wdata(wdata), .wen(wen),
        .pgood(on), .on(on), .iso(iso)
    );

endmodule
