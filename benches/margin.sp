cam16x15 margin: one segment-one column, match-line distance from each sense amplifier's static trip point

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

* trip-point probe
* Each measured match line hangs on the probe source through 1e15 ohm, so the transient never sees
* it. After the transient the resistors drop to 1 ohm and the source sweeps the lines.
vprobe probe 0 0
rprobe0 probe xw0.ml 1e15
rprobe1 probe xw1.ml 1e15
rprobe2 probe xw2.ml 1e15
rprobe3 probe xw3.ml 1e15
rprobe4 probe xw4.ml 1e15
rprobe5 probe xw5.ml 1e15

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

* static trip points
* The sweep runs on the same circuit, so every sense amplifier keeps its own mismatch sample.
let supply = @vvdd[dc]

* evaluate, clock low holds pre low
alter vs_clk dc = 0
alter vs_run dc = $&supply
alter vs_en1 dc = $&supply
alter vs_drven dc = $&supply
alter rprobe0 = 1
alter rprobe1 = 1
alter rprobe2 = 1
alter rprobe3 = 1
alter rprobe4 = 1
alter rprobe5 = 1

* output through half supply
* 5 mV steps put each trip point within 1.6 mV of a 1 mV sweep, at a fifth of its cost.
dc vprobe 0 $&supply 5m
* The sweep's plot hides the transient's vectors, so half supply is taken again here.
let half = 0.5 * @vvdd[dc]
meas dc trip0 find v(xw0.ml) when v(out0)=$&half cross=1
meas dc trip1 find v(xw1.ml) when v(out1)=$&half cross=1
meas dc trip2 find v(xw2.ml) when v(out2)=$&half cross=1
meas dc trip3 find v(xw3.ml) when v(out3)=$&half cross=1
meas dc trip4 find v(xw4.ml) when v(out4)=$&half cross=1
meas dc trip5 find v(xw5.ml) when v(out5)=$&half cross=1
echo "trip_v_0 = $&trip0" > trips.txt
echo "trip_v_1 = $&trip1" >> trips.txt
echo "trip_v_2 = $&trip2" >> trips.txt
echo "trip_v_3 = $&trip3" >> trips.txt
echo "trip_v_4 = $&trip4" >> trips.txt
echo "trip_v_5 = $&trip5" >> trips.txt
.endc
.end
