cam16x15 error record: 40 searches of a preloaded pattern with the noise bench's square wave on the 1.2 V supply

.param tclk=10n

* supplies
* 100 mV peak to peak with 1 ns edges, locked 4:1 to the clock, so every edge lands at one phase of
* the cycle: noise_phase, as a fraction of the period after the rising edge, from cycle 6 on. The
* phase here is the worst of the sweep in the noise phase record (make noise-phases).
.param noise_phase=0.5
vvdd vdd_src 0 pulse({vdd-0.05} {vdd+0.05} {(6+noise_phase)*tclk} 1n 1n {2*tclk-1n} {4*tclk})
vvddl vddl_src 0 {vddl}

* trapezoidal integration, as in the noise bench
.option method=trap

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/record.stim.sp
.include $ROOT/tests/cases/record.ic.sp

.save v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl)
.tran 0.5n {tstop}

.control
run
* the simulator's cost of this run, for "Bench costs" (tools/sim_cost.py report)
rusage all
let i_vdd = -i(vvdd)
let i_vddl = -i(vvddl)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) v(vdd_src) v(vddl_src) i_vdd i_vddl
.endc
.end
