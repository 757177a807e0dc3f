cam_segment drawn-block bench: four drawn words of a column, preloaded and searched

* This deck holds only the drawn segment and kit devices, so that the layout configuration judges
* the segment's own extraction. The words are preloaded instead of written, and kit buffers hold the
* word lines low and the bit lines high, as the write drivers leave them while the array searches.
* Its checks are those of the block bench's sensing and settling.

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd_r 1
lsup vdd_r vdd 1n
* the array's decoupling on vdd
xdec vdd 0 cap_cmim w=57.7u l=57.7u
vbench vbench 0 {vdd}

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

* word lines low, bit lines high
vwl wl_in 0 0
vbit bit_in 0 {vdd}
xbwl0 wl0 wl_in vdd 0 sg13g2_buf_1
xbwl1 wl1 wl_in vdd 0 sg13g2_buf_1
xbwl2 wl2 wl_in vdd 0 sg13g2_buf_1
xbwl3 wl3 wl_in vdd 0 sg13g2_buf_1
xbb0 bl0 bit_in vbench 0 sg13g2_buf_1
xbb1 bl1 bit_in vbench 0 sg13g2_buf_1
xbb2 bl2 bit_in vbench 0 sg13g2_buf_1
xbb3 bl3 bit_in vbench 0 sg13g2_buf_1
xbb4 bl4 bit_in vbench 0 sg13g2_buf_1
xbbb0 blb0 bit_in vbench 0 sg13g2_buf_1
xbbb1 blb1 bit_in vbench 0 sg13g2_buf_1
xbbb2 blb2 bit_in vbench 0 sg13g2_buf_1
xbbb3 blb3 bit_in vbench 0 sg13g2_buf_1
xbbb4 blb4 bit_in vbench 0 sg13g2_buf_1

* local search lines, key 10110 searched from the edges at 25 and 35 ns
* lines are low in the high half and carry the key from 0.8 ns after the falling edge, which puts
* them at 90% near 6.0 ns at ss_cold, the latest the receivers are allowed
vl0 lsl0_in 0 pwl(0 0 30.8n 0 30.9n {vdd} 35n {vdd} 35.1n 0 40.8n 0 40.9n {vdd} 45n {vdd} 45.1n 0)
vl1 lsl1_in 0 pwl(0 0)
* bit 2, which word 1 misses, comes 1.4 ns late in the second search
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

* segments: word 0 holds the key 10110 (bit 0 first), word 1 misses it in bit 2, word 2 in bits 0
* and 4, and word 3 holds the key but stays disabled
xseg0 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl0 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en0 out0 vdd 0 cam_segment
xseg1 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl1 lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en1 out1 vdd 0 cam_segment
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

.ic v(xseg0.xc0.d)=1 v(xseg0.xc1.d)=0 v(xseg0.xc2.d)=1 v(xseg0.xc3.d)=1 v(xseg0.xc4.d)=0
+ v(xseg1.xc0.d)=1 v(xseg1.xc1.d)=0 v(xseg1.xc2.d)=0 v(xseg1.xc3.d)=1 v(xseg1.xc4.d)=0
+ v(xseg2.xc0.d)=0 v(xseg2.xc1.d)=0 v(xseg2.xc2.d)=1 v(xseg2.xc3.d)=1 v(xseg2.xc4.d)=1
+ v(xseg3.xc0.d)=1 v(xseg3.xc1.d)=0 v(xseg3.xc2.d)=1 v(xseg3.xc3.d)=1 v(xseg3.xc4.d)=0

.save v(vsrc) v(clk) v(out0) v(out1) v(out2) v(out3)

.control
define most(a, b) (a + b + abs(a - b))/2
tran 100p 46.5n

* every meas goes to /dev/null, because its own printout would read as a figure
meas tran vnom find v(vsrc) at=1n > /dev/null
let vhalf = vnom/2
let vhigh = 0.9*vnom
let vlow = 0.1*vnom
meas tran edge_a when v(clk)=$&vhalf rise=3 > /dev/null
meas tran edge_b when v(clk)=$&vhalf rise=4 > /dev/null
meas tran edge_c when v(clk)=$&vhalf rise=5 > /dev/null

* sensing in both searches, at the capture edge less 0.1 ns
let sense_errors = 0
foreach edge $&edge_b $&edge_c
  let t_capture = $edge - 0.1n
  meas tran out_capture0 find v(out0) at=$&t_capture > /dev/null
  meas tran out_capture1 find v(out1) at=$&t_capture > /dev/null
  meas tran out_capture2 find v(out2) at=$&t_capture > /dev/null
  meas tran out_capture3 find v(out3) at=$&t_capture > /dev/null
  let sense_errors = sense_errors + (out_capture0 lt vhalf) + (out_capture1 gt vhalf)
  let sense_errors = sense_errors + (out_capture2 gt vhalf) + (out_capture3 gt vhalf)
end

* settling of the first search, after the truncated precharge
let t_eval = edge_a + 5n
let t_capture = edge_b - 0.1n
meas tran settle0 when v(out0)=$&vhigh cross=last from=$&t_eval to=$&t_capture > /dev/null
meas tran settle1 when v(out1)=$&vlow cross=last from=$&t_eval to=$&t_capture > /dev/null
meas tran settle2 when v(out2)=$&vlow cross=last from=$&t_eval to=$&t_capture > /dev/null
let settle = most(settle0, most(settle1, settle2))

echo "sense_errors = $&sense_errors"
if sense_errors = 0
  let t_settle_ns = 1e9*(settle - edge_a)
  echo "t_settle_ns = $&t_settle_ns"
end
.endc

.end
