blk_driver: global search-line driver with its line and receiver

* driver supply offset, 50 mV in the second run
.param vdd_drop = 0

* bench rail for the clock and input buffers
vrail rail 0 {vdd}

* driver supplies
vdd_src vdd_s 0 {vdd - vdd_drop}
rdd vdd_s vdd_r 1
ldd vdd_r vdd 1n
vddl_src vddl_s 0 {vddl}
rddl vddl_s vddl_r 10
lddl vddl_r vddl 1n

* receiver supply
vrx_src vrx_s 0 {vdd}
rrx vrx_s vrx_r 1
lrx vrx_r vrx 1n

* clock, rising edges every 10 ns from 10 ns
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xbuf_clk clk clk_s rail 0 sg13g2_buf_1

* register outputs, 0.45 ns after the clock edges
* en rises at 10 ns and falls at 60 ns, in toggles at 20, 30 and 40 ns
ven en_s 0 pwl(0 0 10.45n 0 10.55n {vdd} 60.45n {vdd} 60.55n 0)
vin in_s 0 pwl(0 0 20.45n 0 20.55n {vdd} 30.45n {vdd} 30.55n 0 40.45n 0 40.55n {vdd})
* The receiver stops one cycle before the driver to keep its kickback out of the settled level.
vrxen rxen_s 0 pwl(0 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0)
xbuf_in in in_s rail 0 sg13g2_buf_1
xbuf_en en en_s rail 0 sg13g2_buf_1
xbuf_rxen rxen rxen_s rail 0 sg13g2_buf_1

* driver and receiver
xdut in en gsl gslb vdd vddl 0 sl_driver
xrx gsl gslb clk rxen lsl lslb vrx 0 sl_receiver

* local-line load, 16 compare gates and 50 um of wire a line
* The gates are load only and need no mismatch draw, so m=16 stands for them.
xga 0 lsl 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u m=16
xgb 0 lslb 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u m=16
cwa lsl 0 10f
cwb lslb 0 10f

.save v(clk) v(rail) v(vddl_s) v(gsl) v(gslb) v(lsl) v(lslb) i(vdd_src) i(vddl_src)
.tran 10p 80n

.control

* nominal supply
run

meas tran vdd_level find v(rail) at=5n
meas tran vddl_level find v(vddl_s) at=5n
let clk_half = vdd_level/2
let v90 = 0.9*vddl_level
let v10 = 0.1*vddl_level

meas tran t_edge_a when v(clk)=$&clk_half rise=1 from=19n
meas tran t_edge_b when v(clk)=$&clk_half rise=1 from=29n
meas tran t_eval_a when v(clk)=$&clk_half fall=1 from=24n
meas tran t_eval_b when v(clk)=$&clk_half fall=1 from=34n

* falling lines
meas tran t_fall_a when v(gslb)=$&v10 fall=1 from=20n
meas tran t_fall_b when v(gsl)=$&v10 fall=1 from=30n
let t_fall_ns = (t_fall_a - t_edge_a)*1e9
if (t_fall_b - t_edge_b)*1e9 > t_fall_ns
  let t_fall_ns = (t_fall_b - t_edge_b)*1e9
end
echo "t_fall_ns = $&t_fall_ns"

* rising lines to 90% of vddl, where they get there
meas tran top_a max v(gsl) from=20n to=30n
meas tran top_b max v(gslb) from=30n to=40n
if top_a > v90 & top_b > v90
  meas tran t_rise_a when v(gsl)=$&v90 rise=1 from=20n
  meas tran t_rise_b when v(gslb)=$&v90 rise=1 from=30n
  let t_rise_90_ns = (t_rise_a - t_edge_a)*1e9
  if (t_rise_b - t_edge_b)*1e9 > t_rise_90_ns
    let t_rise_90_ns = (t_rise_b - t_edge_b)*1e9
  end
  echo "t_rise_90_ns = $&t_rise_90_ns"
else
  echo "t_rise_90_ns: line stays below 90% of vddl"
end

* high level at the evaluate edge and settled
meas tran eval_a find v(gsl) at=$&t_eval_a
meas tran eval_b find v(gslb) at=$&t_eval_b
let v_eval_v = eval_a
if eval_b < eval_a
  let v_eval_v = eval_b
end
echo "v_eval_v = $&v_eval_v"
meas tran v_high_v find v(gsl) at=59.5n

* receiver decisions at the end of three evaluate phases
let split = v(lsl) - v(lslb)
meas tran split_a find split at=29.8n
meas tran split_b find split at=39.8n
meas tran split_c find split at=49.8n
let rx_wrong_bits = 0
if split_a < 0.8*vdd_level
  let rx_wrong_bits = rx_wrong_bits + 1
end
if split_b > -0.8*vdd_level
  let rx_wrong_bits = rx_wrong_bits + 1
end
if split_c < 0.8*vdd_level
  let rx_wrong_bits = rx_wrong_bits + 1
end

* disabled lines
meas tran off_a max v(gsl) from=70n to=80n
meas tran off_b max v(gslb) from=70n to=80n
let v_low_disabled_mv = off_a*1e3
if off_b > off_a
  let v_low_disabled_mv = off_b*1e3
end
echo "v_low_disabled_mv = $&v_low_disabled_mv"

* energy of two toggles of in, both rails
meas tran q_vdd integ i(vdd_src) from=20n to=40n
meas tran q_vddl integ i(vddl_src) from=20n to=40n
let energy_toggle_fj = -(q_vdd*vdd_level + q_vddl*vddl_level)/2*1e15
echo "energy_toggle_fj = $&energy_toggle_fj"

* leakage with en low, both rails
meas tran i_vdd_off avg i(vdd_src) from=72n to=80n
meas tran i_vddl_off avg i(vddl_src) from=72n to=80n
let leak_na = -(i_vdd_off + i_vddl_off)*1e9
echo "leak_na = $&leak_na"

* driver supply 50 mV low, same mismatch draw
* Vectors stay with their own run, so the figures carried over go through variables.
set clk_half = $&clk_half
set rail_high = $&vdd_level
set high_nominal = $&v_high_v
set wrong_nominal = $&rx_wrong_bits
alterparam vdd_drop = 0.05
reset
run

meas tran t_edge_low_a when v(clk)=$clk_half rise=1 from=19n
meas tran t_edge_low_b when v(clk)=$clk_half rise=1 from=29n
meas tran t_eval_low_a when v(clk)=$clk_half fall=1 from=24n
meas tran t_eval_low_b when v(clk)=$clk_half fall=1 from=34n

* rising lines to 0.35 V
meas tran top_low_a max v(gsl) from=20n to=30n
meas tran top_low_b max v(gslb) from=30n to=40n
if top_low_a > 0.35 & top_low_b > 0.35
  meas tran t_rise_low_a when v(gsl)=0.35 rise=1 from=20n
  meas tran t_rise_low_b when v(gslb)=0.35 rise=1 from=30n
  let t_rise_035_ns = (t_rise_low_a - t_edge_low_a)*1e9
  if (t_rise_low_b - t_edge_low_b)*1e9 > t_rise_035_ns
    let t_rise_035_ns = (t_rise_low_b - t_edge_low_b)*1e9
  end
  echo "t_rise_035_ns = $&t_rise_035_ns"
else
  echo "t_rise_035_ns: line stays below 0.35 V"
end

* high level at the evaluate edge and settled
meas tran eval_low_a find v(gsl) at=$&t_eval_low_a
meas tran eval_low_b find v(gslb) at=$&t_eval_low_b
let v_eval_low_vdd_v = eval_low_a
if eval_low_b < eval_low_a
  let v_eval_low_vdd_v = eval_low_b
end
echo "v_eval_low_vdd_v = $&v_eval_low_vdd_v"
meas tran v_high_low_vdd_v find v(gsl) at=59.5n
let v_high_shift_mv = ($high_nominal - v_high_low_vdd_v)*1e3
echo "v_high_shift_mv = $&v_high_shift_mv"

* receiver decisions
let split_low = v(lsl) - v(lslb)
meas tran split_low_a find split_low at=29.8n
meas tran split_low_b find split_low at=39.8n
meas tran split_low_c find split_low at=49.8n
let rx_wrong_bits = $wrong_nominal
if split_low_a < 0.8*$rail_high
  let rx_wrong_bits = rx_wrong_bits + 1
end
if split_low_b > -0.8*$rail_high
  let rx_wrong_bits = rx_wrong_bits + 1
end
if split_low_c < 0.8*$rail_high
  let rx_wrong_bits = rx_wrong_bits + 1
end
echo "rx_wrong_bits = $&rx_wrong_bits"
.endc

.end
