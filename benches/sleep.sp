cam16x15 sleep: asleep from reset with the controller rail at its floor, then a wake with a search on the first edge

.param tclk=10n
* sleep falls t_wake before the first clock edge of the wake, as the datasheet asks of the user
.param t_wake=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

* Both controller halves run here as synthesised kit cells on transistors, with the header. vddc has
* no preset: the operating point is taken asleep in reset with the header off, so vddc starts from its
* DC floor at this corner, where the header's leakage meets the dead core's.
* The shunts (1 pA a node) let the operating point converge at ss_cold with vddc floating, as in the
* header's block bench. At ff_hot they add a few nA to the measured sleep current.
.option rshunt=1e12

.include $ROOT/cells/cam_array.spice
.include $ROOT/build/synth/cam_ctrl_core.spice
.include $ROOT/build/synth/cam_ctrl_aon.spice
.include $ROOT/build/synth/sleep_harness.inc
.include $ROOT/tests/cases/sleep.stim.sp
.include $ROOT/tests/cases/sleep.ic.sp

.save v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5)
+ v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13)
+ v(c_match14) v(c_match15) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl) v(vddc) v(pgood) v(on) v(c_asleep)
.tran 0.5n {16*tclk}

.control
run
let i_vdd = -i(vvdd)
let i_vddl = -i(vvddl)
meas tran vddc_floor_v avg v(vddc) from=60n to=80n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) v(vdd_src) v(vddl_src) i_vdd i_vddl v(vddc) v(pgood) v(c_asleep)
.endc
.end
