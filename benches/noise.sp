cam16x15 noise: 24 searches of a preloaded pattern with a 25 MHz square wave on the 1.2 V supply

.param tclk=10n

* supplies
* 100 mV peak to peak with 1 ns edges, locked 4:1 to the clock, so every edge lands at one phase of
* the cycle: noise_phase, as a fraction of the period after the rising edge, from cycle 6 on. The
* phase here is the worst of the sweep in the noise phase record (make noise-phases).
.param noise_phase=0.5
vvdd vdd_src 0 pulse({vdd-0.05} {vdd+0.05} {(6+noise_phase)*tclk} 1n 1n {2*tclk-1n} {4*tclk})
vvddl vddl_src 0 {vddl}

* Trapezoidal integration for this deck alone. The supply feed rings for about 3 ns after each clock
* edge, and gear's error estimate held the steps short through it; trapezoidal integration took about
* a fifth fewer Newton iterations here, with this bench's figures unchanged at tt and ss_cold within
* the rounding of "Bench costs", trial A. The timing, margin and func benches keep gear: their times
* and margins moved by more than that rounding.
.option method=trap

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/noise.stim.sp
.include $ROOT/tests/cases/noise.ic.sp

.save v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) 
.tran 0.5n {tstop}

.control
run
* the simulator's cost of this run, for "Bench costs" (tools/sim_cost.py report)
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) 
.endc
.end
