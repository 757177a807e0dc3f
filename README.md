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
 +------v---------------------------------------------------+--------+
 | cam_ctrl: key pipeline, hit registers, segment enables, force,   |
 |           write decode, sleep sequence, array clock enable       |
 +--+--------+-------------+------------+-------------+-------------+
    | key    | drven       | run        | en1,en2,en3 | wl,wdata,wen  ^ m1,m2,m3
 +--v--------v---+  gsl/gslb 0..0.6 V  +v-------------v---------------+--+
 | sl_driver x15 |-------------------->| sl_receiver x15, rxen = OR(en)   |
 | (vdd, vddl)   |                     | lsl/lslb full swing, 16 words    |
 +---------------+                     +----+------------+------------+---+
 | write_driver  |--- bl/blb ------------> segment 1   segment 2   segment 3
 |     x15       |                        (5 cam_cell + mlsa each, x16 words)
 +---------------+
```

## Results

Every figure below is from the schematic (transistor-level blocks with estimated wire loads, the
controller as RTL in ngspice's d_cosim), at the corner named, from the `signoff sim` run of the bench
named. No block is drawn yet. The full table at every corner is in the sign-off report.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| func_typical: wrong match bits, write then search | 0 | pending | tt | func |

## Use

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its d_cosim Icarus bridge, Icarus Verilog, Verilator (lint), Python 3 and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

Build and run the main job (the whole macro writes its pattern and searches it at tt):

    make func

Run the project's tests:

    make test

`.ci/run` builds everything, runs `make test`, then `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`.

## Folders

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `cam_array.spice` is generated |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | the macro benches, the block benches and the generated harness |
| tools/ | netlist and case generators, waveform measurements |
| tests/ | `cases/` (generated inputs and expected results), the measurement tests |
| signoff/ | `cam.toml` (the specification's rows), the lock copy, `blocks.toml` (block budgets), `pending` |
| doc/ | design review, design notes, bench costs |
