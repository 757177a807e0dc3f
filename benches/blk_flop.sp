cam16x15 blk_flop: leakage of a kit sg13g2_dfrbp_1 with its clock stopped, as the controller sleeps

.param tclk=10n

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 1
lvdd vdd_feed vdd 1n
vbench vdd_bench 0 {vdd}

* a few clocks that store a one, then the clock stops low
vs_clk s_clk 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd} {1.5*tclk} {vdd} {1.5*tclk+100p} 0
+ {2*tclk} 0 {2*tclk+100p} {vdd} {2.5*tclk} {vdd} {2.5*tclk+100p} 0)
vs_d s_d 0 {vdd}
vs_rst s_rst 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+100p} {vdd})
xbuf_clk clk s_clk vdd_bench 0 sg13g2_buf_1
xbuf_d d s_d vdd_bench 0 sg13g2_buf_1
xbuf_rst rst_n s_rst vdd_bench 0 sg13g2_buf_1

* the flip-flop on its own rail, loaded by one inverter
xdut q qn clk d rst_n vdd 0 sg13g2_dfrbp_1
xload qb q vdd_bench 0 sg13g2_inv_1

.save v(q) i(vvdd)
.tran 0.5n 100n

.control
run
meas tran q_final find v(q) at=99n
meas tran i_leak avg i(vvdd) from=60n to=100n
let leak_na = -i_leak * 1e9
echo "q_final_v = $&q_final"
echo "leak_na = $&leak_na"
.endc
.end
