cam16x15 timing: one-bit misses at every bit and a full match, settle and hold of the sensed outputs

.param tclk=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/timing.stim.sp
.include $ROOT/tests/cases/timing.ic.sp

.save v(clk) v(m1_0) v(m1_1) v(m1_2) v(m1_3) v(m1_4) v(m1_5) v(m1_6) v(m1_7) v(m1_8) v(m1_9) v(m1_10) v(m1_11) v(m1_12) v(m1_13) v(m1_14) v(m1_15) v(m2_0) v(m2_1) v(m2_2) v(m2_3) v(m2_4) v(m2_5) v(m2_6) v(m2_7) v(m2_8) v(m2_9) v(m2_10) v(m2_11) v(m2_12) v(m2_13) v(m2_14) v(m2_15) v(m3_0) v(m3_1) v(m3_2) v(m3_3) v(m3_4) v(m3_5) v(m3_6) v(m3_7) v(m3_8) v(m3_9) v(m3_10) v(m3_11) v(m3_12) v(m3_13) v(m3_14) v(m3_15) 
.tran 0.5n {tstop}

.control
run
* the simulator's cost of this run, for "Bench costs" (tools/sim_cost.py report)
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(m1_0) v(m1_1) v(m1_2) v(m1_3) v(m1_4) v(m1_5) v(m1_6) v(m1_7) v(m1_8) v(m1_9) v(m1_10) v(m1_11) v(m1_12) v(m1_13) v(m1_14) v(m1_15) v(m2_0) v(m2_1) v(m2_2) v(m2_3) v(m2_4) v(m2_5) v(m2_6) v(m2_7) v(m2_8) v(m2_9) v(m2_10) v(m2_11) v(m2_12) v(m2_13) v(m2_14) v(m2_15) v(m3_0) v(m3_1) v(m3_2) v(m3_3) v(m3_4) v(m3_5) v(m3_6) v(m3_7) v(m3_8) v(m3_9) v(m3_10) v(m3_11) v(m3_12) v(m3_13) v(m3_14) v(m3_15) 
.endc
.end
