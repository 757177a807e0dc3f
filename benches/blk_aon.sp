cam16x15 blk_aon: leakage of the synthesised always-on controller half asleep, clock stopped

.param tclk=10n

* supplies: the half's own rail through the macro's feed, and a bench rail for the stand-ins
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 1
lvdd vdd_feed vdd 1n
vbench vdd_bench 0 {vdd}

.include $ROOT/build/synth/cam_ctrl_aon.spice

* Reset for half a cycle, then three clock edges, which release the reset synchroniser, then the
* clock stops low. sleep is high throughout and pgood low, so the half leaves reset asleep with on
* low and iso high, as between beacons. pgood and the core's outputs are low, each driven by a kit
* buffer on the bench rail as the header's detector and the collapsed core (its rail about 8 mV at
* ff_hot) would hold them.
vs_clk s_clk 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd} {1.5*tclk} {vdd} {1.5*tclk+100p} 0
+ {2*tclk} 0 {2*tclk+100p} {vdd} {2.5*tclk} {vdd} {2.5*tclk+100p} 0
+ {3*tclk} 0 {3*tclk+100p} {vdd} {3.5*tclk} {vdd} {3.5*tclk+100p} 0)
vs_rst s_rst 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+100p} {vdd})
vs_sleep s_sleep 0 {vdd}
xbuf_clk clk s_clk vdd_bench 0 sg13g2_buf_1
xbuf_rst rst_n s_rst vdd_bench 0 sg13g2_buf_1
xbuf_sleep sleep s_sleep vdd_bench 0 sg13g2_buf_1
vs_low s_low 0 0
xbuf_pgood pgood s_low vdd_bench 0 sg13g2_buf_1
xbuf_core core s_low vdd_bench 0 sg13g2_buf_1

* core_busy, core_match_valid and core_match[15:0] at 0 V
xdut clk rst_n sleep pgood core core core core core core core core core core core core core core
+ core core core core core_rst_n accept awake match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15 match_valid ready asleep run drven
+ on iso vdd 0 cam_ctrl_aon

* the loads that matter in sleep: the header's driver on on, the clamps on iso, the core's reset
xload_on on_b on vdd_bench 0 sg13g2_inv_1
xload_iso iso_b iso vdd_bench 0 sg13g2_inv_1
xload_rst rst_b core_rst_n vdd_bench 0 sg13g2_buf_8

.save v(asleep) v(on) v(iso) i(vvdd)
.tran 0.5n 100n

.control
run
meas tran asleep_final find v(asleep) at=99n
meas tran on_final find v(on) at=99n
meas tran i_leak avg i(vvdd) from=60n to=100n
let leak_na = -i_leak * 1e9
echo "asleep_v = $&asleep_final"
echo "on_v = $&on_final"
echo "leak_na = $&leak_na"
.endc
.end
