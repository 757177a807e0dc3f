cam16x15 func: write the pattern through the write drivers, then search every stored word

.param tclk=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/func.stim.sp
.include $ROOT/tests/cases/func.ic.sp

.save v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) 
.tran 0.5n {43*tclk}

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) 
.endc
.end
