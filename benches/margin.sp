cam16x15 margin: one segment-one column, match-line distance from each sense amplifier's trip point

.param tclk=10n

* supplies and controls
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}
vs_clk s_clk 0 pulse(0 {vdd} {tclk-50p} 100p 100p {tclk/2-100p} {tclk})
* The column starts disabled, as after reset, and wakes half a period before the first edge. Enabled
* from time zero, its receivers would start in evaluation at their metastable point, where the
* operating point fails at ss_cold.
vs_run s_run 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+100p} {vdd})
vs_en1 s_en1 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+100p} {vdd})
vs_drven s_drven 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+100p} {vdd})

.include $ROOT/benches/margin_column.inc
.include $ROOT/tests/cases/margin.keys.sp
.include $ROOT/tests/cases/margin.ic.sp

.save v(clk) v(xw0.ml) v(xw1.ml) v(xw2.ml) v(xw3.ml) v(xw4.ml) v(xw5.ml)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
.tran 0.5n {4.1*tclk}

.control
run
* the simulator's cost of this run, for "Bench costs" (tools/sim_cost.py report)
rusage all
let ml0 = v(xw0.ml)
let ml1 = v(xw1.ml)
let ml2 = v(xw2.ml)
let ml3 = v(xw3.ml)
let ml4 = v(xw4.ml)
let ml5 = v(xw5.ml)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) ml0 ml1 ml2 ml3 ml4 ml5 v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
.endc
.end
