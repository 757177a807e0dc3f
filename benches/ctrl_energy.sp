cam16x15 controller energy: synthesised cam_ctrl on transistors, leakage in reset, then 24 random searches

.param tclk=10n

* controller supply and its decoupling
* Half the MIM bank sits behind rsil (about 28 ohm a unit, 14 ohm for the pair, near the feed's
* characteristic impedance) to damp the 1 nH feed. They are 4 um wide to keep the clock-edge
* current under the kit's jmax, which a 1 um one exceeds.
vctrl vdd_src 0 {vdd}
rctrl_feed vdd_src vdd_feed 1
lctrl_feed vdd_feed vdd_ctrl 1n
xdecap0 vdd_ctrl 0 cap_cmim w=29u l=29u
xdecap1 vdd_ctrl 0 cap_cmim w=29u l=29u
xdamp2 vdd_ctrl damp2 0 rsil w=4u l=14.7u
xdecap2 damp2 0 cap_cmim w=29u l=29u
xdamp3 vdd_ctrl damp3 0 rsil w=4u l=14.7u
xdecap3 damp3 0 cap_cmim w=29u l=29u

* bench rail of the stimulus buffers and the loads, outside the measured current
vbench vdd_bench 0 {vdd}

.include $ROOT/build/synth/cam_ctrl.spice
.include $ROOT/tests/cases/ctrl_energy.stim.sp

xctrl clk rst_n search key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13
+ key14 force write addr0 addr1 addr2 addr3 data0 data1 data2 data3 data4 data5 data6 data7 data8
+ data9 data10 data11 data12 data13 data14 sleep match_0 match_1 match_2 match_3 match_4 match_5 match_6
+ match_7 match_8 match_9 match_10 match_11 match_12 match_13 match_14 match_15 match_valid ready asleep m1_0
+ m1_1 m1_2 m1_3 m1_4 m1_5 m1_6 m1_7 m1_8 m1_9 m1_10 m1_11 m1_12 m1_13 m1_14 m1_15 m2_0 m2_1 m2_2
+ m2_3 m2_4 m2_5 m2_6 m2_7 m2_8 m2_9 m2_10 m2_11 m2_12 m2_13 m2_14 m2_15 m3_0 m3_1 m3_2 m3_3 m3_4
+ m3_5 m3_6 m3_7 m3_8 m3_9 m3_10 m3_11 m3_12 m3_13 m3_14 m3_15 akey0 akey1 akey2 akey3 akey4 akey5
+ akey6 akey7 akey8 akey9 akey10 akey11 akey12 akey13 akey14 drven run en1 en2_0 en2_1 en2_2 en2_3
+ en2_4 en2_5 en2_6 en2_7 en2_8 en2_9 en2_10 en2_11 en2_12 en2_13 en2_14 en2_15 en3_0 en3_1 en3_2
+ en3_3 en3_4 en3_5 en3_6 en3_7 en3_8 en3_9 en3_10 en3_11 en3_12 en3_13 en3_14 en3_15 wl0 wl1 wl2
+ wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata0 wdata1 wdata2 wdata3 wdata4
+ wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wen pgood on iso vdd_ctrl 0
+ cam_ctrl

* clock through kit buffers
xbuf_clk0 clk_mid s_clk vdd_bench 0 sg13g2_buf_2
xbuf_clk1 clk clk_mid vdd_bench 0 sg13g2_buf_8

* user inputs
xin_rst_n rst_n s_rst_n vdd_bench 0 sg13g2_buf_1
xin_search search s_search vdd_bench 0 sg13g2_buf_1
xin_force force s_force vdd_bench 0 sg13g2_buf_1
xin_write write s_write vdd_bench 0 sg13g2_buf_1
xin_sleep sleep s_sleep vdd_bench 0 sg13g2_buf_1
xin_key0 key0 s_key0 vdd_bench 0 sg13g2_buf_1
xin_key1 key1 s_key1 vdd_bench 0 sg13g2_buf_1
xin_key2 key2 s_key2 vdd_bench 0 sg13g2_buf_1
xin_key3 key3 s_key3 vdd_bench 0 sg13g2_buf_1
xin_key4 key4 s_key4 vdd_bench 0 sg13g2_buf_1
xin_key5 key5 s_key5 vdd_bench 0 sg13g2_buf_1
xin_key6 key6 s_key6 vdd_bench 0 sg13g2_buf_1
xin_key7 key7 s_key7 vdd_bench 0 sg13g2_buf_1
xin_key8 key8 s_key8 vdd_bench 0 sg13g2_buf_1
xin_key9 key9 s_key9 vdd_bench 0 sg13g2_buf_1
xin_key10 key10 s_key10 vdd_bench 0 sg13g2_buf_1
xin_key11 key11 s_key11 vdd_bench 0 sg13g2_buf_1
xin_key12 key12 s_key12 vdd_bench 0 sg13g2_buf_1
xin_key13 key13 s_key13 vdd_bench 0 sg13g2_buf_1
xin_key14 key14 s_key14 vdd_bench 0 sg13g2_buf_1
xin_addr0 addr0 s_addr0 vdd_bench 0 sg13g2_buf_1
xin_addr1 addr1 s_addr1 vdd_bench 0 sg13g2_buf_1
xin_addr2 addr2 s_addr2 vdd_bench 0 sg13g2_buf_1
xin_addr3 addr3 s_addr3 vdd_bench 0 sg13g2_buf_1
xin_data0 data0 s_data0 vdd_bench 0 sg13g2_buf_1
xin_data1 data1 s_data1 vdd_bench 0 sg13g2_buf_1
xin_data2 data2 s_data2 vdd_bench 0 sg13g2_buf_1
xin_data3 data3 s_data3 vdd_bench 0 sg13g2_buf_1
xin_data4 data4 s_data4 vdd_bench 0 sg13g2_buf_1
xin_data5 data5 s_data5 vdd_bench 0 sg13g2_buf_1
xin_data6 data6 s_data6 vdd_bench 0 sg13g2_buf_1
xin_data7 data7 s_data7 vdd_bench 0 sg13g2_buf_1
xin_data8 data8 s_data8 vdd_bench 0 sg13g2_buf_1
xin_data9 data9 s_data9 vdd_bench 0 sg13g2_buf_1
xin_data10 data10 s_data10 vdd_bench 0 sg13g2_buf_1
xin_data11 data11 s_data11 vdd_bench 0 sg13g2_buf_1
xin_data12 data12 s_data12 vdd_bench 0 sg13g2_buf_1
xin_data13 data13 s_data13 vdd_bench 0 sg13g2_buf_1
xin_data14 data14 s_data14 vdd_bench 0 sg13g2_buf_1

* sense outputs of the array
xin_m1_0 m1_0 s_m1_0 vdd_bench 0 sg13g2_buf_1
xin_m1_1 m1_1 s_m1_1 vdd_bench 0 sg13g2_buf_1
xin_m1_2 m1_2 s_m1_2 vdd_bench 0 sg13g2_buf_1
xin_m1_3 m1_3 s_m1_3 vdd_bench 0 sg13g2_buf_1
xin_m1_4 m1_4 s_m1_4 vdd_bench 0 sg13g2_buf_1
xin_m1_5 m1_5 s_m1_5 vdd_bench 0 sg13g2_buf_1
xin_m1_6 m1_6 s_m1_6 vdd_bench 0 sg13g2_buf_1
xin_m1_7 m1_7 s_m1_7 vdd_bench 0 sg13g2_buf_1
xin_m1_8 m1_8 s_m1_8 vdd_bench 0 sg13g2_buf_1
xin_m1_9 m1_9 s_m1_9 vdd_bench 0 sg13g2_buf_1
xin_m1_10 m1_10 s_m1_10 vdd_bench 0 sg13g2_buf_1
xin_m1_11 m1_11 s_m1_11 vdd_bench 0 sg13g2_buf_1
xin_m1_12 m1_12 s_m1_12 vdd_bench 0 sg13g2_buf_1
xin_m1_13 m1_13 s_m1_13 vdd_bench 0 sg13g2_buf_1
xin_m1_14 m1_14 s_m1_14 vdd_bench 0 sg13g2_buf_1
xin_m1_15 m1_15 s_m1_15 vdd_bench 0 sg13g2_buf_1
xin_m2_0 m2_0 s_m2_0 vdd_bench 0 sg13g2_buf_1
xin_m2_1 m2_1 s_m2_1 vdd_bench 0 sg13g2_buf_1
xin_m2_2 m2_2 s_m2_2 vdd_bench 0 sg13g2_buf_1
xin_m2_3 m2_3 s_m2_3 vdd_bench 0 sg13g2_buf_1
xin_m2_4 m2_4 s_m2_4 vdd_bench 0 sg13g2_buf_1
xin_m2_5 m2_5 s_m2_5 vdd_bench 0 sg13g2_buf_1
xin_m2_6 m2_6 s_m2_6 vdd_bench 0 sg13g2_buf_1
xin_m2_7 m2_7 s_m2_7 vdd_bench 0 sg13g2_buf_1
xin_m2_8 m2_8 s_m2_8 vdd_bench 0 sg13g2_buf_1
xin_m2_9 m2_9 s_m2_9 vdd_bench 0 sg13g2_buf_1
xin_m2_10 m2_10 s_m2_10 vdd_bench 0 sg13g2_buf_1
xin_m2_11 m2_11 s_m2_11 vdd_bench 0 sg13g2_buf_1
xin_m2_12 m2_12 s_m2_12 vdd_bench 0 sg13g2_buf_1
xin_m2_13 m2_13 s_m2_13 vdd_bench 0 sg13g2_buf_1
xin_m2_14 m2_14 s_m2_14 vdd_bench 0 sg13g2_buf_1
xin_m2_15 m2_15 s_m2_15 vdd_bench 0 sg13g2_buf_1
xin_m3_0 m3_0 s_m3_0 vdd_bench 0 sg13g2_buf_1
xin_m3_1 m3_1 s_m3_1 vdd_bench 0 sg13g2_buf_1
xin_m3_2 m3_2 s_m3_2 vdd_bench 0 sg13g2_buf_1
xin_m3_3 m3_3 s_m3_3 vdd_bench 0 sg13g2_buf_1
xin_m3_4 m3_4 s_m3_4 vdd_bench 0 sg13g2_buf_1
xin_m3_5 m3_5 s_m3_5 vdd_bench 0 sg13g2_buf_1
xin_m3_6 m3_6 s_m3_6 vdd_bench 0 sg13g2_buf_1
xin_m3_7 m3_7 s_m3_7 vdd_bench 0 sg13g2_buf_1
xin_m3_8 m3_8 s_m3_8 vdd_bench 0 sg13g2_buf_1
xin_m3_9 m3_9 s_m3_9 vdd_bench 0 sg13g2_buf_1
xin_m3_10 m3_10 s_m3_10 vdd_bench 0 sg13g2_buf_1
xin_m3_11 m3_11 s_m3_11 vdd_bench 0 sg13g2_buf_1
xin_m3_12 m3_12 s_m3_12 vdd_bench 0 sg13g2_buf_1
xin_m3_13 m3_13 s_m3_13 vdd_bench 0 sg13g2_buf_1
xin_m3_14 m3_14 s_m3_14 vdd_bench 0 sg13g2_buf_1
xin_m3_15 m3_15 s_m3_15 vdd_bench 0 sg13g2_buf_1

* loads: the kit buffer that each output meets in the macro benches
* Both halves share the controller's feed here, with no header. pgood is on through two kit delay
* cells, because the always-on half latches pgood on its rising edge, which must come after on rises.
xpgood0 pgood_mid on vdd_ctrl 0 sg13g2_dlygate4sd3_1
xpgood1 pgood pgood_mid vdd_ctrl 0 sg13g2_dlygate4sd3_1
xload_iso load_iso iso vdd_bench 0 sg13g2_buf_2
xload_match0 load_match0 match_0 vdd_bench 0 sg13g2_buf_1
xload_match1 load_match1 match_1 vdd_bench 0 sg13g2_buf_1
xload_match2 load_match2 match_2 vdd_bench 0 sg13g2_buf_1
xload_match3 load_match3 match_3 vdd_bench 0 sg13g2_buf_1
xload_match4 load_match4 match_4 vdd_bench 0 sg13g2_buf_1
xload_match5 load_match5 match_5 vdd_bench 0 sg13g2_buf_1
xload_match6 load_match6 match_6 vdd_bench 0 sg13g2_buf_1
xload_match7 load_match7 match_7 vdd_bench 0 sg13g2_buf_1
xload_match8 load_match8 match_8 vdd_bench 0 sg13g2_buf_1
xload_match9 load_match9 match_9 vdd_bench 0 sg13g2_buf_1
xload_match10 load_match10 match_10 vdd_bench 0 sg13g2_buf_1
xload_match11 load_match11 match_11 vdd_bench 0 sg13g2_buf_1
xload_match12 load_match12 match_12 vdd_bench 0 sg13g2_buf_1
xload_match13 load_match13 match_13 vdd_bench 0 sg13g2_buf_1
xload_match14 load_match14 match_14 vdd_bench 0 sg13g2_buf_1
xload_match15 load_match15 match_15 vdd_bench 0 sg13g2_buf_1
xload_match_valid load_match_valid match_valid vdd_bench 0 sg13g2_buf_1
xload_ready load_ready ready vdd_bench 0 sg13g2_buf_1
xload_asleep load_asleep asleep vdd_bench 0 sg13g2_buf_1
xload_akey0 load_akey0 akey0 vdd_bench 0 sg13g2_buf_1
xload_akey1 load_akey1 akey1 vdd_bench 0 sg13g2_buf_1
xload_akey2 load_akey2 akey2 vdd_bench 0 sg13g2_buf_1
xload_akey3 load_akey3 akey3 vdd_bench 0 sg13g2_buf_1
xload_akey4 load_akey4 akey4 vdd_bench 0 sg13g2_buf_1
xload_akey5 load_akey5 akey5 vdd_bench 0 sg13g2_buf_1
xload_akey6 load_akey6 akey6 vdd_bench 0 sg13g2_buf_1
xload_akey7 load_akey7 akey7 vdd_bench 0 sg13g2_buf_1
xload_akey8 load_akey8 akey8 vdd_bench 0 sg13g2_buf_1
xload_akey9 load_akey9 akey9 vdd_bench 0 sg13g2_buf_1
xload_akey10 load_akey10 akey10 vdd_bench 0 sg13g2_buf_1
xload_akey11 load_akey11 akey11 vdd_bench 0 sg13g2_buf_1
xload_akey12 load_akey12 akey12 vdd_bench 0 sg13g2_buf_1
xload_akey13 load_akey13 akey13 vdd_bench 0 sg13g2_buf_1
xload_akey14 load_akey14 akey14 vdd_bench 0 sg13g2_buf_1
xload_drven load_drven drven vdd_bench 0 sg13g2_buf_1
xload_run load_run run vdd_bench 0 sg13g2_buf_1
xload_en1 load_en1 en1 vdd_bench 0 sg13g2_buf_1
xload_en2_0 load_en2_0 en2_0 vdd_bench 0 sg13g2_buf_1
xload_en2_1 load_en2_1 en2_1 vdd_bench 0 sg13g2_buf_1
xload_en2_2 load_en2_2 en2_2 vdd_bench 0 sg13g2_buf_1
xload_en2_3 load_en2_3 en2_3 vdd_bench 0 sg13g2_buf_1
xload_en2_4 load_en2_4 en2_4 vdd_bench 0 sg13g2_buf_1
xload_en2_5 load_en2_5 en2_5 vdd_bench 0 sg13g2_buf_1
xload_en2_6 load_en2_6 en2_6 vdd_bench 0 sg13g2_buf_1
xload_en2_7 load_en2_7 en2_7 vdd_bench 0 sg13g2_buf_1
xload_en2_8 load_en2_8 en2_8 vdd_bench 0 sg13g2_buf_1
xload_en2_9 load_en2_9 en2_9 vdd_bench 0 sg13g2_buf_1
xload_en2_10 load_en2_10 en2_10 vdd_bench 0 sg13g2_buf_1
xload_en2_11 load_en2_11 en2_11 vdd_bench 0 sg13g2_buf_1
xload_en2_12 load_en2_12 en2_12 vdd_bench 0 sg13g2_buf_1
xload_en2_13 load_en2_13 en2_13 vdd_bench 0 sg13g2_buf_1
xload_en2_14 load_en2_14 en2_14 vdd_bench 0 sg13g2_buf_1
xload_en2_15 load_en2_15 en2_15 vdd_bench 0 sg13g2_buf_1
xload_en3_0 load_en3_0 en3_0 vdd_bench 0 sg13g2_buf_1
xload_en3_1 load_en3_1 en3_1 vdd_bench 0 sg13g2_buf_1
xload_en3_2 load_en3_2 en3_2 vdd_bench 0 sg13g2_buf_1
xload_en3_3 load_en3_3 en3_3 vdd_bench 0 sg13g2_buf_1
xload_en3_4 load_en3_4 en3_4 vdd_bench 0 sg13g2_buf_1
xload_en3_5 load_en3_5 en3_5 vdd_bench 0 sg13g2_buf_1
xload_en3_6 load_en3_6 en3_6 vdd_bench 0 sg13g2_buf_1
xload_en3_7 load_en3_7 en3_7 vdd_bench 0 sg13g2_buf_1
xload_en3_8 load_en3_8 en3_8 vdd_bench 0 sg13g2_buf_1
xload_en3_9 load_en3_9 en3_9 vdd_bench 0 sg13g2_buf_1
xload_en3_10 load_en3_10 en3_10 vdd_bench 0 sg13g2_buf_1
xload_en3_11 load_en3_11 en3_11 vdd_bench 0 sg13g2_buf_1
xload_en3_12 load_en3_12 en3_12 vdd_bench 0 sg13g2_buf_1
xload_en3_13 load_en3_13 en3_13 vdd_bench 0 sg13g2_buf_1
xload_en3_14 load_en3_14 en3_14 vdd_bench 0 sg13g2_buf_1
xload_en3_15 load_en3_15 en3_15 vdd_bench 0 sg13g2_buf_1
xload_wl0 load_wl0 wl0 vdd_bench 0 sg13g2_buf_1
xload_wl1 load_wl1 wl1 vdd_bench 0 sg13g2_buf_1
xload_wl2 load_wl2 wl2 vdd_bench 0 sg13g2_buf_1
xload_wl3 load_wl3 wl3 vdd_bench 0 sg13g2_buf_1
xload_wl4 load_wl4 wl4 vdd_bench 0 sg13g2_buf_1
xload_wl5 load_wl5 wl5 vdd_bench 0 sg13g2_buf_1
xload_wl6 load_wl6 wl6 vdd_bench 0 sg13g2_buf_1
xload_wl7 load_wl7 wl7 vdd_bench 0 sg13g2_buf_1
xload_wl8 load_wl8 wl8 vdd_bench 0 sg13g2_buf_1
xload_wl9 load_wl9 wl9 vdd_bench 0 sg13g2_buf_1
xload_wl10 load_wl10 wl10 vdd_bench 0 sg13g2_buf_1
xload_wl11 load_wl11 wl11 vdd_bench 0 sg13g2_buf_1
xload_wl12 load_wl12 wl12 vdd_bench 0 sg13g2_buf_1
xload_wl13 load_wl13 wl13 vdd_bench 0 sg13g2_buf_1
xload_wl14 load_wl14 wl14 vdd_bench 0 sg13g2_buf_1
xload_wl15 load_wl15 wl15 vdd_bench 0 sg13g2_buf_1
xload_wdata0 load_wdata0 wdata0 vdd_bench 0 sg13g2_buf_1
xload_wdata1 load_wdata1 wdata1 vdd_bench 0 sg13g2_buf_1
xload_wdata2 load_wdata2 wdata2 vdd_bench 0 sg13g2_buf_1
xload_wdata3 load_wdata3 wdata3 vdd_bench 0 sg13g2_buf_1
xload_wdata4 load_wdata4 wdata4 vdd_bench 0 sg13g2_buf_1
xload_wdata5 load_wdata5 wdata5 vdd_bench 0 sg13g2_buf_1
xload_wdata6 load_wdata6 wdata6 vdd_bench 0 sg13g2_buf_1
xload_wdata7 load_wdata7 wdata7 vdd_bench 0 sg13g2_buf_1
xload_wdata8 load_wdata8 wdata8 vdd_bench 0 sg13g2_buf_1
xload_wdata9 load_wdata9 wdata9 vdd_bench 0 sg13g2_buf_1
xload_wdata10 load_wdata10 wdata10 vdd_bench 0 sg13g2_buf_1
xload_wdata11 load_wdata11 wdata11 vdd_bench 0 sg13g2_buf_1
xload_wdata12 load_wdata12 wdata12 vdd_bench 0 sg13g2_buf_1
xload_wdata13 load_wdata13 wdata13 vdd_bench 0 sg13g2_buf_1
xload_wdata14 load_wdata14 wdata14 vdd_bench 0 sg13g2_buf_1
xload_wen load_wen wen vdd_bench 0 sg13g2_buf_1

.csparam vdd_level = {vdd}
.csparam period = {tclk}

.save v(clk) i(vctrl) v(match_valid)
.save v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7)
.save v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15)
.save v(en2_0) v(en2_1) v(en2_2) v(en2_3) v(en2_4) v(en2_5) v(en2_6) v(en2_7)
.save v(en2_8) v(en2_9) v(en2_10) v(en2_11) v(en2_12) v(en2_13) v(en2_14) v(en2_15)
.save v(en3_0) v(en3_1) v(en3_2) v(en3_3) v(en3_4) v(en3_5) v(en3_6) v(en3_7)
.save v(en3_8) v(en3_9) v(en3_10) v(en3_11) v(en3_12) v(en3_13) v(en3_14) v(en3_15)
.tran 0.5n {36*tclk}

.control
run
if time[length(time)-1] lt (last_clocked + 0.5) * period
  echo "ctrl_energy: the transient ended early"
  quit 1
end

* controller charge over a window, trapezoids on the simulator's own points
let count = length(time)
let middle = (time[1,count-1] + time[0,count-2]) / 2
let slice = (time[1,count-1] - time[0,count-2]) * (i(vctrl)[1,count-1] + i(vctrl)[0,count-2]) / 2

* search window: 24 periods from 1 ns before the first search edge
let start = first_search * period - 1n
let stop = start + searches * period
let inside = (middle ge start) * (middle lt stop)
let energy = -mean(slice * inside) * (count - 1) * vdd_level / searches
let ctrl_energy_pj = energy * 1e12
echo "ctrl_energy_pj = $&ctrl_energy_pj"

* leakage: 20 ns in reset before the clock starts
let start = leakage_start
let stop = leakage_stop
let inside = (middle ge start) * (middle lt stop)
let leakage_ua = -mean(slice * inside) * (count - 1) / (stop - start) * 1e6
echo "leakage_ua = $&leakage_ua"

* outputs sampled in the middle of each cycle
linearize v(match_valid) v(match_0) v(match_1) v(match_2) v(match_3) v(match_4) v(match_5) v(match_6) v(match_7) v(match_8) v(match_9) v(match_10) v(match_11) v(match_12) v(match_13) v(match_14) v(match_15) v(en2_0) v(en2_1) v(en2_2) v(en2_3) v(en2_4) v(en2_5) v(en2_6) v(en2_7) v(en2_8) v(en2_9) v(en2_10) v(en2_11) v(en2_12) v(en2_13) v(en2_14) v(en2_15) v(en3_0) v(en3_1) v(en3_2) v(en3_3) v(en3_4) v(en3_5) v(en3_6) v(en3_7) v(en3_8) v(en3_9) v(en3_10) v(en3_11) v(en3_12) v(en3_13) v(en3_14) v(en3_15)
let step = time[1] - time[0]

let pulses = 0
let edge = 1
dowhile edge le last_clocked
  let index = floor(((edge + 0.5) * period) / step + 0.5)
  let pulses = pulses + (v(match_valid)[index] gt vdd_level / 2)
  let edge = edge + 1
end
echo "match_valid_pulses = $&pulses"

* en2 carries m1 of the search one edge back, en3 m2 two edges back, match m3 three edges back
let wrong = 0
let checked = 0
let search = 1
dowhile search le searches
  let delay = 1
  foreach stage en2 en3 match
    set name = expect_{$stage}_{$&search}
    let expected = $name
    let index = floor(((first_search + search - 1 + delay + 0.5) * period) / step + 0.5)
    let word = 0
    dowhile word lt 16
      set node = {$stage}_{$&word}
      let seen = v({$node})[index] gt vdd_level / 2
      let wanted = floor(expected / 2^word) % 2
      let wrong = wrong + (seen ne wanted)
      let checked = checked + 1
      let word = word + 1
    end
    let delay = delay + 1
  end
  let search = search + 1
end
echo "wrong_bits = $&wrong"
echo "checked_bits = $&checked"
.endc
.end
