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
