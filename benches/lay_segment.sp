cam_segment drawn-block bench: four drawn words of a column, searched through the drawn receivers

* The deck holds the drawn segment and receiver, the schematic search-line drivers and kit devices,
* so that the layout configuration judges the segment's extraction with its local lines as late as
* the drawn receivers make them in the array. The words are preloaded instead of written, and kit
* buffers hold the word lines low and the bit lines high, as the write drivers leave them while the
* array searches. Its checks are those of the block bench's sensing and settling.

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

* clocks and enables
.include $ROOT/benches/segment_clocks.inc

* keys through the controller's output buffers and their routes, 00000 and then 10110 from 0.45 ns
* after the edge at 25 ns
vkey0 s_key0 0 pwl(0 0 25.4n 0 25.5n {vdd})
vkey1 s_key1 0 0
vkey2 s_key2 0 pwl(0 0 25.4n 0 25.5n {vdd})
vkey3 s_key3 0 pwl(0 0 25.4n 0 25.5n {vdd})
vkey4 s_key4 0 0
vdrven s_drven 0 {vdd}
xbkey0 key0 s_key0 vdd 0 sg13g2_buf_1
xbkey1 key1 s_key1 vdd 0 sg13g2_buf_1
xbkey2 key2 s_key2 vdd 0 sg13g2_buf_1
xbkey3 key3 s_key3 vdd 0 sg13g2_buf_1
xbkey4 key4 s_key4 vdd 0 sg13g2_buf_1
xbdrven drven s_drven vdd 0 sg13g2_buf_2
ckey0 key0 0 7.73f
ckey1 key1 0 7.73f
ckey2 key2 0 7.73f
ckey3 key3 0 7.73f
ckey4 key4 0 7.73f
cdrven drven 0 15.46f
* vddl through its feed, as in the macro
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl_feed 10
lvddl vddl_feed vddl 1n

* search-line drivers
.include $ROOT/cells/sl_driver.spice
xdrv0 key0 drven gsl0 gslb0 vdd vddl 0 sl_driver
xdrv1 key1 drven gsl1 gslb1 vdd vddl 0 sl_driver
xdrv2 key2 drven gsl2 gslb2 vdd vddl 0 sl_driver
xdrv3 key3 drven gsl3 gslb3 vdd vddl 0 sl_driver
xdrv4 key4 drven gsl4 gslb4 vdd vddl 0 sl_driver

* receivers, on the buffered array clock and the column's receiver enable
xbaclk aclk_rx aclk vdd 0 sg13g2_buf_4
xrx0 gsl0 gslb0 aclk_rx rxen lsl0 lslb0 vdd 0 sl_receiver
xrx1 gsl1 gslb1 aclk_rx rxen lsl1 lslb1 vdd 0 sl_receiver
xrx2 gsl2 gslb2 aclk_rx rxen lsl2 lslb2 vdd 0 sl_receiver
xrx3 gsl3 gslb3 aclk_rx rxen lsl3 lslb3 vdd 0 sl_receiver
xrx4 gsl4 gslb4 aclk_rx rxen lsl4 lslb4 vdd 0 sl_receiver

* rest of the array clock
* The clock buffer drives all 15 receivers in the array, so 192 fF stands for the other ten
* (12.7 fF each, the charge of a drawn receiver's clock edge at ss_cold), two precharge gates and
* the 62 fF wire estimate. With the five receivers alone the local lines come 0.3 ns early.
caclk aclk_rx 0 194f

* routes from the floorplan, each the heaviest that a column has: segment two's receiver enable
* and segment one's global lines
crxen rxen 0 29.73f
cgsl0 gsl0 0 14.14f
cgsl1 gsl1 0 11.84f
cgsl2 gsl2 0 9.55f
cgsl3 gsl3 0 11.84f
cgsl4 gsl4 0 14.14f
cgslb0 gslb0 0 14.14f
cgslb1 gslb1 0 11.84f
cgslb2 gslb2 0 9.55f
cgslb3 gslb3 0 11.84f
cgslb4 gslb4 0 14.14f
cwl0 lsl0 0 3.33f
cwl1 lsl1 0 4.34f
cwl2 lsl2 0 6.11f
cwl3 lsl3 0 9.69f
cwl4 lsl4 0 13.27f
cwlb0 lslb0 0 2.99f
cwlb1 lslb1 0 4.00f
cwlb2 lslb2 0 6.45f
cwlb3 lslb3 0 10.03f
cwlb4 lslb4 0 13.60f

* the four words and the column's load; words 0 to 2 are preloaded below with the key 10110
* (bit 0 first), with bit 2 flipped and with bits 0 and 4 flipped, and word 3 holds the key but
* stays disabled
vm1 vdd vdd1 0
.include $ROOT/benches/segment_column.inc

* preloaded words, and the local lines low as the disabled receivers hold them
* Without the local lines in .ic the operating point fails at ss_cold.
.ic v(xseg0.xc0.d)=1 v(xseg0.xc1.d)=0 v(xseg0.xc2.d)=1 v(xseg0.xc3.d)=1 v(xseg0.xc4.d)=0
+ v(xseg1.xc0.d)=1 v(xseg1.xc1.d)=0 v(xseg1.xc2.d)=0 v(xseg1.xc3.d)=1 v(xseg1.xc4.d)=0
+ v(xseg2.xc0.d)=0 v(xseg2.xc1.d)=0 v(xseg2.xc2.d)=1 v(xseg2.xc3.d)=1 v(xseg2.xc4.d)=1
+ v(xseg3.xc0.d)=1 v(xseg3.xc1.d)=0 v(xseg3.xc2.d)=1 v(xseg3.xc3.d)=1 v(xseg3.xc4.d)=0
+ v(lsl0)=0 v(lsl1)=0 v(lsl2)=0 v(lsl3)=0 v(lsl4)=0 v(lslb0)=0 v(lslb1)=0 v(lslb2)=0 v(lslb3)=0 v(lslb4)=0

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
* a missing output that never leaves the low band has settled when evaluation starts
meas tran peak1 max v(out1) from=$&t_eval to=$&t_capture > /dev/null
if peak1 > vlow
  meas tran settle1 when v(out1)=$&vlow cross=last from=$&t_eval to=$&t_capture > /dev/null
else
  let settle1 = t_eval
end
meas tran peak2 max v(out2) from=$&t_eval to=$&t_capture > /dev/null
if peak2 > vlow
  meas tran settle2 when v(out2)=$&vlow cross=last from=$&t_eval to=$&t_capture > /dev/null
else
  let settle2 = t_eval
end
let settle = most(settle0, most(settle1, settle2))

echo "sense_errors = $&sense_errors"
if sense_errors = 0
  let t_settle_ns = 1e9*(settle - edge_a)
  echo "t_settle_ns = $&t_settle_ns"
end
.endc

.end
