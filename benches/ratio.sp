cam16x15 ratio: a key that misses every word in segment one, searched plain and with force

.param tclk=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/ratio.stim.sp
.include $ROOT/tests/cases/ratio.ic.sp

.save v(clk) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl)
.tran 0.5n {19*tclk}

.control
run
let i_vdd = -i(vvdd)
let i_vddl = -i(vvddl)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(vdd_src) v(vddl_src) i_vdd i_vddl
.endc
.end
