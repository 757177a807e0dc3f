* four words of a segment column and the column's load
* Word 1 takes its supply through vdd1, the deck's ammeter for the miss energy.

* segments, word 3 holds the key from the start but stays disabled
xseg0 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl0 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en0 out0 vdd 0 cam_segment
xseg1 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl1 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en1 out1 vdd1 0 cam_segment
xseg2 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl2 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en2 out2 vdd 0 cam_segment
xseg3 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl3 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en3 out3 vdd 0 cam_segment

* match registers, each with segment one's 106 um route from the floorplan
xq0 q0 out0 vdd 0 sg13g2_inv_1
xq1 q1 out1 vdd 0 sg13g2_inv_1
xq2 q2 out2 vdd 0 sg13g2_inv_1
xq3 q3 out3 vdd 0 sg13g2_inv_1
cwo0 out0 0 21.15f
cwo1 out1 0 21.15f
cwo2 out2 0 21.15f
cwo3 out3 0 21.15f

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
* 12 more sense amplifiers on pre and its 137 um down the column
crpre pre 0 51.3f
* segments two and three of each word on its word line, with its 55 um outside the segments
crwl0 wl0 0 27f
crwl1 wl1 0 27f
crwl2 wl2 0 27f
crwl3 wl3 0 27f
