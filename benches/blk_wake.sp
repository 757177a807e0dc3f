blk_wake: always-on controller half with the header, sleep released 0 to 600 ps after the entry edge

* The shunts let the operating point converge at ss_cold, as in the header's bench.
.option rshunt=1e12
.param tclk=10n
.csparam vdd_level = {vdd}
.csparam period = {tclk}

* supply, with the array's decoupling on vdd
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 1n
xdecap0 vdd 0 cap_cmim w=29u l=29u
xdecap1 vdd 0 cap_cmim w=29u l=29u
xdecap2 vdd 0 cap_cmim w=29u l=29u
xdecap3 vdd 0 cap_cmim w=29u l=29u

.include $ROOT/build/synth/cam_ctrl_aon.spice

* clock
* Three edges release the reset synchroniser, the clock stops low, and it runs again from 50 ns, the
* first edge of a wake. The two sources add.
vs_clk_reset s_clk clk_run pwl(0 0 {tclk-50p} 0 {tclk+50p} {vdd} {1.5*tclk-50p} {vdd} {1.5*tclk+50p} 0
+ {2*tclk-50p} 0 {2*tclk+50p} {vdd} {2.5*tclk-50p} {vdd} {2.5*tclk+50p} 0
+ {3*tclk-50p} 0 {3*tclk+50p} {vdd} {3.5*tclk-50p} {vdd} {3.5*tclk+50p} 0)
vs_clk_run clk_run 0 pulse(0 {vdd} {5*tclk-50p} 100p 100p {0.5*tclk-100p} {tclk})
vs_rst s_rst 0 pwl(0 0 {0.5*tclk-50p} 0 {0.5*tclk+50p} {vdd})

* sleep
* Asleep from reset with vddc collapsed, then a wake from the stopped clock with sleep falling t_wake
* (one period) before the edge at 50 ns. Then 13 entries, one every four edges: sleep rises before
* edge s = 7, 11, ... 55, the pipeline is empty, so asleep rises on the entry edge s+1, and sleep falls
* 0, 50, ... 600 ps after that edge. The steps run past the clock-to-output of asleep (about 0.2 ns at
* ff_hot and 0.5 ns at ss_cold), where NOT(asleep AND sleep) alone would make its runt.
vs_sleep s_sleep 0 pwl(0 {vdd} {4*tclk-50p} {vdd} {4*tclk+50p} 0
+ {6.5*tclk-50p} 0 {6.5*tclk+50p} {vdd} {8*tclk-50p} {vdd} {8*tclk+50p} 0
+ {10.5*tclk-50p} 0 {10.5*tclk+50p} {vdd} {12*tclk} {vdd} {12*tclk+100p} 0
+ {14.5*tclk-50p} 0 {14.5*tclk+50p} {vdd} {16*tclk+50p} {vdd} {16*tclk+150p} 0
+ {18.5*tclk-50p} 0 {18.5*tclk+50p} {vdd} {20*tclk+100p} {vdd} {20*tclk+200p} 0
+ {22.5*tclk-50p} 0 {22.5*tclk+50p} {vdd} {24*tclk+150p} {vdd} {24*tclk+250p} 0
+ {26.5*tclk-50p} 0 {26.5*tclk+50p} {vdd} {28*tclk+200p} {vdd} {28*tclk+300p} 0
+ {30.5*tclk-50p} 0 {30.5*tclk+50p} {vdd} {32*tclk+250p} {vdd} {32*tclk+350p} 0
+ {34.5*tclk-50p} 0 {34.5*tclk+50p} {vdd} {36*tclk+300p} {vdd} {36*tclk+400p} 0
+ {38.5*tclk-50p} 0 {38.5*tclk+50p} {vdd} {40*tclk+350p} {vdd} {40*tclk+450p} 0
+ {42.5*tclk-50p} 0 {42.5*tclk+50p} {vdd} {44*tclk+400p} {vdd} {44*tclk+500p} 0
+ {46.5*tclk-50p} 0 {46.5*tclk+50p} {vdd} {48*tclk+450p} {vdd} {48*tclk+550p} 0
+ {50.5*tclk-50p} 0 {50.5*tclk+50p} {vdd} {52*tclk+500p} {vdd} {52*tclk+600p} 0
+ {54.5*tclk-50p} 0 {54.5*tclk+50p} {vdd} {56*tclk+550p} {vdd} {56*tclk+650p} 0)

* inputs through kit buffers on the half's own rail
xbuf_clk clk s_clk vdd 0 sg13g2_buf_1
xbuf_rst rst_n s_rst vdd 0 sg13g2_buf_1
xbuf_sleep sleep s_sleep vdd 0 sg13g2_buf_1

* the always-on half and the header
xdut clk rst_n sleep pgood core_busy core_out core_out core_out core_out core_out core_out core_out
+ core_out core_out core_out core_out core_out core_out core_out core_out core_out core_out
+ core_rst_n accept awake match0 match1 match2 match3 match4 match5 match6 match7 match8 match9
+ match10 match11 match12 match13 match14 match15 match_valid ready asleep run drven on iso vdd 0
+ cam_ctrl_aon
xswitch on pgood vdd vddc 0 ctrl_switch

* stand-in for the core on vddc
* The core's reset buffer drives the 105 reset pins (0.54 pF). A resistor draws the core's current at
* back-to-back searches (2.54 pJ a search at 100 MHz, about 0.2 mA), more than the drained core draws
* at entry, so vddc sags further while the header is off. The core's outputs are held low, so every
* entry drains at once.
xcore_reset core_reset core_rst_n vddc 0 sg13g2_buf_8
creset_pins core_reset 0 0.54p
rcore vddc 0 5.6k
vs_low s_low 0 0
xcore_busy core_busy s_low vddc 0 sg13g2_buf_1
xcore_out core_out s_low vddc 0 sg13g2_buf_1
xload_accept accept_b accept vddc 0 sg13g2_inv_1
xload_awake awake_b awake vddc 0 sg13g2_inv_1
xload_run run_b run vdd 0 sg13g2_inv_1
xload_drven drven_b drven vdd 0 sg13g2_inv_1
xload_iso iso_b iso vdd 0 sg13g2_inv_1
xload_asleep asleep_b asleep vdd 0 sg13g2_inv_1

.ic v(vddc)=0

.save v(clk) v(sleep) v(asleep) v(on) v(pgood) v(core_reset) v(run) v(vddc)
.tran 0.1n {58.5*tclk}

.control
run
let rail = vdd_level
let half = 0.5 * rail

* A release fails unless the macro ends awake (asleep low, on, pgood, core reset and run high) and the
* core's reset was released at least 0.8 ns before the edge that wakes the macro, so the core takes
* that edge's search. 0.8 ns is the largest recovery time of the kit flip-flop in its slow Liberty.
let lead_needed = 0.8e-9
let on_low = v(on) lt half
let asleep_low = v(asleep) lt half
let pgood_low = v(pgood) lt half
let reset_high = v(core_reset) gt half

let failed = 0
let release_min = 1
let release_max = -1
let on_low_min = 1
let asleep_delay_max = 0
let pgood_low_max = 0
let lead_min = 1
let wake_edge_max = 0
let case = 0
while case lt 13
  let entry = (8 + 4 * case) * period

  * release at the pins
  let from = entry - 1n
  meas tran t_edge when v(clk)=$&half rise=1 td=$&from > /dev/null
  meas tran t_release when v(sleep)=$&half fall=1 td=$&from > /dev/null
  let release = t_release - t_edge
  let release_min = release lt release_min ? release : release_min
  let release_max = release gt release_max ? release : release_max

  * clock-to-output of asleep, 2 ns where the entry was abandoned
  let to = t_edge + 2n
  meas tran asleep_delay integ asleep_low from=$&t_edge to=$&to > /dev/null
  if asleep_delay lt 2n
    let asleep_delay_max = asleep_delay gt asleep_delay_max ? asleep_delay : asleep_delay_max
  end

  * the pulse on on and the time pgood spent low
  let to = entry + period
  meas tran on_time integ on_low from=$&from to=$&to > /dev/null
  if on_time gt 0
    let on_low_min = on_time lt on_low_min ? on_time : on_low_min
  end
  let to = entry + 2.4 * period
  meas tran pgood_time integ pgood_low from=$&entry to=$&to > /dev/null
  let pgood_low_max = pgood_time gt pgood_low_max ? pgood_time : pgood_low_max

  * the wake edge: the first edge after entry with asleep low after it (0 for an abandoned entry)
  let wake_edge = -1
  let edge = 0
  while edge lt 3
    let probe = entry + edge * period + 2n
    meas tran level find v(asleep) at=$&probe > /dev/null
    if wake_edge lt 0
      if level lt half
        let wake_edge = edge
      end
    end
    let edge = edge + 1
  end
  let wake_edge_max = wake_edge gt wake_edge_max ? wake_edge : wake_edge_max

  * the core's reset ahead of the wake edge, up to half a period
  let lead = 0.5 * period
  if wake_edge gt 0
    let from = entry + wake_edge * period - 1n
    meas tran t_wake_edge when v(clk)=$&half rise=1 td=$&from > /dev/null
    let from = t_wake_edge - 0.5 * period
    meas tran lead integ reset_high from=$&from to=$&t_wake_edge > /dev/null
  end
  let lead_min = lead lt lead_min ? lead : lead_min

  * state at the end of the case
  let probe = entry + 2.4 * period
  meas tran asleep_end find v(asleep) at=$&probe > /dev/null
  meas tran on_end find v(on) at=$&probe > /dev/null
  meas tran pgood_end find v(pgood) at=$&probe > /dev/null
  meas tran reset_end find v(core_reset) at=$&probe > /dev/null
  meas tran run_end find v(run) at=$&probe > /dev/null
  let awake_end = (asleep_end lt half) and (on_end gt half) and (pgood_end gt half)
  let awake_end = awake_end and (reset_end gt half) and (run_end gt half)
  let good = awake_end and (wake_edge ge 0) and (lead ge lead_needed)
  let failed = failed + (good ? 0 : 1)
  let release_ps = 1e12 * release
  let on_ns = 1e9 * on_time
  let pgood_ns = 1e9 * pgood_time
  let lead_ns = 1e9 * lead
  let asleep_ps = 1e12 * asleep_delay
  echo "case $&case: release $&release_ps ps, asleep after $&asleep_ps ps, on low $&on_ns ns, pgood low $&pgood_ns ns, wake edge $&wake_edge, reset lead $&lead_ns ns, awake $&awake_end"
  let case = case + 1
end

let failed_releases = failed
let release_min_ps = 1e12 * release_min
let release_max_ps = 1e12 * release_max
let on_low_min_ns = on_low_min lt 1 ? 1e9 * on_low_min : 0
let asleep_delay_max_ps = 1e12 * asleep_delay_max
let pgood_low_max_ns = 1e9 * pgood_low_max
let reset_lead_min_ns = 1e9 * lead_min
echo "failed_releases = $&failed_releases"
echo "release_min_ps = $&release_min_ps"
echo "release_max_ps = $&release_max_ps"
echo "asleep_delay_max_ps = $&asleep_delay_max_ps"
echo "on_low_min_ns = $&on_low_min_ns"
echo "pgood_low_max_ns = $&pgood_low_max_ns"
echo "reset_lead_min_ns = $&reset_lead_min_ns"
echo "wake_edge_max = $&wake_edge_max"
rusage all
.endc
.end
