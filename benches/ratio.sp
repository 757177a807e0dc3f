cam16x15 ratio: a key that misses every word in segment one, searched plain and with force

.param tclk=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

* Trapezoidal integration for this deck alone. The supply feed rings for about 3 ns after each clock
* edge, and gear's error estimate held the steps short through it; trapezoidal integration took about
* a fifth fewer Newton iterations here, with this bench's figures unchanged at tt and ss_cold within
* the rounding of "Bench costs", trial A. The timing, margin and func benches keep gear: their times
* and margins moved by more than that rounding.
.option method=trap

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/ratio.stim.sp
.include $ROOT/tests/cases/ratio.ic.sp

.save v(clk) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl)
.tran 0.5n {tstop}

.control
run
* the simulator's cost of this run, for "Bench costs" (tools/sim_cost.py report)
rusage all
let i_vdd = -i(vvdd)
let i_vddl = -i(vvddl)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(vdd_src) v(vddl_src) i_vdd i_vddl
.endc
.end
