blk_receiver: search-line receiver with its local-line load, fed by the line driver

.param swing = 0.35
.csparam vdd_level = {vdd}

* receiver supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 1n

* driver supply, kept apart so that the receiver current is measured alone
vdrv vdrv_src 0 {vdd}
rdrv vdrv_src vdrv_r 1
ldrv vdrv_r vdrv 1n

* low-swing rail
* The rail drops to 0.35 V in cycles 0, 1, 5 and 6. That holds the high global line at 0.35 V,
* the least that the line budget allows at the slow corners.
vlow vddl_src 0 pwl(0 {swing} 20.3n {swing} 20.4n {vddl} 50.3n {vddl} 50.4n {swing}
+ 70.3n {swing} 70.4n {vddl})
rlow vddl_src vddl_r 10
llow vddl_r vddl 1n

* bench rail for the buffers
vbench vbench 0 {vdd}

* array clock, stopped low from 75 ns as in sleep
vclk clk_src 0 pwl(0 {vdd} 5.0n {vdd} 5.1n 0 10.0n 0 10.1n {vdd} 15.0n {vdd} 15.1n 0
+ 20.0n 0 20.1n {vdd} 25.0n {vdd} 25.1n 0 30.0n 0 30.1n {vdd} 35.0n {vdd} 35.1n 0
+ 40.0n 0 40.1n {vdd} 45.0n {vdd} 45.1n 0 50.0n 0 50.1n {vdd} 55.0n {vdd} 55.1n 0
+ 60.0n 0 60.1n {vdd} 65.0n {vdd} 65.1n 0 70.0n 0 70.1n {vdd} 75.0n {vdd} 75.1n 0)
vrun run_src 0 {vdd}
xbclk clk_buf clk_src vbench 0 sg13g2_buf_1
xbrun run run_src vbench 0 sg13g2_buf_1
xand clk clk_buf run vbench 0 sg13g2_and2_1

* key bit and driver enable, 0.45 ns after the rising edges
vkey key_src 0 pwl(0 {vdd} 10.45n {vdd} 10.55n 0 20.45n 0 20.55n {vdd} 30.45n {vdd} 30.55n 0
+ 40.45n 0 40.55n {vdd} 50.45n {vdd} 50.55n 0 60.45n 0 60.55n {vdd})
vdrven drven_src 0 pwl(0 {vdd} 71.4n {vdd} 71.5n 0)
xbkey key key_src vbench 0 sg13g2_buf_1
xbdrven drven drven_src vbench 0 sg13g2_buf_1

* receiver enable, 1.4 ns after the rising edges, low through cycle 4 and in sleep
ven en_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 41.4n {vdd} 41.5n 0 51.4n 0 51.5n {vdd} 71.4n {vdd} 71.5n 0)
xben en en_src vbench 0 sg13g2_buf_1

* driver with its global-line wire, and the receiver
xdrv key drven gsl_drv gslb_drv vdrv vddl 0 sl_driver
vpa gsl_drv gsl 0
vpb gslb_drv gslb 0
xdut gsl gslb clk en lsl lslb vdd 0 sl_receiver

* local-line load
* 16 compare gates and 50 um of wire on each line. The gates are load only and need no mismatch
* draw, so one instance with m=16 stands for them.
vila lsl lsl_load 0
vilb lslb lslb_load 0
xga 0 lsl_load 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xgb 0 lslb_load 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
* wire estimate
cwa lsl_load 0 10f
cwb lslb_load 0 10f

.save v(clk) v(lsl) v(lslb) v(gsl) v(gslb) i(vsup) i(vila) i(vilb) i(vpa) i(vpb)

.control
tran 20p 200n

let rail = vdd_level
let high = 0.9 * rail
let low = 0.1 * rail
let half = 0.5 * rail
let psup = -rail * i(vsup)

* expected winner of each cycle: 1 lsl, 2 lslb, 0 receiver disabled
compose winner values 1 2 1 2 0 2 1

let wrong = 0
let t_worst = 0
let kick = 0
let i_late = 0
let e_worst = 0
let e_line = 0
let c_worst = 0
let index = 0
while index < 7
  let t0 = index * 10n
  let t_pre = t0 + 1n
  let t_key = t0 + 0.3n
  let t_fall = t0 + 5n
  let t_settle = t0 + 4.9n
  let t_slope = t0 + 4.5n
  let t_kick = t0 + 6.5n
  let t_late = t0 + 9n
  let t_end = t0 + 9.8n
  let t_next = t0 + 11.2n

  * precharge half keeps both lines low
  meas tran pre_a max v(lsl) from=$&t_pre to=$&t_fall
  meas tran pre_b max v(lslb) from=$&t_pre to=$&t_fall
  if pre_a > low
    let wrong = wrong + 1
  end
  if pre_b > low
    let wrong = wrong + 1
  end

  * input capacitance from the charge a rising global line gives the receiver pin
  if index > 0
    meas tran a_start find v(gsl) at=$&t_key
    meas tran a_stop find v(gsl) at=$&t_settle
    meas tran b_start find v(gslb) at=$&t_key
    meas tran b_stop find v(gslb) at=$&t_settle
    let c_pin = 0
    if a_stop - a_start > 0.2
      meas tran q_pin integ i(vpa) from=$&t_key to=$&t_settle
      let c_pin = q_pin / (a_stop - a_start)
    end
    if b_stop - b_start > 0.2
      meas tran q_pin integ i(vpb) from=$&t_key to=$&t_settle
      let c_pin = q_pin / (b_stop - b_start)
    end
    if c_pin > c_worst
      let c_worst = c_pin
    end
  end

  if winner[index] = 0
    * receiver disabled: both lines stay low through the low half
    meas tran off_a max v(lsl) from=$&t_fall to=$&t_end
    meas tran off_b max v(lslb) from=$&t_fall to=$&t_end
    if off_a > low
      let wrong = wrong + 1
    end
    if off_b > low
      let wrong = wrong + 1
    end
  else
    if winner[index] = 1
      meas tran v_won find v(lsl) at=$&t_end
      meas tran v_lost max v(lslb) from=$&t_fall to=$&t_end
    else
      meas tran v_won find v(lslb) at=$&t_end
      meas tran v_lost max v(lsl) from=$&t_fall to=$&t_end
    end
    if v_won < high
      let wrong = wrong + 1
    end
    if v_lost > low
      let wrong = wrong + 1
    end

    * resolve time from the falling clock at the receiver pin, taken only where the line is known
    * to cross
    if v_won >= high
      meas tran t_clk when v(clk)=$&half fall=1 from=$&t_pre to=$&t_late
      if winner[index] = 1
        meas tran t_line when v(lsl)=$&high rise=1 from=$&t_fall to=$&t_end
      else
        meas tran t_line when v(lslb)=$&high rise=1 from=$&t_fall to=$&t_end
      end
      if t_line - t_clk > t_worst
        let t_worst = t_line - t_clk
      end
    end

    * kickback on both global lines while the latch resolves
    * At cold corners the driver's follower still creeps up by about 10 mV/ns, so the slope of
    * the last 0.5 ns before the edge is taken off to keep that out of the figure.
    meas tran a_prev find v(gsl) at=$&t_slope
    meas tran a0 find v(gsl) at=$&t_fall
    meas tran b_prev find v(gslb) at=$&t_slope
    meas tran b0 find v(gslb) at=$&t_fall
    let a_kick = v(gsl) - (a0 - a_prev) / 0.5n * (time - t_fall)
    let b_kick = v(gslb) - (b0 - b_prev) / 0.5n * (time - t_fall)
    meas tran a_max max a_kick from=$&t_fall to=$&t_kick
    meas tran a_min min a_kick from=$&t_fall to=$&t_kick
    meas tran b_max max b_kick from=$&t_fall to=$&t_kick
    meas tran b_min min b_kick from=$&t_fall to=$&t_kick
    let swings = vector(4)
    let swings[0] = abs(a_max - a0)
    let swings[1] = abs(a_min - a0)
    let swings[2] = abs(b_max - b0)
    let swings[3] = abs(b_min - b0)
    if vecmax(swings) > kick
      let kick = vecmax(swings)
    end

    * supply current once resolved
    meas tran i_eval avg i(vsup) from=$&t_late to=$&t_end
    if abs(i_eval) > i_late
      let i_late = abs(i_eval)
    end

    * energy of one evaluation and the following precharge, less the charge given to the line
    * The window closes before the next enable edge, so enable toggles are not counted.
    meas tran e_cycle integ psup from=$&t_settle to=$&t_next
    if winner[index] = 1
      meas tran q_line integ i(vila) from=$&t_settle to=$&t_end
    else
      meas tran q_line integ i(vilb) from=$&t_settle to=$&t_end
    end
    if e_cycle - rail * q_line > e_worst
      let e_worst = e_cycle - rail * q_line
    end
    if rail * q_line > e_line
      let e_line = rail * q_line
    end
  end
  let index = index + 1
end

* sleep: clock low, both enables low
meas tran sleep_a max v(lsl) from=72n to=200n
meas tran sleep_b max v(lslb) from=72n to=200n
if sleep_a > low
  let wrong = wrong + 1
end
if sleep_b > low
  let wrong = wrong + 1
end
* Small stack nodes settle over about 80 ns at ff_hot after the enable falls, so leakage
* is taken late. The early average is what a short sleep run sees.
meas tran i_entry avg i(vsup) from=95n to=110n
meas tran i_sleep avg i(vsup) from=150n to=200n

let wrong_decisions = wrong
let t_resolve_ns = t_worst * 1e9
let i_static_ua = i_late * 1e6
let energy_eval_fj = e_worst * 1e15
let energy_line_fj = e_line * 1e15
let leak_na = abs(i_sleep) * 1e9
let leak_entry_na = abs(i_entry) * 1e9
let kickback_mv = kick * 1e3
let cin_ff = c_worst * 1e15
echo "wrong_decisions = $&wrong_decisions"
if wrong_decisions = 0
  echo "t_resolve_ns = $&t_resolve_ns"
end
echo "i_static_ua = $&i_static_ua"
echo "energy_eval_fj = $&energy_eval_fj"
echo "energy_line_fj = $&energy_line_fj"
echo "leak_na = $&leak_na"
echo "leak_entry_na = $&leak_entry_na"
echo "kickback_mv = $&kickback_mv"
echo "cin_ff = $&cin_ff"
.endc

.end
