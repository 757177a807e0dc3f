Runs outside CI
===============

These runs are kept out of CI because of their cost. Each is a make target, and its results,
misses included, are kept here. Figures are from the schematic unless a section says that they
come from the drawn segment and receiver as extracted. Each record was run last at commit bfedc36,
with the route estimates between blocks (design notes, "Floorplan and wire estimates"), the sense
amplifier's output buffer, the redrawn receiver and the narrower sense pmos; the earlier runs stay
below for comparison.

Crossings
---------

``make crossings`` runs every block bench of ``signoff/blocks.toml`` except the flip-flop's at five
corners that the specification's ranges allow beyond its own five: slow and cold at high supply
(ss_cold_hv: ss, 1.32 V, -40 C), fast and hot at low supply (ff_hot_lv: ff, 1.08 V, 85 C), slow
and hot (ss_hot: ss, 1.08 V, 85 C), and the kit's resistor and capacitor corners opposite to the
transistor corner (ss_cold_rc_best: ss, 1.08 V, -40 C with res and cap bcs; ff_hot_rc_worst: ff,
1.32 V, 85 C with res and cap wcs). It was run once, with ``signoff run
benches/sweeps/crossings.toml -j 2``, before the header's bench was part of it; the header's bench
and the write bench's missing crossing were run afterwards (below).

Every functional row held at every crossing except where the table says otherwise. The worst
figure of each row, with its corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - segment writes and sensed words wrong
     - 0
     - 0
     - every crossing
   * - full-match margin at the sensing instant
     - at least 100 mV
     - 771 mV
     - ff_hot_lv
   * - one-bit-miss margin at the sensing instant
     - at least 100 mV
     - 188 mV
     - ss_cold_rc_best
   * - sensed output settled after the edge
     - at most 7.8 ns
     - 6.76 ns
     - ss_hot
   * - sensed output hold
     - at least 0.2 ns
     - 0.27 ns
     - ff_hot_rc_worst
   * - disabled output
     - at most 120 mV
     - 2.2 mV
     - ff_hot_rc_worst
   * - global line fall
     - at most 3 ns
     - 0.98 ns
     - ss_hot
   * - global line at the evaluate edge, supply 50 mV low
     - at least 0.35 V
     - 0.45 V
     - ss_cold_rc_best
   * - receiver decisions wrong, bits resolved wrong
     - 0
     - 0
     - every crossing
   * - local line at 90% after the falling clock
     - at most 1 ns
     - 0.75 ns
     - ss_hot
   * - receiver current after resolving
     - at most 0.1 uA
     - 0.018 uA
     - ff_hot_rc_worst
   * - write column errors, bit line fall
     - 0, at most 2 ns
     - 0 cells, 0.655 ns
     - ss_cold_rc_best (the rerun below)

In that run the write bench did not finish within signoff's 30-minute time-out at ss_cold_rc_best.
The cause, a stall at the first step that shunts of 1 pA a node remove, was found afterwards, and
that crossing was run again alone (``signoff sim benches/sweeps/crossings.toml blk_write --corner
ss_cold_rc_best``): 0 write errors, bit line at 10% in 0.655 ns. The miss energy of a segment
(``segment_energy``, already open at tt) reaches 55 fJ at ff_hot_rc_worst.

The header's bench was added to the crossings afterwards, with its functional rows at every
crossing, and run alone (``signoff sim benches/sweeps/crossings.toml blk_switch -j 2``), first
with 30 pF of decoupling on vddc and again with the final 15 pF (see the design notes: the whole
macro could not take its first search at ss_cold within t_wake). Each row held at each crossing
in both runs. The worst figures:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, 30 pF
     - Worst, 15 pF (final)
     - Corner
   * - inrush peak
     - at most 20 mA
     - 12.1 mA
     - 10.1 mA
     - ff_hot_rc_worst
   * - stored bits flipped through sleep, wake and running
     - 0
     - 0
     - 0
     - every crossing
   * - t_wake, sleep falling to pgood rising from the collapsed rail
     - at most 10 ns
     - 9.46 ns
     - 7.36 ns
     - ss_hot
   * - vddc when pgood rises
     - at least 90%
     - 96.8%
     - 97.9%
     - ff_hot_rc_worst
   * - pgood while on is low
     - at most 108 mV
     - 0.57 mV
     - 0.57 mV
     - ff_hot_lv

The bench presets vddc to a floor chosen by supply, so at the crossings whose supply belongs to
another temperature the preset is off the floor that the bench then finds: at ff_hot_lv the preset
is 55.9 mV against a floor of 9.3 mV, and the decoupling's discharge shows as -364 nA (-424 nA
with 30 pF) in the detector's current, a figure that no crossing row judges. The budget rows of the
header (droop, off current, detector current, bit disturbance) are set at one corner each and were
not held here; for the record, the droop with 15 pF reaches 10.1% at ff_hot_rc_worst, where the
droop budget of 10% is not stated.

Crossings on the drawn segment and receiver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossings were run again, whole, with the segment and the receiver simulated as extracted from
their drawings, as the block configuration now does (``make crossings``, which ran ``signoff run
benches/sweeps/crossings.toml`` at commit 3c08997 with the sweep's layout keys added, eight other
simulations sharing the machine). Every functional row held at every crossing. Two budget rows are
missed, both already missed on the drawings at the specification's corners and on the pending list:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, drawn
     - Worst before, schematic
     - Corner
   * - full-match margin at the sensing instant
     - at least 100 mV
     - 745 mV
     - 771 mV
     - ff_hot_lv
   * - one-bit-miss margin at the sensing instant
     - at least 100 mV
     - 199 mV
     - 188 mV
     - ss_cold_rc_best
   * - sensed output settled after the edge
     - at most 7.8 ns
     - 7.53 ns
     - 6.76 ns
     - ss_hot
   * - sensed output hold
     - at least 0.2 ns
     - 0.38 ns
     - 0.27 ns
     - ff_hot_rc_worst
   * - disabled output
     - at most 120 mV
     - 5.6 mV
     - 2.2 mV
     - ff_hot_rc_worst
   * - global line fall
     - at most 3 ns
     - 0.97 ns
     - 0.98 ns
     - ss_hot
   * - global line at the evaluate edge, supply 50 mV low
     - at least 0.35 V
     - 0.44 V
     - 0.45 V
     - ss_cold_rc_best
   * - local line at 90% after the falling clock
     - at most 1 ns
     - 1.27 ns, missed
     - 0.75 ns
     - ss_hot
   * - receiver current after resolving
     - at most 0.1 uA
     - 0.23 uA, missed
     - 0.018 uA (ff_hot_rc_worst)
     - ss_cold_rc_best
   * - write bit line fall
     - at most 2 ns
     - 1.00 ns
     - 0.655 ns (ss_cold_rc_best)
     - ss_hot
   * - header: inrush, t_wake, vddc at pgood, pgood while off
     - at most 20 mA, 10 ns; at least 90%; at most 108 mV
     - 10.1 mA, 7.36 ns, 97.9%, 0.63 mV
     - as above
     - ff_hot_rc_worst, ss_hot, ff_hot_rc_worst, ff_hot_rc_worst

The receiver's resolve time and its current after resolving come from the 5 to 6 fF of wiring on
its latch nodes and the 2.8 fF on the losing side's xb (design notes, "Receiver resolve time on the
drawing" and "Receiver budgets missed on the drawing"). The crossings run the blocks without
mismatch, so the wrong decisions that the block configuration finds with mismatch at ss_cold do not
show here.

Crossings with the routes and the redrawn receiver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossings were run once more, whole, at commit bfedc36 (``make crossings``: SIGNOFF PASS, 20 of
20 rows, spec group 485 s, beside the noise-phase sweep and the error and energy records), with the
route estimates between blocks, the sense amplifier's output buffer, the redrawn receiver and the
narrower sense pmos. Every row held at every crossing, the two receiver rows that the drawing
missed before among them. The worst figure of each row, with its corner, against the run at commit
3c08997 above:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at bfedc36
     - Worst at 3c08997
     - Corner (bfedc36)
   * - stored, sensed, driven and written bits, decisions, bit flips
     - 0
     - 0 at every crossing
     - 0
     - all five
   * - full-match margin at the sensing instant
     - at least 100 mV
     - 772 mV
     - 745 mV
     - ff_hot_lv
   * - one-bit-miss margin at the sensing instant
     - at least 100 mV
     - 167 mV
     - 199 mV
     - ss_cold_rc_best
   * - sensed output settled after the edge
     - at most 7.8 ns
     - 7.79 ns
     - 7.53 ns
     - ss_hot
   * - sensed output hold
     - at least 0.2 ns
     - 0.71 ns
     - 0.38 ns
     - ff_hot_rc_worst
   * - disabled output
     - at most 120 mV
     - 2.6 mV
     - 5.6 mV
     - ff_hot_lv
   * - global line fall
     - at most 3 ns
     - 0.95 ns
     - 0.97 ns
     - ss_hot
   * - global line at the evaluate edge, supply 50 mV low
     - at least 0.35 V
     - 0.45 V
     - 0.44 V
     - ss_cold_rc_best
   * - local line at 90% after the falling clock
     - at most 1 ns
     - 0.99 ns
     - 1.27 ns, missed
     - ss_hot
   * - receiver current after resolving
     - at most 0.1 uA
     - 0.022 uA
     - 0.23 uA, missed
     - ff_hot_rc_worst
   * - write bit line fall
     - at most 2 ns
     - 1.00 ns
     - 1.00 ns
     - ss_hot
   * - header: inrush, t_wake, vddc at pgood, pgood while off
     - at most 20 mA, 10 ns; at least 90%; at most 108 mV
     - 10.1 mA, 7.36 ns, 97.9%, 0.63 mV
     - the same
     - ff_hot_rc_worst, ss_hot, ff_hot_rc_worst, ff_hot_rc_worst

Two rows hold by little: the sensed output settles 7.79 ns after the edge at ss_hot against 7.8 ns,
0.26 ns later than at 3c08997, after the routes between blocks and the sense amplifier's output
buffer, and the local line reaches 90% 0.99 ns
after the falling clock at ss_hot against 1 ns. Both are phase budgets of the plan, set at the slow
cold corner, where they read 7.69 and 0.94 ns in the CI run of commit bfedc36; ss_hot is the
slowest crossing for both. Why it is slower than ss_cold has not been traced.

Noise phase
-----------

The 25 MHz wave of the noise bench is locked 4:1 to the clock, so each run puts all its edges at
one phase of the cycle. ``make noise-phases`` runs the bench at ss_cold and ff_hot with the edges at
mid-precharge (phase 0.25 of the period after the rising edge), the evaluate edge (0.5), mid-evaluate
(0.75) and the sensing instant (0.85, the capture edge less 1.5 ns). The CI bench runs phase 0.5
at every corner.

The sweep was run phase by phase, with ``signoff sim benches/sweeps/noise_phases.toml noise
--corner CORNER --at noise_phase=PHASE``: at ss_cold after the controller stand-ins moved onto the
macro's vdd, and at ff_hot for three phases in one command (``--at noise_phase=0.25,0.75,0.85
-j 2``) after the latch preload was cut to one node a latch and the configuration took
``noopiter``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase
     - Wrong bits
   * - ss_cold
     - 0.25 (mid-precharge)
     - 0 of 384
   * - ss_cold
     - 0.75 (mid-evaluate)
     - 0 of 384
   * - ss_cold
     - 0.85 (sensing instant)
     - 0 of 384
   * - ff_hot
     - 0.25 (mid-precharge)
     - 0 of 384
   * - ff_hot
     - 0.75 (mid-evaluate)
     - 0 of 384
   * - ff_hot
     - 0.85 (sensing instant)
     - 0 of 384

Phase 0.5 at both corners, 0 of 384 each, comes from the CI run of the macro configuration on
the state before the preload change; the final CI run holds it again at every corner. No
phase showed a wrong bit at either corner, so no phase is worse by this figure, and CI keeps the
evaluate edge. The three ff_hot runs took 5828 CPU-seconds together while the machine was fully
loaded.

The sweep was run again, whole, on the drawn segment and receiver as extracted and with the noise
bench's trapezoidal integration (``make noise-phases`` at commit 3c08997, all eight runs at once
beside the crossings): 0 wrong bits of 384 at each of the four phases at ss_cold and at ff_hot.
Again no phase is worse by this figure, so the CI bench keeps the evaluate edge (0.5). The spec
group took 1052 s of wall time.

And once more at commit bfedc36, with the route estimates between blocks, the sense amplifier's
output buffer, the redrawn receiver and the narrower sense pmos (``make noise-phases``: SIGNOFF
PASS, spec group 1375 s, beside the crossings and the error and energy records): 0 wrong bits of 384
at each of the four phases at ss_cold and at ff_hot. The CI bench keeps the evaluate edge.

Error record
------------

``make error-record`` (``benches/sweeps/error_record.toml``) runs the whole macro at ss_cold with the
noise bench's 100 mV square wave on the supply, on two mismatch samples, each with 40 searches of
the noise bench's kind (a stored word with 0 to 3 bits flipped) against a preloaded pattern. The
case comes from ``tools/cases.py`` with seed 1608. The sample's search power is printed beside the
counts to show that the two samples are different circuits.

Run at commit f521459 on the drawn segment and receiver as extracted, with the controller as RTL:

.. list-table::
   :header-rows: 1

   * - Sample
     - Wrong match bits
     - Bits compared
     - Search power (mW)
     - Transient (s)
   * - ss_cold sample 1
     - 0
     - 640
     - 0.348238
     - 1169
   * - ss_cold sample 2
     - 0
     - 640
     - 0.348484
     - 1164

So 0 wrong bits among 1280 over 80 searches at the slow corner with supply noise and mismatch,
in about 39 CPU-minutes (fewer searches than an hour of one core would have allowed, because each
run took 20 minutes against the 30 expected). The model gives 9.4e-224 wrong bits over 1e9 random
searches at ss_cold (``model_errors``, a single ``signoff sim`` run), so both say no wrong bit. A
record this short can only show that the transistors do not contradict the model: at the model's
rate no wrong bit would appear in any run that fits in CI or outside it.

Run again at commit bfedc36 (SIGNOFF PASS, spec group 1800 s beside the crossings, the noise-phase
sweep and the energy record):

.. list-table::
   :header-rows: 1

   * - Sample
     - Wrong match bits
     - Bits compared
     - Search power (mW)
     - Transient (s)
   * - ss_cold sample 1
     - 0
     - 640
     - 0.344189
     - 1667
   * - ss_cold sample 2
     - 0
     - 640
     - 0.344338
     - 1686

Again 0 wrong bits among 1280. In the CI run of the same commit the model gives 0 wrong bits per
1e9 random searches at every corner: at ss_cold the nearer side, the full match, lies 38.9 of its
standard deviations from the trip point, and the probability of a wrong bit that far out is below the
smallest number that the model's floating point holds.

Energy record
-------------

``make energy-record`` (``benches/sweeps/energy_record.toml``) sets the model's energy per search
against the whole macro's at tt for 0, 4, 8 and 16 stored words that share segment one with every
key. Each stream is ten back-to-back searches from the wake edge (``model/energy_record.py``, seeds
1622 plus the number of matching words). The other stored words and the keys' segments two and three
are random. The model takes its event energies from the same block runs as the ``model_energy``
bench, and the transistor figure comes from both supply sources over the nine cycles after the wake.

Run at commit 4577196 on the drawn segment and receiver as extracted, with the controller as RTL
(SIGNOFF PASS, 793 s of wall time with two runs at a time):

==========================  ==========  ================  =========
Words matching segment one  Model (pJ)  Transistors (pJ)  Agreement
==========================  ==========  ================  =========
0                           2.265       2.435             7.0%
4                           3.598       3.768             4.5%
8                           4.173       4.412             5.4%
16                          5.452       5.691             4.2%
==========================  ==========  ================  =========

Run again at commit bfedc36, with the route estimates between blocks, the sense amplifier's output
buffer, the redrawn receiver and the narrower sense pmos (SIGNOFF PASS, spec group 1307 s, beside
the crossings, the noise-phase sweep and the error record):

==========================  ==========  ================  =========
Words matching segment one  Model (pJ)  Transistors (pJ)  Agreement
==========================  ==========  ================  =========
0                           2.299       2.425             5.2%
4                           3.668       3.793             3.3%
8                           4.242       4.424             4.1%
16                          5.564       5.743             3.1%
==========================  ==========  ================  =========

The energy grows by about 0.2 pJ a search for each word that matches segment one, since each such
word enables its segment two and its receivers. The model reads low by 0.17 to 0.24 pJ a search in
every stream at commit 4577196 and by 0.13 to 0.18 pJ at commit bfedc36, close to a constant, so
the missing part does not scale with the segments that run.
Which event it belongs to has not been traced.
