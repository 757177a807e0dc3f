cam16x15 power: 24 random keys back to back against random data

.param tclk=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/power.stim.sp
.include $ROOT/tests/cases/power.ic.sp

.save v(clk) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl)
.tran 0.5n {33*tclk}

.control
run
let i_vdd = -i(vvdd)
let i_vddl = -i(vvddl)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(vdd_src) v(vddl_src) i_vdd i_vddl
.endc
.end
