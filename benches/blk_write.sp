cam16x15 blk_write: write drivers on a column of 16 words, with their leakage in sleep

.param tclk=10n

* At ss_cold the transient stalled at its first step without these shunts (1 pA a node).
.option rshunt=1e12

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 1
lvdd vdd_feed vdd 1n
vbench vdd_bench 0 {vdd}
* the drivers' own rail, so that the bit-line current is read apart from the cells' supply
vvddw vddw_src 0 {vdd}
rvddw vddw_src vddw_feed 1
lvddw vddw_feed vddw 1n

* inputs as the controller's buffers give them: data 0 written in cycle 1, data 1 in cycle 3
vs_d s_d 0 pwl(0 0 {3*tclk+450p} 0 {3*tclk+550p} {vdd})
vs_wen s_wen 0 pwl(0 0 {tclk+450p} 0 {tclk+550p} {vdd} {2*tclk+450p} {vdd} {2*tclk+550p} 0
+ {3*tclk+450p} 0 {3*tclk+550p} {vdd} {4*tclk+450p} {vdd} {4*tclk+550p} 0)
vs_wl s_wl 0 pwl(0 0 {1.5*tclk-50p} 0 {1.5*tclk+50p} {vdd} {2*tclk-50p} {vdd} {2*tclk+50p} 0
+ {3.5*tclk-50p} 0 {3.5*tclk+50p} {vdd} {4*tclk-50p} {vdd} {4*tclk+50p} 0)
xbuf_d d s_d vdd_bench 0 sg13g2_buf_1
xbuf_wen wen s_wen vdd_bench 0 sg13g2_buf_2
xbuf_wl wl s_wl vdd_bench 0 sg13g2_buf_2

* drivers and their column: the written word and 15 idle ones
xdut0 d wen bl0 blb0 vddw 0 write_driver
xdut1 d wen bl1 blb1 vddw 0 write_driver
xdut2 d wen bl2 blb2 vddw 0 write_driver
xdut3 d wen bl3 blb3 vddw 0 write_driver
xdut4 d wen bl4 blb4 vddw 0 write_driver
xword bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl 0 0 0 0 0 0 0 0 0 0 0 0 out vdd 0 cam_segment
xidle0 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out0 vdd 0 cam_segment
xidle1 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out1 vdd 0 cam_segment
xidle2 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out2 vdd 0 cam_segment
xidle3 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out3 vdd 0 cam_segment
xidle4 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out4 vdd 0 cam_segment
xidle5 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out5 vdd 0 cam_segment
xidle6 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out6 vdd 0 cam_segment
xidle7 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out7 vdd 0 cam_segment
xidle8 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out8 vdd 0 cam_segment
xidle9 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out9 vdd 0 cam_segment
xidle10 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out10 vdd 0 cam_segment
xidle11 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out11 vdd 0 cam_segment
xidle12 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out12 vdd 0 cam_segment
xidle13 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out13 vdd 0 cam_segment
xidle14 bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 out14 vdd 0 cam_segment
.ic v(xword.xc0.d)={vdd} v(xword.xc0.db)=0

.save v(bl0) v(wen) v(xword.xc0.d) v(vdd_bench) i(vvddw)
.tran 0.1n {6*tclk}

.control
run
let supply = v(vdd_bench)[0]
let half = 0.5 * supply
let tenth = 0.1 * supply
meas tran t_wen when v(wen)=$&half rise=1
meas tran t_bl when v(bl0)=$&tenth fall=1
let t_bitline_ns = (t_bl - t_wen) * 1e9
meas tran d_zero find v(xword.xc0.d) at=19.8n
meas tran d_one find v(xword.xc0.d) at=39.8n
let write_errors = (d_zero gt half) + (d_one lt half)
meas tran i_idle avg i(vvddw) from=50n to=60n
* one column's bit-line pair in sleep: its driver and the 16 access devices that the lines feed
let leak_column_na = -i_idle * 1e9 / 5
echo "t_bitline_ns = $&t_bitline_ns"
echo "write_errors = $&write_errors"
echo "leak_column_na = $&leak_column_na"
.endc
.end
