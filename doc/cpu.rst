Bench costs
===========

Each macro bench runs one ngspice process on one thread. The figures below are the CPU time of
``signoff sim signoff/cam.toml BENCH --corner tt`` (user time of the command, which includes the
measurement script), taken while seven or eight such runs shared the eight cores of the machine, so
a run alone is somewhat faster. All are schematic runs with the controller as RTL in d_cosim
(Verilator), with the simulator settings of ``signoff/cam.toml``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU at tt
     - Rate
     - Runs in a sign-off
   * - func
     - 430 ns
     - 1694 s
     - 15.2 ns a CPU-minute
     - 5 corners
   * - timing
     - 130 ns
     - 407 s
     - 19.2 ns a CPU-minute
     - 5 corners at 100 MHz, ss_cold at 150 MHz
   * - noise
     - 340 ns
     - 1383 s
     - 14.8 ns a CPU-minute
     - 5 corners
   * - power
     - 330 ns
     - 1308 s
     - 15.1 ns a CPU-minute
     - tt
   * - ratio
     - 190 ns
     - 757 s
     - 15.1 ns a CPU-minute
     - tt
   * - sleep
     - 220 ns
     - 640 s
     - 20.6 ns a CPU-minute (40 ns of it asleep)
     - 5 corners
   * - margin (one sample, one segment column)
     - 51 ns
     - 80 s
     - 38 ns a CPU-minute
     - 20 samples at tt and at ss_cold (41 ns a sample since)
   * - rate_flops (the power bench with 100 kit flip-flops)
     - 330 ns
     - 2344 s
     - 8.4 ns a CPU-minute
     - not in a sign-off

The macro runs about 15 ns of simulated time a CPU-minute with the controller as RTL, against the
plan's 15, and about 8.4 with a controller-sized load of 100 transistor-level ``sg13g2_dfrbp_1``
flip-flops (``rate_flops``), against the plan's 7. The block benches of ``signoff/blocks.toml`` took
31 CPU-minutes in all (one ``signoff run`` on six cores, 14 minutes of wall time).

A kit ``sg13g2_dfrbp_1`` leaks 31.0 nA at ff_hot (1.32 V, 85 C) and 0.76 nA at tt, from a
transient on transistors with its clock stopped and a one stored (``blk_flop``, run with
``signoff sim signoff/blocks.toml blk_flop``). With a zero stored it leaks 22.2 nA at ff_hot (the
same deck with its data input tied low, run once outside the configuration).

With the switched controller
----------------------------

The array is now a subcircuit with damped decoupling, the controller is split into its two halves,
and the sleep bench runs both halves as synthesised kit cells on transistors with the header. The
figures below are the CPU time of ``signoff sim signoff/cam.toml BENCH --corner CORNER`` in this
state, taken while seven to nine single-threaded runs shared the eight cores, so they run high
against the table above (func took 1694 s there and 2186 s here, on a machine twice as loaded).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated time
     - CPU
   * - func
     - tt
     - 430 ns
     - 2186 s
   * - timing (both periods)
     - tt
     - 2 x 130 ns
     - 1264 s
   * - power
     - tt
     - 330 ns
     - 1707 s
   * - sleep (both halves and the header on transistors)
     - ff_hot
     - 160 ns
     - 1276 s
   * - ctrl_energy (controller alone, not in a sign-off)
     - tt
     - 330 ns
     - 1802 s

The damped decoupling did not show a clear gain in these loaded runs; a comparison on an idle
machine has not been made.

One whole CI run on a clean clone of this state, on eight cores, had not finished after 80
minutes of wall time. The block configuration ended within 40 minutes; in the macro
configuration func at five corners took about 50 minutes, and the sleep bench, which started only
after func, margin, noise, timing, power and ratio, was still running at five corners. The run
goes over the 90-minute limit, mostly through the sleep bench with the controller on transistors
(about 21 CPU-minutes a corner) and the noise bench (about 30). Listing the sleep bench earlier in
``signoff/cam.toml`` would shorten the tail, and has not been tried.

After the operating-point repair
--------------------------------

The macro benches now hold one node a latch in their preload and the configuration sets
``noopiter`` (see the design notes), match_hold comes from the func bench, so the timing bench runs
only at ss_cold (at both periods), and the sleep bench runs trapezoidal integration at trtol 1 with
vddc preset to its floor. Figures from ``signoff sim`` runs of this state, each taken while seven
to nine single-threaded runs shared the eight cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU
   * - func (430 ns)
     - tt
     - 1904 s (2186 s before, as loaded)
   * - margin, a sample
     - ss_cold
     - 65 s
   * - noise, a phase
     - ff_hot
     - about 1940 s (three phases in 5828 s)
   * - sleep, five corners in one command (-j 5)
     - all five
     - 7046 s in all, 1555 s of wall time

A 1 ns run of the func deck spent 62 s in its operating point with both nodes of each latch held,
29 s with ``noopiter``, and 14.5 s of load time with no preload at all (tt, outside the
configuration). The sleep bench at trtol 1 costs about twice its earlier trtol 7 runs (about 23
against 12 CPU-minutes at ss_cold, as loaded); a backward-Euler run of it took 54. Its operating
point with vddc free took about 20 CPU-minutes at ss_cold; with the preset it takes under 3.

One ``.ci/run`` of this state on a clean clone (commit b315a56, which differs from the final one only
in comments and pending reasons) took 91 minutes of wall time on the eight cores, with 623
CPU-minutes of user time, and ended green (both configurations SIGNOFF OPEN, every failing item on
the pending list). The block configuration took 18 minutes beside the macro one. For about 35 of
those minutes one more sleep run outside CI shared the machine. The macro configuration's tail is
the sleep bench: its five runs start last, after func, timing, margin, noise, power and ratio, and
each takes 23 to 28 CPU-minutes at trtol 1 on a loaded machine. The run stays over the 90-minute
aim of the plan; every bench and row is kept.

With the core's reset buffer
----------------------------

The sleep bench at the five corners, each a ``signoff sim`` run of this state, all five started
together on the otherwise idle eight cores: ss_cold 1626 s, tt 1651 s, ff_hot 1545 s, sf_cold
1789 s, fs_hot 1463 s of wall time, each on a core of its own. The always-on half's leakage bench
(``blk_aon``, the synthesised ``cam_ctrl_aon`` for 100 ns at ff_hot) took 28 s, and adds that to
the block configuration.

One ``.ci/run`` of this state on a clean clone (commit f16895b; later commits change only
documentation and one pending reason) took 88 minutes of wall time on the eight cores, with 622
CPU-minutes of user time, nothing else running beside it, and ended green (both configurations SIGNOFF OPEN, every failing
item on the pending list). The block configuration took 17 minutes (its spec group 1001 s) beside
the macro one, whose spec group took 5244 s. The macro configuration's tail is still the sleep bench:
ff_hot started 44 minutes into the run, the other four corners after the noise, power and ratio
runs, 59 to 60 minutes in.

A second ``.ci/run`` on a clean clone of commit e0aac66 (documentation changes only since f16895b)
took 77 minutes of wall time and 555 CPU-minutes of user time, green again (block spec group 957 s,
macro spec group 4609 s). For its first 8 minutes one ``signoff sim`` sleep run at ss_cold shared
the machine. The figures moved by no printed row; the 11 minutes against the run before it are
variation between runs of the same benches on this machine, which has not been looked into.

With the drawn segment and receiver
-----------------------------------

Every macro bench now simulates the segment and the receiver as extracted from their drawings
(capacitance only: about 105 fF of wiring in a segment's 330 capacitors and 58 fF in a receiver's
106). The wall time of ``signoff sim signoff/cam.toml BENCH --corner CORNER`` runs of this state,
each single-threaded, while eight to ten runs shared the eight cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall time
   * - timing (100 MHz, 150 MHz)
     - ss_cold
     - 891 s, 760 s
   * - ratio
     - tt
     - 1311 s
   * - margin, a sample
     - ss_cold
     - 75 to 109 s (65 s before)

The extracted netlists cost the large benches little, because the transistors dominate their
matrices; the margin column, which holds only segments and one receiver a bit, runs about 40%
longer. The layout configuration (``signoff run signoff/layout.toml``: DRC, LVS and extraction of
both blocks, the segment bench at ss_cold, the receiver bench at three corners and the planted
layout fault) took 77 s of wall time and 127 CPU-seconds on the otherwise busy machine.

One ``.ci/run`` of this state on a clean clone (commit 4f8e0d6; later commits change only
documentation and one comment of a bench) took 92 minutes of wall time (91 min 38 s) on the eight cores, with 643
CPU-minutes of user time, nothing else running beside it, and ended green: the macro and block
configurations SIGNOFF OPEN with every failing item on the pending list, the layout configuration
SIGNOFF PASS. The macro configuration's spec group took 5448 s, against 5244 s and 4609 s in the two
runs before the blocks were drawn, so this run is over the 90-minute limit by about 2 minutes. Its
tail is still the sleep bench: ff_hot started 46 minutes into the run, the other four corners 60 to
63 minutes in, after noise, power and ratio, and each took about 25 minutes. The layout
configuration's spec group took 208 s and the block configuration's 1033 s beside it.

A second ``.ci/run`` on a clean clone of commit 17eb486 (design notes only since 4f8e0d6, but one
bench comment) took 90 minutes of wall time (90 min 19 s) and 634 CPU-minutes, green with the same
verdicts and the same figures.

Cutting the simulator's cost
----------------------------

Every macro deck now prints ngspice's ``rusage all`` after its run, so each run's log in
``build/signoff/cam/spec/BENCH/CORNER/run.log`` holds its accepted and rejected time points, its
Newton iterations and where its time went; ``tools/sim_cost.py report`` tabulates them. Iteration
and time-point counts depend only on the deck and the simulator, so they compare runs taken on
different machines or under different loads; seconds do not.

Baseline
~~~~~~~~

One ``.ci/run`` on a clean clone of commit fdc8773, on this machine (eight AMD EPYC cores), with
nothing else running and an empty HOME: green, 41 min 26 s of wall time, 17964 s of user and 44 s of
system time, 300 CPU-minutes in all. Block configuration SIGNOFF OPEN (spec group 420 s), macro
configuration SIGNOFF OPEN (16 of 21 spec items, spec group 2462 s), layout configuration SIGNOFF
PASS (spec group 82 s). The wall time of each macro run (from its deck's writing to its last file),
summed by bench: func 102.0 minutes (5 runs of 19.8 to 20.8), noise 77.1 (5 runs of 15.1 to 15.9),
sleep 58.0 (5 runs of 10.9 to 12.0, starting 21 to 30 minutes in), margin 25.5 (40 samples),
timing 15.7 (2), power 14.3, ratio 7.6; the block configuration's runs 46.9. The run ended with the
sleep bench: signoff starts the runs in the order of the rows (func, timing, margin, noise, power,
ratio, sleep), whatever the order of the benches in the configuration, and the rows are locked.

The same commit's ``.ci/run`` on an earlier machine of the same kind took 96 minutes of wall time and
626 CPU-minutes (for its first 40 minutes two to five exploratory power runs shared the machine,
and four timing runs for its last 15); func took 45 to 48 minutes a run there. Machines of this kind
differ by about a factor of two, and the earlier machine's own speed varied by about 1.5 over an hour:
a six-cycle power run at tt (2997 Newton iterations) took 167 s of user time alone, 226 to 243 s
each with eight copies at once, 298 to 306 s each with four copies 25 minutes later, and 253 s alone
again after another 15 minutes. CPU-minutes are therefore compared only between runs on the same
machine, and the cost of a trial below is given in iterations and time points, which do not depend on
the machine or its load.

Profiles
~~~~~~~~

``make profile`` (outside CI) runs every macro bench at tt and ss_cold to a window of two clock
cycles and then one accepted time point a step through it, writing the time and the counters after
each step. The windows: func 240 to 260 ns (two searches), sleep 80 to 100 ns (sleep falls at 80 ns
and the first edge of the wake is at 90 ns), noise 90 to 110 ns (a rising supply edge at 105 ns),
power and ratio 80 to 100 ns (searches of random and of missing keys), timing 50 to 70 ns (two
searches back to back), margin 10 to 30 ns (first sample of each corner). The runs below are the
profile decks of the benches as they stand in commit 143c318, run by the steps of ``make profile``
(func and margin in separate runs of the same decks), with up to 14 simulations
sharing the eight cores, so their seconds run high; the counts are the runs' own. Totals are of each run up to its window's end;
"other" is ngspice's analysis time outside the transient (the operating point) and "netlist" its
loading, subcircuit expansion and parsing.

.. list-table::
   :header-rows: 1

   * - Run (to the window's end)
     - Accepted
     - Rejected
     - Newton iterations
     - Iterations an accepted point
     - Load share of the transient
     - Other, netlist (s)
   * - func tt (260 ns)
     - 3785
     - 1502 (28.4%)
     - 18399
     - 4.86
     - 89.0%
     - 19.8, 14.5
   * - func ss_cold
     - 3508
     - 1259 (26.4%)
     - 17090
     - 4.87
     - 89.4%
     - 11.5, 14.5
   * - sleep tt (100 ns)
     - 1176
     - 471 (28.6%)
     - 7351
     - 6.25
     - 89.3%
     - 214.3, 93.3
   * - sleep ss_cold
     - 1135
     - 448 (28.3%)
     - 6821
     - 6.01
     - 89.0%
     - 178.0, 93.4
   * - noise tt (110 ns)
     - 1283
     - 415 (24.4%)
     - 6320
     - 4.93
     - 89.3%
     - 11.5, 14.8
   * - noise ss_cold
     - 1170
     - 364 (23.7%)
     - 6064
     - 5.18
     - 89.5%
     - 21.6, 15.1
   * - power tt (100 ns)
     - 1109
     - 376 (25.3%)
     - 5352
     - 4.83
     - 89.3%
     - 11.2, 14.2
   * - power ss_cold
     - 1024
     - 321 (23.9%)
     - 5198
     - 5.08
     - 89.5%
     - 32.8, 14.0
   * - timing tt (70 ns)
     - 906
     - 334 (26.9%)
     - 3975
     - 4.39
     - 88.9%
     - 32.5, 14.6
   * - timing ss_cold
     - 857
     - 297 (25.7%)
     - 3824
     - 4.46
     - 89.3%
     - 22.0, 14.6
   * - ratio tt (100 ns)
     - 1088
     - 363 (25.0%)
     - 5237
     - 4.81
     - 89.3%
     - 61.0, 35.7
   * - ratio ss_cold
     - 998
     - 315 (24.0%)
     - 5079
     - 5.09
     - 89.6%
     - 106.2, 51.6
   * - margin tt, sample 1 (30 ns)
     - 479
     - 196 (29.0%)
     - 2364
     - 4.94
     - 89.9%
     - 2.2, 4.5
   * - margin ss_cold, sample 1
     - 445
     - 186 (29.5%)
     - 2435
     - 5.47
     - 91.0%
     - 3.4, 4.6

Every run spends about 89% of its transient time in device evaluation (the load), at about five
Newton iterations an accepted point (six in the sleep bench, whose controller is on transistors),
with a quarter of all time points rejected. A macro deck expands to 693,365 lines, because each kit
transistor is a subcircuit that includes the kit's parameter file; in a 12-cycle power run at tt that
took 31.7 s of expansion and 19.7 s of parsing, and its operating point 55 s (106 iterations of gmin
stepping), beside 460 s of transient, with 14 simulations on the eight cores. The timing bench's
150 MHz runs, which signoff also starts, are profiled with the 10 ns windows and are left out. The
func deck stepped through its last write (210 to 230 ns) stopped at 214 ns on "timestep too small"
at both corners, where its CI run goes through; the window was moved to two searches.

The phase tables of the same runs (``tools/sim_cost.py table``), each step counted in the tenth of
the cycle in which it ends, 0 ns being the clock's rising edge (the array precharges while the clock
is high and evaluates after its falling edge at 5 ns; user inputs change at the falling edge):

func

.. list-table::
   :header-rows: 1

   * - ns after the rising edge
     - tt: accepted, rejected, iterations, least step (ps)
     - ss_cold: accepted, rejected, iterations, least step (ps)
   * - 0 to 1
     - 85, 24, 521, 2.4
     - 72, 23, 458, 1.5
   * - 1 to 2
     - 47, 25, 321, 19.2
     - 51, 26, 344, 13.6
   * - 2 to 3
     - 37, 19, 252, 35.1
     - 19, 8, 133, 65.8
   * - 3 to 4
     - 28, 15, 220, 48.4
     - 31, 17, 203, 42.4
   * - 4 to 5
     - 15, 3, 139, 10.0
     - 26, 9, 166, 10.0
   * - 5 to 6
     - 64, 22, 427, 4.4
     - 50, 16, 339, 7.2
   * - 6 to 7
     - 30, 21, 295, 39.8
     - 17, 7, 152, 78.2
   * - 7 to 8
     - 39, 23, 286, 41.2
     - 30, 14, 240, 42.9
   * - 8 to 9
     - 22, 11, 197, 45.7
     - 38, 21, 233, 41.3
   * - 9 to 10
     - 13, 1, 121, 10.0
     - 25, 11, 156, 10.0

sleep

.. list-table::
   :header-rows: 1

   * - ns after the rising edge
     - tt: accepted, rejected, iterations, least step (ps)
     - ss_cold: accepted, rejected, iterations, least step (ps)
   * - 0 to 1
     - 95, 44, 917, 2.7
     - 72, 26, 662, 3.2
   * - 1 to 2
     - 39, 12, 422, 10.1
     - 42, 18, 433, 5.2
   * - 2 to 3
     - 18, 12, 258, 30.2
     - 24, 12, 284, 22.8
   * - 3 to 4
     - 30, 13, 367, 29.4
     - 13, 8, 173, 49.8
   * - 4 to 5
     - 16, 3, 205, 10.0
     - 34, 16, 384, 7.8
   * - 5 to 6
     - 82, 37, 950, 3.0
     - 56, 17, 617, 4.0
   * - 6 to 7
     - 48, 21, 611, 16.7
     - 21, 10, 325, 35.5
   * - 7 to 8
     - 19, 7, 328, 58.1
     - 45, 24, 588, 14.6
   * - 8 to 9
     - 10, 4, 223, 128.4
     - 26, 10, 330, 41.9
   * - 9 to 10
     - 11, 1, 211, 10.0
     - 17, 4, 214, 10.0

noise

.. list-table::
   :header-rows: 1

   * - ns after the rising edge
     - tt: accepted, rejected, iterations, least step (ps)
     - ss_cold: accepted, rejected, iterations, least step (ps)
   * - 0 to 1
     - 63, 12, 359, 0.7
     - 55, 17, 311, 3.2
   * - 1 to 2
     - 34, 13, 195, 30.3
     - 30, 14, 201, 36.8
   * - 2 to 3
     - 22, 14, 123, 58.2
     - 16, 4, 95, 77.4
   * - 3 to 4
     - 21, 8, 85, 60.6
     - 13, 7, 78, 108.1
   * - 4 to 5
     - 17, 5, 71, 5.0
     - 23, 9, 99, 5.0
   * - 5 to 6
     - 49, 14, 318, 1.7
     - 41, 9, 241, 1.7
   * - 6 to 7
     - 23, 10, 166, 13.9
     - 15, 3, 110, 15.6
   * - 7 to 8
     - 27, 13, 115, 62.2
     - 19, 10, 139, 64.0
   * - 8 to 9
     - 19, 9, 81, 66.4
     - 26, 9, 98, 64.6
   * - 9 to 10
     - 13, 2, 52, 10.0
     - 22, 7, 90, 10.0

power

.. list-table::
   :header-rows: 1

   * - ns after the rising edge
     - tt: accepted, rejected, iterations, least step (ps)
     - ss_cold: accepted, rejected, iterations, least step (ps)
   * - 0 to 1
     - 63, 13, 369, 3.1
     - 56, 14, 314, 3.2
   * - 1 to 2
     - 36, 16, 216, 30.9
     - 33, 13, 220, 33.1
   * - 2 to 3
     - 24, 11, 118, 54.5
     - 16, 6, 95, 73.3
   * - 3 to 4
     - 23, 11, 97, 68.3
     - 19, 7, 94, 82.1
   * - 4 to 5
     - 16, 5, 55, 10.0
     - 25, 11, 104, 10.0
   * - 5 to 6
     - 43, 17, 301, 7.8
     - 34, 8, 223, 8.0
   * - 6 to 7
     - 18, 8, 156, 63.8
     - 10, 3, 101, 158.8
   * - 7 to 8
     - 27, 13, 115, 60.5
     - 22, 12, 193, 43.0
   * - 8 to 9
     - 20, 10, 84, 66.8
     - 25, 12, 99, 64.9
   * - 9 to 10
     - 13, 2, 42, 10.0
     - 19, 4, 58, 10.0

timing

.. list-table::
   :header-rows: 1

   * - ns after the rising edge
     - tt: accepted, rejected, iterations, least step (ps)
     - ss_cold: accepted, rejected, iterations, least step (ps)
   * - 0 to 1
     - 99, 34, 524, 0.7
     - 80, 19, 390, 0.1
   * - 1 to 2
     - 51, 22, 277, 19.3
     - 60, 30, 353, 7.3
   * - 2 to 3
     - 28, 15, 140, 38.7
     - 19, 7, 100, 45.4
   * - 3 to 4
     - 37, 20, 137, 40.1
     - 21, 15, 129, 37.3
   * - 4 to 5
     - 22, 9, 73, 10.0
     - 38, 17, 161, 6.3
   * - 5 to 6
     - 62, 25, 372, 4.4
     - 51, 17, 298, 4.7
   * - 6 to 7
     - 31, 15, 217, 31.9
     - 19, 9, 149, 55.1
   * - 7 to 8
     - 40, 23, 188, 40.8
     - 30, 18, 221, 44.7
   * - 8 to 9
     - 22, 12, 93, 48.4
     - 38, 22, 132, 41.1
   * - 9 to 10
     - 14, 4, 46, 10.0
     - 28, 9, 86, 10.0

ratio

.. list-table::
   :header-rows: 1

   * - ns after the rising edge
     - tt: accepted, rejected, iterations, least step (ps)
     - ss_cold: accepted, rejected, iterations, least step (ps)
   * - 0 to 1
     - 61, 11, 340, 2.9
     - 56, 13, 304, 3.2
   * - 1 to 2
     - 28, 13, 183, 31.8
     - 22, 9, 162, 33.4
   * - 2 to 3
     - 20, 8, 96, 58.2
     - 17, 6, 100, 64.2
   * - 3 to 4
     - 24, 12, 98, 63.5
     - 14, 6, 77, 94.3
   * - 4 to 5
     - 18, 5, 56, 10.0
     - 25, 10, 94, 10.0
   * - 5 to 6
     - 43, 18, 264, 7.8
     - 35, 10, 204, 8.0
   * - 6 to 7
     - 21, 11, 118, 67.9
     - 19, 9, 124, 67.6
   * - 7 to 8
     - 20, 8, 79, 66.2
     - 14, 8, 95, 74.2
   * - 8 to 9
     - 14, 7, 58, 67.1
     - 16, 7, 62, 66.3
   * - 9 to 10
     - 14, 3, 45, 10.0
     - 16, 3, 52, 10.0

margin

.. list-table::
   :header-rows: 1

   * - ns after the rising edge
     - tt: accepted, rejected, iterations, least step (ps)
     - ss_cold: accepted, rejected, iterations, least step (ps)
   * - 0 to 1
     - 80, 21, 409, 0.1
     - 69, 18, 359, 2.9
   * - 1 to 2
     - 35, 18, 188, 25.7
     - 28, 12, 161, 33.2
   * - 2 to 3
     - 41, 23, 159, 32.7
     - 20, 13, 122, 34.9
   * - 3 to 4
     - 15, 5, 54, 70.7
     - 33, 18, 128, 36.2
   * - 4 to 5
     - 10, 2, 34, 10.0
     - 16, 2, 52, 10.0
   * - 5 to 6
     - 62, 22, 362, 4.5
     - 54, 20, 310, 7.4
   * - 6 to 7
     - 43, 28, 301, 30.5
     - 23, 16, 254, 59.0
   * - 7 to 8
     - 41, 21, 174, 32.9
     - 45, 25, 246, 33.3
   * - 8 to 9
     - 14, 4, 50, 60.3
     - 35, 19, 109, 36.4
   * - 9 to 10
     - 11, 3, 37, 10.0
     - 17, 3, 47, 10.0

Rejected points fall in every tenth of the cycle, about a quarter of the points in each. The first
nanosecond after each clock edge (0 to 1 and 5 to 6 ns) holds about a third of the iterations of a
cycle and the smallest steps: 0.05 to 3 ps after the rising edge, where the clock's buffers, the
precharge and the controller's outputs (0.45 ns bridge delay) move together, and 1.7 to 8 ps after
the falling edge, where evaluation and the inputs' edges start. Every input and clock edge is a PWL
ramp from 50 ps before its time to 50 ps after, and ngspice restarts with a 10 ps step at each corner
of the ramp (the 10.0 ps least steps in the 4 to 5 and 9 to 10 ns tenths). Between the edges the
steps stay near 30 to 80 ps with about one in three rejected: a step trace of a 100 ns power run at
tt (the earlier machine, outside the configuration) shows the supply feed (1 nH into the decoupling)
ringing near 1.4 GHz with a Q of about 1.7 for about 3 ns after each precharge and evaluate current
pulse, and the truncation error of the feed inductor's flux, judged against that small flux, holding
the steps near 45 ps and rejecting about every other one; the evaluate tenths took 8 to 10 Newton
iterations an attempt.

Trials
~~~~~~

Each change was tried alone and kept only where every printed figure of each bench that it touches
stayed within the rounding at tt and at ss_cold: wrong bits equal, times within 10 ps, margins within
2 mV, power and ratio within 1%. Unless a line says otherwise, the figures before are those of the
baseline's CI run (commit fdc8773), and the trial runs were ``signoff sim`` runs of the bench at the
corner with the change in a copy of the deck.

.. list-table::
   :header-rows: 1

   * - Trial
     - Cost (iterations, time points)
     - Figures before and after
     - Kept
   * - T1: each bench's transient stops at its last measurement: 0.6 of a period after its last
       search's output edge, or 0.2 after its energy window closes (``tools/cases.py`` writes
       ``tstop`` into the stimulus); three drain cycles instead of four
     - simulated time: func 430 to 416 ns, timing 130 to 116, noise 340 to 326, power 330 to 292,
       ratio 190 to 172, sleep 160 to 146 (margin unchanged at 41 ns)
     - timing at ss_cold: settle 2.45906 ns, hold 1.15852 ns, before and after; every other row
       equal in the final CI run (below)
     - yes
   * - A: trapezoidal integration (``.option method=trap``) in each macro deck, the configuration's
       trtol 7 kept
     - a 100 ns power run at tt: 5340 iterations against 6924 with gear (-23%)
     - func: wrong bits equal, hold +4.2 ps at tt and -15.5 ps at ss_cold. margin: samples moved by
       up to 20 mV at tt and 4.7 mV at ss_cold (row minimum 211.884 against 214.632 mV). noise: 0
       wrong bits at tt and ss_cold. power: tt 0.325745 against 0.328025 mW (-0.70%), ss_cold
       0.257388 against 0.258039 mW (-0.25%). ratio: tt 44.0888 against 44.5178% (-0.96%; plain
       energy -0.98%), ss_cold 44.3011 against 44.3544% (plain 4.16039 pJ, -0.89%; forced 9.39117 pJ,
       -0.77%). timing at ss_cold: settle 2.4248 against 2.45906 ns (-34 ps), at 150 MHz 0.7331
       against 0.758962 ns. In the final CI run the controller's time fell behind the analog time
       by up to 113 ps in the noise bench against 74 ps with gear (design notes, "Controller time
       behind the analog time")
     - in the noise, power and ratio decks only; not in func, margin and timing
   * - xtrtol 14 in place of 7 (the bridges' truncation-error factor)
     - the 100 ns power run: 5490 iterations (-21%)
     - timing at ss_cold: settle 2.3787 ns (-80 ps)
     - no
   * - B: the sleep deck at trapezoidal trtol 2 in place of 1
     - not measured: the runs stopped
     - "timestep too small" at 82 to 84 ns (the wake's supply step on vdd's feed) at tt, ss_cold,
       ff_hot and sf_cold; fs_hot ran with the baseline's figures
     - no
   * - chgtol 1e-13 in place of 1e-14
     - the 100 ns power run at gear: 4914 iterations (-29%); a 12-cycle power run at tt with the
       deck's trapezoidal integration stopped on "timestep too small" at 76 ns
     - not compared, as the run stops
     - no
   * - itl4 40 (more iterations before a time point is given up)
     - the 100 ns power run: 6924 iterations, the same as before
     - none of the rejected points is a Newton failure; every one is a truncation-error rejection
     - no
   * - abstol 1e-10 and 1e-9, vntol 1e-4
     - a 12-cycle power run at tt (trapezoidal, 6889 iterations, 1386 accepted and 484 rejected
       points): 6742 (-2.1%), 6613 (-4.0%), 6799 (-1.3%)
     - not compared: under 5% to gain
     - no
   * - the supply feeds' inductors replaced by 1 mOhm (a diagnostic, not a candidate: the feed is
       part of every bench)
     - the 100 ns power run: 4114 iterations (-41%)
     - not compared
     - no
   * - the benches listed longest first in ``signoff/cam.toml``, and the block configuration's
       header bench first
     - none
     - signoff started the runs in the order of the rows (func, timing, margin, ...) whatever the
       benches' order, as a profile run showed
     - no; the sleep bench still starts after noise, power and ratio. A split of the cores that went
       with it (the macro configuration on every core, the others on one each) was withdrawn too,
       untried in a CI run

The trials on the earlier machine (A, xtrtol, B, chgtol, itl4 and the diagnostic) ran on the state
of commit fdc8773; T1 and the 12-cycle runs on this machine. Every trial that changes the time step
moves the func bench's hold or the timing bench's settle by more than 10 ps, or a margin sample by
more than 2 mV: a different set of accepted time points moves a 1.2 to 2.5 ns edge by more than the
rounding. The settings that leave the time step alone (abstol, vntol, itl4) gain under 5%.

The final CI run
~~~~~~~~~~~~~~~~

One ``.ci/run`` on a clean clone of commit 143c318 (T1 and trial A, the cost printed by every macro
deck, the sleep bench saving only what it measures), on the same machine as the baseline, with
nothing else running and an empty HOME: green, 38 min 51 s of wall time, 16819 s of user and 46 s of
system time, 281 CPU-minutes in all, which is 94% of the baseline's 300. Block configuration SIGNOFF
OPEN (spec group 438 s), macro configuration SIGNOFF OPEN (16 of 21 spec items, spec group 2306 s),
layout configuration SIGNOFF PASS (spec group 101 s). Every printed figure of the three
configurations is equal to the baseline's, all 40 margin samples and every block row included,
except two that trial A moves inside the rounding, search_power 0.325745 against 0.328025 mW
(-0.70%) and energy_ratio 44.0888 against 44.5178% (-0.96%), and the sleep current at tt, which no
row judges, 0.0325167 against 0.0325268 uA (-0.03%), after the sleep deck's shorter run and smaller
save list, which were not tried apart.

Wall time of the macro runs, summed by bench, against the baseline: func 102.6 minutes (102.0),
noise 60.7 (77.1), sleep 58.7 (58.0), margin 26.6 (25.5), timing 15.4 (15.7), power 10.9 (14.3),
ratio 5.9 (7.6); the block configuration's runs 48.2 (46.9). The runs' own counts (``python3
tools/sim_cost.py report build/signoff/cam/spec/*/*/run.log``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Accepted points a run
     - Rejected
     - Newton iterations a run
     - Iterations an accepted point
     - Transient time a run
   * - func
     - 5
     - 6340 to 7570
     - 27.9 to 29.6%
     - 31917 to 33801
     - 4.47 to 5.03
     - 1127 to 1185 s
   * - noise
     - 5
     - 4046 to 4722
     - 25.2 to 26.0%
     - 22019 to 23418
     - 4.79 to 5.53
     - 685 to 735 s
   * - sleep
     - 5
     - 2243 to 2332
     - 28.2 to 29.4%
     - 10250 to 11247
     - 4.57 to 4.99
     - 599 to 660 s
   * - power
     - tt
     - 3804
     - 27.1%
     - 20054
     - 5.27
     - 636 s
   * - ratio
     - tt
     - 2055
     - 26.0%
     - 10434
     - 5.08
     - 333 s
   * - timing (100 MHz, 150 MHz)
     - ss_cold
     - 1637, 1310
     - 27.2%, 25.6%
     - 8058, 6808
     - 4.92, 5.20
     - 380, 348 s
   * - margin, first sample
     - tt, ss_cold
     - 689, 644
     - 28.9%, 29.3%
     - 3434, 3489
     - 4.98, 5.42
     - 76, 29 s

Each macro run also spends 14 to 39 s on its netlist and 9 to 76 s outside the transient, on its
operating point (in the sleep bench, whose controller is on transistors, 27 to 29 s and 35 to 68 s).

The wall time is under 60 minutes on this machine, in both runs, but not on the slower machine
that the aim is set for: the earlier machine ran the baseline in 96 minutes, and the kept changes
take only 6% of the CPU off, so this state would take about 90 minutes there, under the 120-minute
hard limit and well over 60. The CPU-minutes are not at 60% of the baseline's either: the kept
changes take 19 CPU-minutes off, where 120 were asked. What still holds the time:

- func, 31% of the runs' wall time in the three configurations: five corners of 416 ns of the whole macro at gear, every one needed for the
  match_hold row and the wrong bits. Its hold moves by more than 10 ps under trapezoidal integration
  (-15.5 ps at ss_cold), so it keeps gear.
- noise and sleep, about 18% each: five corners each; the sleep bench at trapezoidal trtol 1, which
  its wake needs (trial B), at six Newton iterations an accepted point up to the end of the wake's
  first cycle (profile).
- in every run, device evaluation of the kit's PSP transistors (89% of the transient time) at about
  five Newton iterations an accepted point, with about 28% of the time points rejected for truncation
  error, spread over the whole cycle (profiles above).
- fixed costs of each run that no setting here touches: the netlist's expansion (693,365 lines) and
  the operating point, together about 1 to 2 minutes of each macro run.

No setting tried cuts the time step's cost without moving a time or a margin by more than the
rounding; a larger cut needs a change to the benches' circuits or to their number of runs, which
this work does not make, or a cheaper stand-in for the supply feed's ringing that keeps its effect on
the figures.

Budgets for the model and flow benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each new bench keeps to its budget at every corner, counted as the wall time of its runs in a whole
CI run on this machine, as above, and prints its cost like the macro decks:

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - Basis in the final CI run
   * - model_energy
     - at most 10 CPU-minutes a corner: block runs of the listed cells and a transistor reference of
       the whole macro of about 10 cycles
     - the power bench's 29.2 cycles took 636 s of transient, 15 s of netlist and 11 s of operating
       point, so 10 cycles take about 4 minutes; a block bench run takes 0.4 to 1.3 minutes
       (blk_segment 15 runs in 18.8 minutes, blk_receiver 15 in 5.6)
   * - model_errors
     - at most 3 CPU-minutes a corner: runs of one segment with its sense amplifier, not the column
     - a margin sample, a column of 16 words, takes about 0.7 minutes (40 in 26.6)
   * - flow
     - at most 15 minutes of wall time for both controller modules
     - (not built yet)
   * - sleep with the routed netlists
     - at most 25 CPU-minutes a corner
     - 10.9 to 12.3 minutes a corner with the synthesised netlists

With these, the whole CI run would take up to about 281 + 50 (model_energy) + 15 (model_errors) +
15 (the keeper fault's reruns of model_errors) + 65 (sleep) CPU-minutes and the flow's 15 minutes,
about 430 CPU-minutes in all: about 54 minutes on eight cores of this machine if the runs packed
perfectly, so the budgets leave little room under the 60-minute aim, and none on a machine half as
fast.

With the repairs of the drawn-block review
------------------------------------------

The sleep bench now reads all 240 latches at the end of its run (their nodes saved), the block
configuration simulates the drawn segment and receiver as extracted, and each margin sample sweeps
its match lines in DC after its transient to find its sense amplifiers' static trip points. One
``.ci/run`` on a clean clone of commit b53fed9, on the same machine, with nothing else running and
an empty HOME: green, 51 min 8 s of wall time, 20765 s of user and 59 s of system time, 347
CPU-minutes. Block configuration SIGNOFF OPEN (spec group 567 s), macro configuration SIGNOFF OPEN
(17 of 22 spec items, spec group 3035 s), layout configuration SIGNOFF PASS (spec group 116 s).

The wall time of the macro runs, summed by bench (the run of commit 143c318 in parentheses): func
122.2 minutes (102.6), noise 69.3 (60.7), sleep 66.4 (58.7), margin 51.1 (26.6), timing 18.9 (15.4),
power 12.1 (10.9), ratio 6.6 (5.9); the block configuration's runs 63.8 (48.2). The func, noise,
power and ratio decks did not change and took the same Newton iterations to the unit (33356 for
func at tt), but about 20% more seconds for them (1382 against 1151 s of transient for func at tt),
so the machine ran slower in this run. What the changes themselves cost: the margin's DC sweep in
1 mV steps about doubles a sample's run (about 25 minutes over the 40 samples), the extracted
blocks and the slower machine together add 16 minutes to the block configuration's runs, and the
sleep bench's saved latch nodes little. The sweep's step was finer than the margin needs: with 5 mV steps, the first two samples at
ss_cold and at tt (``signoff sim signoff/cam.toml margin --corner CORNER --samples 2``) gave trip
points within 1.6 mV of the 1 mV sweep's and margins within 1.0 mV (498.355 against 497.339 and
483.502 against 482.723 mV at ss_cold, 515.414 against 515.47 and 503.208 against 503.809 mV at
tt), so the deck now sweeps in 5 mV steps.
The run ended again with the sleep bench, whose ss_cold, sf_cold and fs_hot runs started 37
minutes in, after noise, power and ratio.

A last ``.ci/run`` on a clean clone of commit 66102f1 (the sweep in 5 mV steps), on the same
machine, with nothing else running and an empty HOME: green, 46 min 11 s of wall time, 19677 s of
user and 56 s of system time, 329 CPU-minutes. Block configuration SIGNOFF OPEN (spec group 619 s),
macro configuration SIGNOFF OPEN (17 of 22 spec items, spec group 2738 s), layout configuration
SIGNOFF PASS (spec group 114 s). Every figure but the margin samples equals that of the run of
commit b53fed9; the least margins are 461.331 mV at ss_cold and 484.46 mV at tt (461.22 and 485.06
with 1 mV steps). The margin's runs took 39.8 minutes in all (51.1 with 1 mV steps), func 126.9,
noise 64.0, sleep 60.0, timing 20.7, power 11.1, ratio 6.0, and the block configuration's runs 69.0.

Neither aim is met by the state of commit 66102f1. Its 46-minute run here would take about 90
minutes on a machine half as fast, such as the earlier one, and its 329 CPU-minutes are above the
baseline's 300, because the repairs added the margin's DC sweep, the extracted blocks in the block
configuration and the 240 latches read after sleep, beside the machine's own variation.

One more ``.ci/run`` on a clean clone of commit 16e810c (documentation and pending reasons only since
66102f1), on the same machine with nothing else running: green, 41 min 28 s of wall time, 17633 s of
user and 51 s of system time, 295 CPU-minutes, with every figure of the three configurations equal
to the run of 66102f1 (block spec group 522 s, macro 2460 s, layout 116 s). The same state took 329
CPU-minutes and 46 minutes an hour earlier, which is the size of this machine's own variation.

With the wire estimates and one pgood latch
-------------------------------------------

The route estimates add only capacitors and change no deck's length. What the other changes add
to a CI run: ``lay_segment`` now searches through five drawn receivers and the schematic drivers
(45 s at tt and 79 to 100 s at ss_cold, against 30 and 39 s before, single runs), ``blk_segment``
runs 1.5 ns longer for the buffered output's hold (about 3%), the block bench ``blk_wake`` takes
about 1.8 CPU-minutes at each of its two corners, the planted fault ``receiver_enable_high`` reruns
the ratio bench at tt (about 6 CPU-minutes), and the sleep bench holds its step to 0.1 ns (721 s at
ss_cold against 762 s for the previous netlist without it, one run each).

One ``.ci/run`` on a clean clone of commit 4509834, on the same machine, with nothing else running
and an empty HOME: green, 53 min 2 s of wall time, 20011 s of user and 53 s of system time, 334
CPU-minutes. Block configuration SIGNOFF OPEN (spec group 613 s), macro configuration SIGNOFF OPEN
(17 of 22 spec items, spec group 2756 s, faults 399 s), layout configuration SIGNOFF OPEN (spec
group 198 s). Against the run of commit 16e810c (41 min 28 s, 295 CPU-minutes) the run ended again
with the sleep bench, whose ss_cold, sf_cold, fs_hot and tt runs started about 36 minutes in, after
noise and power, and then the fault's ratio rerun, which starts only once the spec group has ended.

With the model, the flow and the routed controller
--------------------------------------------------

The model and flow work added the model's two benches at every corner, the flow (run by ``make
all``, read by the flow bench), the routed controller halves with their clock trees in the sleep
bench, and two planted faults whose reruns start after the spec group. Against the budgets above,
in the CI run below: ``model_energy`` took 110 to 116 CPU-seconds of block runs and 324 to 336 of
transistor reference a corner, about 7.4 CPU-minutes (budget 10); ``model_errors`` 121 to 176
CPU-seconds a corner (budget 3 minutes); the flow routed the always-on half in 42 s and the core in
131 s of wall time (budget 15 minutes for both); the sleep bench on the routed netlists took 1124 to
1229 s of transient, 26 to 74 s of operating point and 33 to 35 s of netlist a corner, about 20 to
22 minutes (budget 25). Its Newton iterations cost about 77 ms each against 40 ms in the func deck,
because the routed halves add their kit cells to the macro's devices. The planted faults rerun the
ratio bench at tt (segment two's receiver enable held high, 6.2 minutes), the model's error rate at
every corner (the keeper ten times too wide, 2.0 to 2.6 CPU-minutes a corner) and the logic bench
(segment three's enable from hit1, seconds).

One ``.ci/run`` on a clean clone of commit bfedc36, on the same machine as the baseline, with
nothing else running and an empty HOME: green, 62 min 7 s of wall time, 25136 s of user and 106 s
of system time, 421 CPU-minutes. The build, with the flow's routing of both halves, and the
project's tests took 2 min 35 s; then the three configurations ran together: block
configuration SIGNOFF OPEN (spec group 573 s), macro configuration SIGNOFF PASS (22 of 22 spec
items, spec group 3199 s, faults 373 s), layout configuration SIGNOFF PASS (spec group 213 s). The
wall time of the runs, summed by bench: func 117.2 minutes, sleep 103.8, noise 63.3, margin 38.3,
model_energy 32.1, timing 18.7, power 11.3, model_errors 7.9, ratio 5.9; the faults' reruns 9.9;
the block configuration's runs 69.6 and the layout configuration's 4.1.

The run is over the 60-minute aim on this machine by about 2 minutes, and at 140% of the baseline's
300 CPU-minutes against the 60% aim. What holds the wall time: signoff starts runs in the order of
the locked rows, so the sleep bench's five runs started 24.0 to 31.7 minutes after signoff, once
func had ended and the noise, power and ratio runs had taken their slots, and the last ended at
53.3 minutes; the faults' ratio rerun then ran alone for 6.2 minutes on one core. The eight cores
were busy for most of the spec group (about 400 CPU-minutes of runs in 53 minutes), so the wall time
falls only with the CPU-minutes. A machine half as fast, such as the earlier one, would take about
135 minutes for this state by its CPU-minutes, over the 120-minute hard limit. No trial was made on
this state; the trials above stand, and ``ci_cost`` on the pending list says what is still open.

A second ``.ci/run`` on a clean clone of commit 1575a1d (documentation and the datasheet plot's
colours only since bfedc36), on the same machine with nothing else running: green, 56 min 24 s of
wall time, 22894 s of user and 97 s of system time, 383 CPU-minutes, with the same verdicts (block
configuration SIGNOFF OPEN, macro and layout configurations SIGNOFF PASS). The 6 minutes and 38
CPU-minutes against the run of bfedc36 are this machine's own variation between runs of the same
benches.
