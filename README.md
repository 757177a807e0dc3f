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
 | enables, force, write decode        |  | drven, pgood taken, outputs   |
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
always-on half keeps the sleep sequence, takes the header's latched pgood and makes the one wake
decision. While asleep, `iso` clamps every array input that the pipeline half drives, and the user
outputs are held low. Sleep must fall at least t_wake (10 ns) before the first clock edge of a wake.
When sleep falls just after the entry edge (the edge on which asleep rises), the entry still
completes: asleep and iso are high for one cycle, and the header is off for about 1 ns while pgood
is taken again from a rail that is still up. The macro then wakes on the next edge and takes that
edge's search, which returns its vector as any search does. The logic bench checks this for
releases 0 to 1000 ps after the entry edge, and `blk_wake` on transistors checks for releases up to
0.6 ns at ss_cold and ff_hot that the next edge wakes the macro with the core out of reset. A later release is a wake with the clock running, and only
an edge at least t_wake after sleep falls is sure to take its search.

## Results

Every macro figure below comes from runs in which the segment and the receiver are simulated as
extracted from their drawings (capacitance only) and the other blocks as schematics with estimated
wire loads; signoff's tables call these rows "schematic", because those other blocks have no
layout. In the func, timing, margin, noise, power, ratio and model_energy benches the controller
runs as RTL in ngspice's d_cosim (Verilator); in the sleep bench both controller halves run as
routed kit cells with their clock trees (without wire parasitics) and the header. Model figures
come from the Python model in `model/`, whose parameters come from block runs at the same corner.
Every figure marked CI comes from the `.ci/run` on a clean clone of commit bfedc36 (later commits
change only documentation, the reasons on the pending list and the colours of the datasheet's
energy plot), in which `signoff run signoff/cam.toml` ended SIGNOFF PASS with 22 of 22 rows and
its three planted faults caught. The figures in parentheses are the schematic ones of the CI run
of commit f16895b, before the blocks were drawn, on the dynamic trip point.

| Row | Limit | Figure | Corner | Source | Bench | Run |
|---|---|---|---|---|---|---|
| func_typical, func_corners: wrong match bits after writing and searching | 0 | 0 of 256 at every corner | all five | schematic, blocks extracted | func | CI |
| settle_margin: sensed output settled before its capturing edge, 100 MHz | at least 1.5 ns | 1.92 ns (3.59) | ss_cold | schematic, blocks extracted | timing | CI |
| settle_margin_150mhz (stretch) | at least 1.5 ns | 0.27 ns, missed (1.92) | ss_cold | schematic, blocks extracted | timing | CI |
| sense_margin: match line from its sense amplifier's static trip point at the sensing instant, 20 samples | at least 100 mV | 484 mV (221) | ss_cold | schematic, blocks extracted | margin | CI |
| sense_margin, 20 samples | at least 100 mV | 513 mV (364) | tt | schematic, blocks extracted | margin | CI |
| noise_wrong_bits: 24 searches with 100 mV of supply noise | 0 | 0 of 384 at every corner | all five | schematic, blocks extracted | noise | CI |
| search_power: random keys against random data | at most 0.4 mW | 0.347 mW (0.140) | tt | schematic, blocks extracted | power | CI |
| energy_ratio: key missing every word in segment one, plain against forced | at most 60% | 44.7% (41.3%) | tt | schematic, blocks extracted | ratio | CI |
| energy_ratio_stretch | at most 45% | 44.7% (41.3%) | tt | schematic, blocks extracted | ratio | CI |
| sleep_current, both rails, data retained | at most 2 uA | 1.41 uA (1.39) | ff_hot | schematic, blocks extracted, routed controller | sleep | CI |
| wake_cycles, sleep_retention | at most 5, 0 | 3, 0 of 48 at every corner | all five | schematic, blocks extracted, routed controller | sleep | CI |
| sleep_stored_bits (own row): stored bits read wrong from their latches after sleep and the wake | 0 | 0 of 240 at every corner | all five | schematic, blocks extracted, routed controller | sleep | CI |
| model_energy_agreement: the model's energy per search against the macro's on a ten-search key stream | at most 15% | 5.77% (sf_cold); 5.27% at tt (model 4.09 pJ, macro 4.32 pJ) | all five | model | model_energy | CI |
| model_error_rate: wrong bits per 1e9 random searches | at most 1 | 0 at every corner (least distance from the trip point 38.9 sigma at ss_cold) | all five | model | model_errors | CI |
| match_hold (own row): sensed output valid after its edge, less 0.2 ns | at least 0 ns | 0.65 ns (0.88 at tt, 1.34 at ss_cold) | ff_hot | schematic, blocks extracted | func | CI |
| logic_failures, logic_checks, logic_reset_unknowns | 0, at least 1000, 0 | 0 failures of 73589 checks, 0 unknowns | none (Icarus) | RTL | logic | CI |
| flow_violations, flow_setup_slack, flow_hold_slack: both controller halves routed, slow and fast with a 5% derate | 0, at least 0 ns, at least 0 ns | 0; 0.075 ns (core; always-on half 0.249); 0.106 ns (core; always-on half 0.122) | slow, fast | routed controller | flow | CI |

Every locked row is met except the 150 MHz stretch row, which gates nothing: the drawn match line
carries 12 fF of wiring against the 3 fF estimate, the receiver's latch nodes 5 to 6 fF that the
schematic did not estimate, and the routes between blocks cost another 0.6 ns of settling at
ss_cold with the sense amplifier's output buffer that they needed. The search power grew by the
same wiring and by the wider sense and receiver devices that the drawings needed (design notes,
"Drawn segment and receiver"). The planted faults fail their rows in the same CI run: segment
three's enable taken from hit1 fails the logic bench (1884 failures), segment two's receiver enable
held high fails the energy ratio (61.8%), and a keeper ten times too wide fails the model's error
rate (2.6e9 wrong bits per 1e9 searches at tt, from the block runs of the faulty segment).

The block configuration (`signoff/blocks.toml`) judges the drawn segment and receiver as extracted
against the plan's block budgets. In the CI run of commit bfedc36, 40 of its 42 rows are met and two
are missed, each on the pending list with its attempts and analysis: a missing word's energy in the
segment (69.0 fJ against 20 fJ) and a receiver evaluation's energy (66.3 fJ against 25 fJ), both
mostly the drawn wiring of a cell 3.7 times the plan's area. The macro's search power and energy
ratio, which hold the whole array, are inside their rows all the same. In the layout configuration
(`signoff/layout.toml`, SIGNOFF PASS) both drawn blocks are DRC and LVS clean, the drawn segment
searched through five drawn receivers settles 7.69 ns after the edge at ss_cold (own row, at most
7.8 ns), the drawn receiver decides every case right at tt, ss_cold and ff_hot, and the planted
compare gate on the wrong local line fails LVS.

The controller is outside the power row. On transistors at tt, with each register group
clock-gated, it draws 1.37 pJ a search (`signoff sim signoff/cam.toml ctrl_energy`, a single run
outside CI: 24 back-to-back random searches, synthesised netlist without wires or clock tree),
against 3.47 pJ for the array with its drawn blocks (0.347 mW at 100 MHz, CI), so the whole filter
takes about 4.8 pJ a search. The plan's budget for the controller is 1.0 pJ, and that figure is
still open. The 15 key flip-flops, which take every search, and the core's 11 clock gates draw most
of it. The core's 105 flip-flops take their reset through a kit `sg13g2_buf_8` at the core's input:
from the one small gate of the always-on half alone, the release was still rising at the first edge
of a wake at ss_cold and that edge's search was lost (see the design notes). Every row not met,
and every part not built, stands in `signoff/pending` with its reason.

## Layout

`layout/cam_layout.py` (klayout.db) draws one word's segment, five cells and the sense amplifier,
and one receiver on the kit's layers, and `signoff/layout.toml` judges both drawings alone: the
kit's KLayout DRC deck, LVS by Magic and netgen, capacitance extraction, the segment's settling
(`lay_segment`) and the receiver's decisions (`lay_receiver`) on the extracted netlists, and a
planted slip (a compare gate on the wrong local line) that LVS must refuse. Each block is one cell
row, nmos below and pmos above a channel of metal-2 tracks; the column lines run on metal-4 over
their gates.

| Drawn block | Size | Wiring (extracted, the layout configuration in the CI run of commit bfedc36) |
|---|---|---|
| cam_segment (5 cells and the mlsa) | 46.42 x 8.54 um | 111 fF |
| cell pitch | 6.42 x 8.54 um (54.8 um2) | |
| sl_receiver | 27.0 x 11.46 um | 49 fF |

The drawn cell is 3.7 times the plan's 15 um2. The 48 segments take 139 by 137 um, and with the
receivers, the decoupling and the controller, and without the undrawn drivers, the macro projects
to about 37,000 um2, twice the flip-flop filter that it replaces; a compact cell is later
work. `make layout` writes the GDS files under `build/layout/` (they are not kept in the
repository), and `make layout-plots` redraws `doc/cam_segment.png` and `doc/sl_receiver.png` from
them.

![drawn segment](doc/cam_segment.png)

![drawn receiver](doc/sl_receiver.png)

## Model

`model/` is Python that gives the two figures a transistor run of the macro cannot reach. The energy
per search (`model/energy.py`) is a sum of events counted through the pipeline from the key stream
and the stored words (global-line toggles, receiver evaluations, match-line precharge and sensing per
enabled word and segment, the array and column clocks, enable edges, writes and idle terms). Each
event's energy comes from block runs at the bench's corner, and the bench `model_energy` sets the sum
against a ten-search transistor run of the whole macro on its own key stream (doc/model_energy.rst).
The wrong-bit rate (`model/errors.py`) comes from the sensing margin's mean and spread over eight
mismatch samples of the drawn segment, its loss to the supply step of the noise row, and an estimate
of the sense path's device noise from `.noise`, projected over a random record of 1e6 searches (seed
1615) to wrong bits per 1e9 searches (doc/model.rst). Every figure either bench prints is a model
figure.

## Controller flow

`make flow` runs both controller halves through the kit's stock OpenROAD flow to routed netlists
(`flow/run.sh`, `flow/route.mk`), each on stock VDD and VSS, under `flow/cam_ctrl.sdc`. Its input
delays on the match inputs come from the timing bench's settle and hold figures, and its output
delays from what the array needs of the key and the enables. `make flow-report` times both routed
halves in OpenSTA at the slow and fast corners with a 5% derate, which the command bench `flow`
prints. The sleep bench simulates the routed halves, with their clock trees, as SPICE
(`make flow-spice`). The flow's own `make lvs` fails as installed and is not used (doc/flow.rst).

## Records

Runs too long for CI are make targets whose results are kept in doc/records.rst, failures too:
`make error-record` (40 searches with supply noise at ss_cold on two mismatch samples),
`make energy-record` (the model's energy per search against the macro's for 0, 4, 8 and 16 words
matching segment one), `make crossings` and `make noise-phases`.

## Datasheet

doc/datasheet.rst holds the pins, the search, write, force, sleep and wake sequences with their
timing, every row at every corner from the CI run of commit bfedc36, the power and area figures, and
the main curves. `tools/datasheet.py` writes its electrical table and its plots from a CI run's
`build/signoff` (the plots need matplotlib, which CI does not install):

    python3 tools/datasheet.py table CLONE/build/signoff doc/datasheet_electrical.rst --run "CI run of commit HASH"
    python3 -m pip install matplotlib
    python3 tools/datasheet.py plots CLONE/build/signoff doc

## Use

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its d_cosim bridge, Icarus Verilog, Verilator, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`
(the controller's synthesis and routing), Python 3 with NumPy and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

On a fresh machine, `.ci/run` installs what is missing (make, Python, NumPy) and checks the rest.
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
| layout/ | the klayout.db script that draws the segment and the receiver, and the one that pictures them |
| rtl/ | the controller's two halves, their top and its d_cosim wrapper |
| flow/ | the controller's synthesis (`make synth`) and its routing (`make flow`) in the stock OpenROAD flow |
| model/ | the energy and error-rate model, its two benches and the energy record |
| benches/ | the macro benches, the block benches, the generated harness; `sweeps/` holds the runs kept outside CI (`make noise-phases`, `make crossings`, `make error-record`, `make energy-record`); `make profile` steps each macro bench through two cycles for the bench costs |
| tools/ | netlist, case and stimulus generators, the gate-level netlist converter, waveform measurements, the simulator's cost report (`sim_cost.py`), the flow report and the datasheet's tables and plots |
| tests/ | `cases/` (generated inputs and expected results), `faults/` (the planted bugs), the tests of the measurements, the model, the flow report, the datasheet script and the cost report |
| signoff/ | `cam.toml` (the specification's rows), the lock copy, `blocks.toml` (block budgets), `layout.toml` (the drawn blocks), `pending` |
| doc/ | datasheet, design review, design notes, model, flow, records, bench costs, plots |
