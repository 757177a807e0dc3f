* four words of a segment column: clocks, enables, local lines, the words and the column's load
* Word 1 takes its supply through vdd1, the deck's ammeter for the miss energy.

* clock, array clock and column precharge clock
* the run starts in a low half, so the rising edges are at 5, 15, 25 ns and so on
vclk clk_in 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
vrun run_in 0 pwl(0 {vdd})
* rxen arrives late, as through the enable OR tree, so the first search gets a truncated precharge
vrxen rxen_in 0 pwl(0 0 26.1n 0 26.2n {vdd})
xbclk clk clk_in vdd 0 sg13g2_buf_1
xbrun run run_in vdd 0 sg13g2_buf_1
xbrxen rxen rxen_in vdd 0 sg13g2_buf_1
xaclk aclk clk run vdd 0 sg13g2_and2_1
xapre pre aclk rxen vdd 0 sg13g2_and2_1

* segment enables
ven0 en0_in 0 pwl(0 0 25.45n 0 25.55n {vdd})
ven1 en1_in 0 pwl(0 0 25.45n 0 25.55n {vdd})
ven2 en2_in 0 pwl(0 0 25.45n 0 25.55n {vdd})
ven3 en3_in 0 pwl(0 0)
xben0 en0 en0_in vdd 0 sg13g2_buf_1
xben1 en1 en1_in vdd 0 sg13g2_buf_1
xben2 en2 en2_in vdd 0 sg13g2_buf_1
xben3 en3 en3_in vdd 0 sg13g2_buf_1

* local search lines, key 10110 searched from the edges at 25 and 35 ns
* lines are low in the high half and carry the key from 0.8 ns after the falling edge, which puts
* them at 90% near 6.0 ns at ss_cold, the latest the receivers are allowed
vl0 lsl0_in 0 pwl(0 0 30.8n 0 30.9n {vdd} 35n {vdd} 35.1n 0 40.8n 0 40.9n {vdd} 45n {vdd} 45.1n 0)
vl1 lsl1_in 0 pwl(0 0)
* bit 2, which word 1 misses, comes 1.4 ns late in the second search. Then out1 rises fully
* before the miss turns it over, which gives a clean trip point.
vl2 lsl2_in 0 pwl(0 0 30.8n 0 30.9n {vdd} 35n {vdd} 35.1n 0 42.2n 0 42.3n {vdd} 45n {vdd} 45.1n 0)
vl3 lsl3_in 0 pwl(0 0 30.8n 0 30.9n {vdd} 35n {vdd} 35.1n 0 40.8n 0 40.9n {vdd} 45n {vdd} 45.1n 0)
vl4 lsl4_in 0 pwl(0 0)
vlb0 lslb0_in 0 pwl(0 0)
vlb1 lslb1_in 0 pwl(0 0 30.8n 0 30.9n {vdd} 35n {vdd} 35.1n 0 40.8n 0 40.9n {vdd} 45n {vdd} 45.1n 0)
vlb2 lslb2_in 0 pwl(0 0)
vlb3 lslb3_in 0 pwl(0 0)
vlb4 lslb4_in 0 pwl(0 0 30.8n 0 30.9n {vdd} 35n {vdd} 35.1n 0 40.8n 0 40.9n {vdd} 45n {vdd} 45.1n 0)
xbl0 lsl0 lsl0_in vdd 0 sg13g2_buf_4
xbl1 lsl1 lsl1_in vdd 0 sg13g2_buf_4
xbl2 lsl2 lsl2_in vdd 0 sg13g2_buf_4
xbl3 lsl3 lsl3_in vdd 0 sg13g2_buf_4
xbl4 lsl4 lsl4_in vdd 0 sg13g2_buf_4
xblb0 lslb0 lslb0_in vdd 0 sg13g2_buf_4
xblb1 lslb1 lslb1_in vdd 0 sg13g2_buf_4
xblb2 lslb2 lslb2_in vdd 0 sg13g2_buf_4
xblb3 lslb3 lslb3_in vdd 0 sg13g2_buf_4
xblb4 lslb4 lslb4_in vdd 0 sg13g2_buf_4

* segments, word 3 holds the key from the start but stays disabled
xseg0 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl0 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en0 out0 vdd 0 cam_segment
xseg1 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl1 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en1 out1 vdd1 0 cam_segment
xseg2 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl2 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en2 out2 vdd 0 cam_segment
xseg3 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl3 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en3 out3 vdd 0 cam_segment

* match registers, with 6 fF of wire each
xq0 q0 out0 vdd 0 sg13g2_inv_1
xq1 q1 out1 vdd 0 sg13g2_inv_1
xq2 q2 out2 vdd 0 sg13g2_inv_1
xq3 q3 out3 vdd 0 sg13g2_inv_1
cwo0 out0 0 6f
cwo1 out1 0 6f
cwo2 out2 0 6f
cwo3 out3 0 6f

* rest of the column estimated as 12 words of compare gates, access drains and wire
crl0 lsl0 0 13f
crl1 lsl1 0 13f
crl2 lsl2 0 13f
crl3 lsl3 0 13f
crl4 lsl4 0 13f
crlb0 lslb0 0 13f
crlb1 lslb1 0 13f
crlb2 lslb2 0 13f
crlb3 lslb3 0 13f
crlb4 lslb4 0 13f
crb0 bl0 0 12f
crb1 bl1 0 12f
crb2 bl2 0 12f
crb3 bl3 0 12f
crb4 bl4 0 12f
crbb0 blb0 0 12f
crbb1 blb1 0 12f
crbb2 blb2 0 12f
crbb3 blb3 0 12f
crbb4 blb4 0 12f
* 12 more sense amplifiers on pre and 56 um of column wire
crpre pre 0 35f
* segments two and three of each word on its word line
crwl0 wl0 0 16f
crwl1 wl1 0 16f
crwl2 wl2 0 16f
crwl3 wl3 0 16f
