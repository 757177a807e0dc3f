# cam16x15

A 16-word by 15-bit NOR content-addressable memory, a hard macro on IHP SG13G2 for the packet filter
of a low-power radio. It takes one search every 10 ns at 100 MHz and returns the match vector three
cycles later. Each word's match line is cut into three 5-bit segments that form a pipeline, and a
segment is precharged and sensed only when the same word matched the segment before. Search keys
cross the array on global search lines that swing from a 0.6 V rail, and one receiver per bit
restores them to full swing on the local search lines, only in the segments where some word is
still in the race. The circuits are hand-written SPICE on sg13_lv devices at 1.2 V. The controller
is synthesisable SystemVerilog.

```
 rst_n key search write addr data sleep force      match[15:0] match_valid ready asleep
        |                                                   ^
 +------v------------------------------+  +-----------------+-------------+
 | cam_ctrl_core (on vddc): key        |  | cam_ctrl_aon (on vdd): reset, |
 | pipeline, hit registers, segment    |  | sleep sequence, on, iso, run, |
 | enables, force, write decode        |  | drven, latched pgood, outputs |
 +--+--------------------+-------------+  +--+-------+-------+-----------+
    | key, en1..en3      | wl,wdata,wen      | run   | iso   | on    ^ pgood
 +--v--------------------v-------------------v-------v--+ +--v-------+----+
 | cam_array: iso clamps, clock and rxen gates, 15 x    | | ctrl_switch:  |
 | sl_driver, sl_receiver, write_driver, 48 segments    | | header vdd -> |
 | (5 cam_cell + mlsa each)  --> m1, m2, m3             | | vddc, pgood   |
 +------------------------------------------------------+ +---------------+
```

The controller's pipeline half sits on vddc, a rail that the header `ctrl_switch` turns off in
sleep, because on vdd its 105 flip-flops would leak more than the whole sleep budget. The
always-on half keeps the sleep sequence, latches pgood and makes the one wake decision. While
asleep, `iso` clamps every array input that the pipeline half drives, and the user outputs are
held low. Sleep must fall at least t_wake (10 ns) before the first clock edge of a wake.

## Results

Every figure below is from the schematic: transistor-level blocks with estimated wire loads. In the
func, timing, margin, noise, power and ratio benches the controller runs as RTL in ngspice's d_cosim
(Verilator); in the sleep bench both controller halves run as synthesised kit cells on transistors
with the header. No block is drawn yet, so no figure is from an extracted layout. Figures marked CI
come from the `signoff run signoff/cam.toml` of one `.ci/run` on a clean clone of this state (commit
f16895b, which differs from this one only in documentation and one pending reason).

| Row | Limit | Figure | Corner | Bench | Run |
|---|---|---|---|---|---|
| func_typical, func_corners: wrong match bits after writing and searching | 0 | 0 of 256 at every corner | all five | func | CI |
| settle_margin: sensed output settled before its capturing edge, 100 MHz | at least 1.5 ns | 3.59 ns | ss_cold | timing | CI |
| settle_margin_150mhz (stretch) | at least 1.5 ns | 1.92 ns | ss_cold | timing | CI |
| sense_margin: match line from the trip point at the sensing instant, 20 samples | at least 100 mV | 221 mV | ss_cold | margin | CI |
| sense_margin, 20 samples | at least 100 mV | 364 mV | tt | margin | CI |
| noise_wrong_bits: 24 searches with 100 mV of supply noise | 0 | 0 of 384 at every corner | all five | noise | CI |
| search_power: random keys against random data | at most 0.4 mW | 0.140 mW | tt | power | CI |
| energy_ratio: key missing every word in segment one, plain against forced | at most 60% | 41.3% | tt | ratio | CI |
| energy_ratio_stretch | at most 45% | 41.3% | tt | ratio | CI |
| sleep_current, both rails, data retained, controller on transistors from vddc's floor | at most 2 uA | 1.39 uA | ff_hot | sleep | CI |
| wake_cycles, sleep_retention | at most 5, 0 | 3, 0 of 48 at every corner | all five | sleep | CI |
| match_hold (own row): sensed output valid after its edge, less 0.2 ns | at least 0 ns | 0.19 ns (0.30 at tt, 0.52 at ss_cold) | ff_hot | func | CI |
| logic_failures, logic_checks, logic_reset_unknowns | 0, at least 1000, 0 | met (0 failures, 0 unknowns) | none (Icarus) | logic | CI |

The controller is outside the power row. On transistors at tt, with each register group
clock-gated, it draws 2.54 pJ a search (`ctrl_energy`, 24 back-to-back random searches, synthesised
netlist without wires or clock tree), against 1.40 pJ for the array (0.140 mW at 100 MHz), so the
whole filter takes about 3.9 pJ a search. The plan's budget for the controller is 1.0 pJ, and that
figure is still open; it was measured before the core took its reset through a kit buffer (below),
which does not switch during searches. The core's 105 flip-flops take their reset through a kit
`sg13g2_buf_8` at the core's input: from the one small gate of the always-on half alone, the release
was still rising at the first edge of a wake at ss_cold and that edge's search was lost (see the
design notes). Every row not met, and every part not built, stands in `signoff/pending` with its
reason.

## Use

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its d_cosim bridge, Icarus Verilog, Verilator, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`
(their synthesis step builds the controller in kit cells for the sleep bench), Python 3 and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

Build everything and run the main job (the whole macro writes its pattern and searches it at tt):

    make all func

Run the project's tests:

    make test

`.ci/run` builds everything, runs `make test`, then `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`.

## Folders

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `cam_array.spice` is generated |
| rtl/ | the controller's two halves, their top and its d_cosim wrapper |
| flow/ | the controller's synthesis in the stock OpenROAD flow (`make synth`) |
| benches/ | the macro benches, the block benches, the generated harness; `sweeps/` holds the runs kept outside CI (`make noise-phases`, `make crossings`) |
| tools/ | netlist, case and stimulus generators, the gate-level netlist converter, waveform measurements |
| tests/ | `cases/` (generated inputs and expected results), the measurement tests |
| signoff/ | `cam.toml` (the specification's rows), the lock copy, `blocks.toml` (block budgets), `pending` |
| doc/ | design review, design notes, bench costs |
