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

* clocks, enables, local lines, the four words and the column's load; words 0 to 2 are
* preloaded below with the key 10110 (bit 0 first), with bit 2 flipped and with bits 0 and 4
* flipped, and word 3 holds the key but stays disabled
vm1 vdd vdd1 0
.include $ROOT/benches/segment_column.inc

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
