cam_segment block bench: four words of a column written and searched

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd_r 1
lsup vdd_r vdd 1n
* the array's decoupling on vdd
xdec vdd 0 cap_cmim w=57.7u l=57.7u

* word lines, word k open in the low half that starts at 10k ns
vwl0 wl0_in 0 pwl(0 0 0.1n 0 0.2n {vdd} 5n {vdd} 5.1n 0)
vwl1 wl1_in 0 pwl(0 0 10.1n 0 10.2n {vdd} 15n {vdd} 15.1n 0)
vwl2 wl2_in 0 pwl(0 0 20.1n 0 20.2n {vdd} 25n {vdd} 25.1n 0)
vwl3 wl3_in 0 pwl(0 0)
xbwl0 wl0 wl0_in vdd 0 sg13g2_buf_1
xbwl1 wl1 wl1_in vdd 0 sg13g2_buf_1
xbwl2 wl2 wl2_in vdd 0 sg13g2_buf_1
xbwl3 wl3 wl3_in vdd 0 sg13g2_buf_1

* write data, words 10110 10010 00111 (bit 0 first)
vwen wen_in 0 pwl(0 {vdd} 25.45n {vdd} 25.55n 0)
vd0 d0_in 0 pwl(0 {vdd} 15.45n {vdd} 15.55n 0)
vd1 d1_in 0 pwl(0 0)
vd2 d2_in 0 pwl(0 {vdd} 5.45n {vdd} 5.55n 0 15.45n 0 15.55n {vdd})
vd3 d3_in 0 pwl(0 {vdd})
vd4 d4_in 0 pwl(0 0 15.45n 0 15.55n {vdd})
xbwen wen wen_in vdd 0 sg13g2_buf_2
xbd0 d0 d0_in vdd 0 sg13g2_buf_1
xbd1 d1 d1_in vdd 0 sg13g2_buf_1
xbd2 d2 d2_in vdd 0 sg13g2_buf_1
xbd3 d3 d3_in vdd 0 sg13g2_buf_1
xbd4 d4 d4_in vdd 0 sg13g2_buf_1
xwd0 d0 wen bl0 blb0 vdd 0 write_driver
xwd1 d1 wen bl1 blb1 vdd 0 write_driver
xwd2 d2 wen bl2 blb2 vdd 0 write_driver
xwd3 d3 wen bl3 blb3 vdd 0 write_driver
xwd4 d4 wen bl4 blb4 vdd 0 write_driver

* clocks and enables
.include $ROOT/benches/segment_clocks.inc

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

* the four words and the column's load
.include $ROOT/benches/segment_column.inc

* word 1's supply, through an ammeter for the miss energy
vm1 vdd vdd1 0

* sleep leakage on quiet rails of their own: a cell with its word, local and match lines low and
* its bit lines high, and a sense amplifier with pre and en low
* The drawn segment is extracted flat, so the cell and the sense amplifier can be leaked apart only
* as schematics. A drawn segment in the same state, on its own rail, gives their sum for comparison.
vsupc vcsrc 0 {vdd}
rsupc vcsrc vcell_r 1
lsupc vcell_r vcell 1n
xleak vcell vcell 0 0 0 0 vcell 0 cam_cell
vsups vssrc 0 {vdd}
rsups vssrc vsense_r 1
lsups vsense_r vsense 1n
xsleep ml_sleep 0 0 out_sleep vsense 0 mlsa
vsupq vqsrc 0 {vdd}
rsupq vqsrc vquiet_r 1
lsupq vquiet_r vquiet 1n
xquiet vquiet vquiet vquiet vquiet vquiet vquiet vquiet vquiet vquiet vquiet 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 out_quiet vquiet 0 cam_segment

* words 0 to 2 start inverted so that every write has to flip its cell
.ic v(xseg0.xc0.d)=0 v(xseg0.xc0.db)=1 v(xseg0.xc1.d)=1 v(xseg0.xc1.db)=0
+ v(xseg0.xc2.d)=0 v(xseg0.xc2.db)=1 v(xseg0.xc3.d)=0 v(xseg0.xc3.db)=1
+ v(xseg0.xc4.d)=1 v(xseg0.xc4.db)=0
+ v(xseg1.xc0.d)=0 v(xseg1.xc0.db)=1 v(xseg1.xc1.d)=1 v(xseg1.xc1.db)=0
+ v(xseg1.xc2.d)=1 v(xseg1.xc2.db)=0 v(xseg1.xc3.d)=0 v(xseg1.xc3.db)=1
+ v(xseg1.xc4.d)=1 v(xseg1.xc4.db)=0
+ v(xseg2.xc0.d)=1 v(xseg2.xc0.db)=0 v(xseg2.xc1.d)=1 v(xseg2.xc1.db)=0
+ v(xseg2.xc2.d)=0 v(xseg2.xc2.db)=1 v(xseg2.xc3.d)=0 v(xseg2.xc3.db)=1
+ v(xseg2.xc4.d)=0 v(xseg2.xc4.db)=1
+ v(xseg3.xc0.d)=1 v(xseg3.xc0.db)=0 v(xseg3.xc1.d)=0 v(xseg3.xc1.db)=1
+ v(xseg3.xc2.d)=1 v(xseg3.xc2.db)=0 v(xseg3.xc3.d)=1 v(xseg3.xc3.db)=0
+ v(xseg3.xc4.d)=0 v(xseg3.xc4.db)=1
+ v(xleak.d)=1 v(xleak.db)=0
+ v(xquiet.xc0.d)=1 v(xquiet.xc0.db)=0 v(xquiet.xc1.d)=0 v(xquiet.xc1.db)=1
+ v(xquiet.xc2.d)=1 v(xquiet.xc2.db)=0 v(xquiet.xc3.d)=1 v(xquiet.xc3.db)=0
+ v(xquiet.xc4.d)=0 v(xquiet.xc4.db)=1

.save v(vsrc) v(clk) v(lsl0) v(out0) v(out1) v(out2) v(out3)
+ v(xseg0.ml) v(xseg1.ml) v(xseg2.ml) v(xseg3.ml) v(xseg1.xsa.sensed) i(vm1) i(vsupc) i(vsups) i(vsupq)
+ v(xseg0.xc0.d) v(xseg0.xc1.d) v(xseg0.xc2.d) v(xseg0.xc3.d) v(xseg0.xc4.d)
+ v(xseg1.xc0.d) v(xseg1.xc1.d) v(xseg1.xc2.d) v(xseg1.xc3.d) v(xseg1.xc4.d)
+ v(xseg2.xc0.d) v(xseg2.xc1.d) v(xseg2.xc2.d) v(xseg2.xc3.d) v(xseg2.xc4.d)
+ v(xseg3.xc0.d) v(xseg3.xc1.d) v(xseg3.xc2.d) v(xseg3.xc3.d) v(xseg3.xc4.d)

.control
define least(a, b) (a + b - abs(a - b))/2
define most(a, b) (a + b + abs(a - b))/2
* the buffered output's hold after the last edge needs 1.5 ns
tran 100p 48n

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

* trip point: ml of word 1 where the NOR stage's sensed falls through vdd/2 in the second search
* a miss that never turns out over leaves it, and every figure built on it, unset
let t_late_miss = edge_b + 7n
let t_capture = edge_c - 0.1n
let sensed = 0
meas tran out_late find v(out1) at=$&t_capture > /dev/null
if out_late lt vhalf
  meas tran trip_time when v(xseg1.xsa.sensed)=$&vhalf fall=1 from=$&t_late_miss > /dev/null
  meas tran trip find v(xseg1.ml) at=$&trip_time > /dev/null
  let sensed = 1
end

* margins at the sensing instant of both searches
if sensed
  let margin_match = 1
  let margin_miss = 1
  foreach edge $&edge_a $&edge_b
    let t_sense = $edge + 8.5n
    meas tran ml_match find v(xseg0.ml) at=$&t_sense > /dev/null
    meas tran ml_miss find v(xseg1.ml) at=$&t_sense > /dev/null
    let margin_match = least(margin_match, ml_match - trip)
    let margin_miss = least(margin_miss, trip - ml_miss)
  end
end

* first search: precharge after an idle cycle, local lines, miss time, settling
let t_precharged = edge_a + 4.5n
let t_eval = edge_a + 5n
let t_capture = edge_b - 0.1n
meas tran ml_early0 find v(xseg0.ml) at=$&t_precharged > /dev/null
meas tran ml_early1 find v(xseg1.ml) at=$&t_precharged > /dev/null
meas tran ml_early2 find v(xseg2.ml) at=$&t_precharged > /dev/null
let precharge = least(ml_early0, least(ml_early1, ml_early2))/vnom
meas tran local_up when v(lsl0)=$&vhigh rise=1 from=$&t_eval > /dev/null
meas tran settle0 when v(out0)=$&vhigh cross=last from=$&t_eval to=$&t_capture > /dev/null
* a missing output that never leaves the low band has settled when evaluation starts
meas tran peak2 max v(out2) from=$&t_eval to=$&t_capture > /dev/null
if peak2 > vlow
  meas tran settle2 when v(out2)=$&vlow cross=last from=$&t_eval to=$&t_capture > /dev/null
else
  let settle2 = t_eval
end
let settle = most(settle0, settle2)
if sensed
  let miss_level = trip - 0.1
  meas tran miss_time when v(xseg1.ml)=$&miss_level fall=1 from=$&t_eval > /dev/null
  meas tran peak1 max v(out1) from=$&t_eval to=$&t_capture > /dev/null
  if peak1 > vlow
    meas tran settle1 when v(out1)=$&vlow cross=last from=$&t_eval to=$&t_capture > /dev/null
  else
    let settle1 = t_eval
  end
  let settle = most(settle, settle1)
end

* hold: the matching out after both capture edges
let t_late = edge_a + 9n
meas tran drop_b when v(out0)=$&vhigh fall=1 from=$&t_late > /dev/null
let t_late = edge_b + 9n
meas tran drop_c when v(out0)=$&vhigh fall=1 from=$&t_late > /dev/null
let hold = least(drop_b - edge_b, drop_c - edge_c)

* word 1 over the first search, precharge from low to its miss
meas tran charge_miss integ i(vm1) from=$&edge_a to=$&edge_b > /dev/null

* disabled word through both searches
meas tran peak_out3 max v(out3) from=$&edge_a to=46.5n > /dev/null
meas tran peak_ml3 max v(xseg3.ml) from=$&edge_a to=46.5n > /dev/null

* sleep leakage
meas tran leak_cell avg i(vsupc) from=25n to=46n > /dev/null
meas tran leak_sense avg i(vsups) from=25n to=46n > /dev/null
meas tran leak_segment avg i(vsupq) from=25n to=46n > /dev/null

* stored bits after the writes and both searches
compose pattern values 1 0 1 1 0 1 0 0 1 0 0 0 1 1 1 1 0 1 1 0
let write_errors = 0
let index = 0
foreach node xseg0.xc0.d xseg0.xc1.d xseg0.xc2.d xseg0.xc3.d xseg0.xc4.d xseg1.xc0.d xseg1.xc1.d xseg1.xc2.d xseg1.xc3.d xseg1.xc4.d xseg2.xc0.d xseg2.xc1.d xseg2.xc2.d xseg2.xc3.d xseg2.xc4.d xseg3.xc0.d xseg3.xc1.d xseg3.xc2.d xseg3.xc3.d xseg3.xc4.d
  meas tran stored find v($node) at=46n > /dev/null
  let write_errors = write_errors + ((stored gt vhalf) ne pattern[index])
  let index = index + 1
end

* figures
echo "write_errors = $&write_errors"
echo "sense_errors = $&sense_errors"
if sensed
  let trip_mv = 1e3*trip
  let margin_match_mv = 1e3*margin_match
  let margin_miss_mv = 1e3*margin_miss
  let t_miss_ns = 1e9*(miss_time - edge_a)
  echo "trip_mv = $&trip_mv"
  echo "margin_match_mv = $&margin_match_mv"
  echo "margin_miss_mv = $&margin_miss_mv"
  echo "t_miss_ns = $&t_miss_ns"
end
let ml_precharge_pct = 100*precharge
let t_local_ns = 1e9*(local_up - edge_a)
let t_settle_ns = 1e9*(settle - edge_a)
let t_hold_ns = 1e9*hold
let energy_miss_fj = 1e15*vnom*charge_miss
let disabled_out_mv = 1e3*peak_out3
let disabled_ml_mv = 1e3*peak_ml3
let leak_cell_na = -1e9*leak_cell
let leak_sense_na = -1e9*leak_sense
let leak_segment_na = -1e9*leak_segment
echo "ml_precharge_pct = $&ml_precharge_pct"
echo "t_local_ns = $&t_local_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "t_hold_ns = $&t_hold_ns"
echo "energy_miss_fj = $&energy_miss_fj"
echo "disabled_out_mv = $&disabled_out_mv"
echo "disabled_ml_mv = $&disabled_ml_mv"
echo "leak_cell_na = $&leak_cell_na"
echo "leak_sense_na = $&leak_sense_na"
echo "leak_segment_na = $&leak_segment_na"
.endc
.end
