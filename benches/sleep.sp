cam16x15 sleep: asleep from reset with the controller rail at its floor, then a wake with a search on the first edge

.param tclk=10n
* sleep falls t_wake before the first clock edge of the wake, as the datasheet asks of the user
.param t_wake=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

* Both controller halves run here as routed kit cells on transistors (clock trees, no wires), with
* the header. The operating point is taken asleep in reset with the header off, and vddc is preset to
* its DC floor, where the header's leakage meets the dead core's. The floors are those of this deck's
* operating point with vddc free, found with the synthesised core (with the routed core the deck prints
* 5.99 mV at ff_hot and 56.3 mV at ss_cold): ss_cold 57.0 mV, sf_cold 49.2 mV, tt 11.2 mV, fs_hot 8.56 mV, ff_hot 8.26 mV.
* With vddc free, that operating point took about 20 CPU-minutes at ss_cold, against under 3 with
* the preset. sf_cold and fs_hot take the preset of their supply; the deck prints the floor it sees
* (vddc_floor_v, averaged over the current window).
.param vfloor = {vdd < 1.1 ? 0.0570 : (vdd < 1.25 ? 0.0112 : 0.00826)}
.ic v(vddc)={vfloor}
* The shunts (1 pA a node) let the operating point converge at ss_cold, as in the header's block
* bench. At ff_hot they add a few nA to the measured sleep current.
.option rshunt=1e12
* Trapezoidal integration with trtol 1 for this deck alone. With the configuration's settings (gear,
* trtol 7) the run stopped with "timestep too small" as vddc ramped at tt and at fs_hot, and at
* sf_cold it stepped across pgood's edge in one 0.35 ns step and left the always-on half's pgood flip-flop
* (since removed) in the wrong state, so the macro never woke. Trapezoidal integration at trtol 7 stopped at
* ss_cold and sf_cold instead. At trtol 1 the time step follows the core's power-up and the pgood
* edge: at ss_cold it gives the wrong bits and wake cycles of a backward-Euler run (gear, maxord 1),
* in less than half its time.
* Since the always-on half takes the header's pgood as it is, the run stopped once more at ss_cold as
* vddc ramped ("timestep too small" at 83.9 ns). The step is now held to 0.1 ns, which cost nothing
* there (721 s against 762 s for the previous netlist without it).
.option method=trap trtol=1

.include $ROOT/cells/cam_array.spice
.include $ROOT/build/flow/cam_ctrl_core.spice
.include $ROOT/build/flow/cam_ctrl_aon.spice
.include $ROOT/build/flow/sleep_harness.inc
.include $ROOT/tests/cases/sleep.stim.sp
.include $ROOT/tests/cases/sleep.ic.sp
.include $ROOT/tests/cases/sleep.latches.sp

.save v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5)
+ v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13)
+ v(c_match14) v(c_match15) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl) v(vddc) v(pgood)
.tran 0.5n {tstop} 0 0.1n

.control
run
* the simulator's cost of this run, for "Bench costs" (tools/sim_cost.py report)
rusage all
let i_vdd = -i(vvdd)
let i_vddl = -i(vvddl)
meas tran vddc_floor_v avg v(vddc) from=60n to=80n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(c_match_valid) v(c_match0) v(c_match1) v(c_match2) v(c_match3) v(c_match4) v(c_match5) v(c_match6) v(c_match7) v(c_match8) v(c_match9) v(c_match10) v(c_match11) v(c_match12) v(c_match13) v(c_match14) v(c_match15) v(vdd_src) v(vddl_src) i_vdd i_vddl v(vddc) v(pgood)

* stored bits, read at the end of the run
let t_read = time[length(time) - 1]
echo "node volts" > latches.txt
foreach node $latch_nodes
  meas tran level find v($node) at=$&t_read > /dev/null
  echo "$node $&level" >> latches.txt
end
.endc
.end
