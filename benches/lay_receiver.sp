sl_receiver drawn-block bench: the receiver alone, its global lines from the bench

* This deck holds only the drawn receiver and kit devices, so that the layout configuration judges
* the receiver's own extraction. The global lines come from sources at the low-swing levels through
* a kit resistor each, in place of the driver. Its checks are those of the block bench's decisions.

.param swing = 0.35
.csparam vdd_level = {vdd}

* receiver supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 1n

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

* receiver enable, 1.4 ns after the rising edges, low through cycle 4 and in sleep
ven en_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 41.4n {vdd} 41.5n 0 51.4n 0 51.5n {vdd} 71.4n {vdd} 71.5n 0)
xben en en_src vbench 0 sg13g2_buf_1

* global lines, 0.45 ns after the rising edges
* The high line is at 0.35 V in cycles 0, 1, 5 and 6, the least that the line budget allows at the
* slow corners, and at vddl in cycles 2 and 3. Both are low in cycle 4 and in sleep.
vgsl gsl_src 0 pwl(0 {swing} 10.45n {swing} 10.55n 0 20.45n 0 20.55n {vddl} 30.45n {vddl} 30.55n 0
+ 60.45n 0 60.55n {swing} 70.45n {swing} 70.55n 0)
vgslb gslb_src 0 pwl(0 0 10.45n 0 10.55n {swing} 20.45n {swing} 20.55n 0 30.45n 0 30.55n {vddl}
+ 40.45n {vddl} 40.55n 0 50.45n 0 50.55n {swing} 60.45n {swing} 60.55n 0)
* a kit rppd resistor of eight squares in each line as the source's resistance
xrgsl gsl_src gsl 0 rppd w=0.5u l=4u
xrgslb gslb_src gslb 0 rppd w=0.5u l=4u

xdut gsl gslb clk en lsl lslb vdd 0 sl_receiver

* local-line load, as in the block bench: 16 compare gates and 50 um of wire on each line
xga 0 lsl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xgb 0 lslb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
cwa lsl 0 10f
cwb lslb 0 10f

.save v(clk) v(lsl) v(lslb)

.control
tran 20p 120n

let rail = vdd_level
let high = 0.9 * rail
let low = 0.1 * rail
let half = 0.5 * rail

* expected winner of each cycle: 1 lsl, 2 lslb, 0 receiver disabled
compose winner values 1 2 1 2 0 2 1

let wrong = 0
let t_worst = 0
let index = 0
while index < 7
  let t0 = index * 10n
  let t_pre = t0 + 1n
  let t_fall = t0 + 5n
  let t_late = t0 + 9n
  let t_end = t0 + 9.8n

  * precharge half keeps both lines low
  meas tran pre_a max v(lsl) from=$&t_pre to=$&t_fall
  meas tran pre_b max v(lslb) from=$&t_pre to=$&t_fall
  if pre_a > low
    let wrong = wrong + 1
  end
  if pre_b > low
    let wrong = wrong + 1
  end

  if winner[index] = 0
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
  end
  let index = index + 1
end

* sleep: clock low, enable low
meas tran sleep_a max v(lsl) from=72n to=120n
meas tran sleep_b max v(lslb) from=72n to=120n
if sleep_a > low
  let wrong = wrong + 1
end
if sleep_b > low
  let wrong = wrong + 1
end

let wrong_decisions = wrong
let t_resolve_ns = t_worst * 1e9
echo "wrong_decisions = $&wrong_decisions"
if wrong_decisions = 0
  echo "t_resolve_ns = $&t_resolve_ns"
end
.endc

.end
