cam16x15 datasheet
==================

cam16x15 is a 16-word by 15-bit binary NOR content-addressable memory for IHP SG13G2, built from
sg13_lv devices on a 1.2 V supply with a 0.6 V rail for its global search lines. It takes one search
every 10 ns at 100 MHz and returns a 16-bit match vector three cycles later. Each word's match line
is cut into three 5-bit segments that form a pipeline, and a segment is precharged and sensed only
when the same word matched in the segment before, so a key that misses a word early costs little
energy in the later segments. Between beacons the macro sleeps with its data held, and its
controller's pipeline half is switched off by a header.

Block diagram
-------------

::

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

A search key enters on global search lines that swing 0 to 0.6 V. One receiver per bit and segment
restores the key to full swing on its local search lines, and only in a segment where some word is
still matching. Each word's segment holds five 10T cells (a 6T latch and a 4T compare stack) and one
enable-gated match-line sense amplifier with a keeper.

Pins
----

================  =========  ======================================================================
Pin               Direction  Function
================  =========  ======================================================================
clk               in         Clock, 100 MHz. High is precharge, low is evaluate. Stops low in sleep.
rst_n             in         Reset, asserted low asynchronously and released on a clock edge.
                             Reset leaves the macro asleep.
search            in         Take a search of key on this edge.
key[14:0]         in         Search key. Bits 4:0 are compared in the first cycle, 9:5 in the second
                             and 14:10 in the third.
force             in         With search: enable segments two and three of every word for this search.
write             in         Write data into word addr on this edge.
addr[3:0]         in         Word address of a write.
data[14:0]        in         Word written.
sleep             in         Request sleep. Its release wakes the macro.
match[15:0]       out        Match vector, one bit a word, valid while match_valid is high.
match_valid       out        High for the cycle after the edge that registers a search's result.
ready             out        High when a write on the next edge would be taken.
asleep            out        High from the end of sleep entry until the wake edge.
vdd, vss          supply     1.2 V (1.08 to 1.32 V) and ground.
vddl              supply     0.6 V rail of the search-line drivers, half of vdd.
================  =========  ======================================================================

Operation
---------

Search
   A search taken at rising edge n compares key bits 4:0 during cycle n, bits 9:5 during cycle n+1
   in the words that matched segment one, and bits 14:10 during cycle n+2 in the words that matched
   both. Its match vector is registered at edge n+3, where match_valid rises, so the latency is three
   cycles and one search can enter on every edge. With force, every word's segments two and three
   are precharged and sensed for that search alone. The vector is the same as without force.

Write
   A write is taken only on an edge that takes no search and while no search is in flight. ``ready``
   is high while the macro is awake with no search in flight, so a write without a search on the
   next edge will be taken. The word line of addr is driven in the low half of the cycle that
   follows the edge that takes the write.

Sleep entry
   Sleep sampled high at edge s stops new searches. Searches in flight finish, and at the edge after
   the pipeline drains the drivers, the array clock and every segment enable fall, and asleep and
   iso rise. The header then opens and the pipeline half's rail (vddc) collapses. The clock may stop
   low after that edge. A sleep that falls before asleep rises abandons the entry, and the search of
   that edge is taken. A release just after the entry edge still completes the entry: asleep is
   high for one cycle, the header is off for about 1 ns, and the macro wakes on the next edge and
   takes that edge's search.

Sleep
   vdd and vddl stay up and every stored bit is held. The search, local and match lines are low, the
   search-line drivers are off, and the outputs are held low.

Wake
   Sleep falls with the clock stopped. The header closes at once and vddc ramps from its floor. The
   first clock edge must come at least t_wake = 10 ns after sleep falls (the header's pgood comes
   8.5 ns after sleep falls at ss_cold). That edge wakes the macro and takes its search, whose
   vector arrives three cycles later. A reset during sleep needs two clock edges before a wake.

===========================================  ===============================
Timing                                       Value
===========================================  ===============================
Clock period                                 10 ns (100 MHz)
Search latency                               3 cycles, edge n to edge n+3
Search rate                                  one search every cycle
t_wake, sleep low to first clock edge        at least 10 ns
Wake to first correct vector                 3 cycles (row allows 5)
Inputs settled after the clock edge          at most 2 ns
Inputs held after the clock edge             at least 0.14 ns
Outputs valid after the clock edge           at most 8 ns
===========================================  ===============================

The input and output times are the constraints under which the routed controller meets its setup
and hold at the slow and fast corners with a 5% derate (``flow/cam_ctrl.sdc``, the flow bench in the
CI run). They hold for search, key, force, write, addr, data and sleep, and for the outputs match,
match_valid, ready and asleep. rst_n is asserted asynchronously and has no setup or hold, and the
first edge of a wake must come t_wake after sleep falls. The transistor benches change every input half a period after its edge.

Electrical characteristics
--------------------------

Every figure below is the worst over the row's corners and mismatch samples of one CI run. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold and fs_hot,
with vddl at half of vdd. "schematic, segment and receiver extracted" means the transistor-level
macro in which the drawn segment and receiver are simulated as extracted from their layouts
(capacitance only) and the other blocks as schematics with estimated wire loads. The controller runs
as RTL through ngspice's d_cosim in every macro bench except the sleep bench, which runs both
controller halves as routed kit cells with their clock trees (without wire parasitics) and the
header. "model" is the Python model in model/,
whose parameters come from block runs at the same corner.

.. include:: datasheet_electrical.rst

Power and area
--------------

=====================================================  ============================================
Figure                                                 Value, run and source
=====================================================  ============================================
Array, random keys against random data, tt             0.347 mW at 100 MHz, so 3.47 pJ a search (power
                                                       bench, CI run of commit bfedc36; schematic,
                                                       segment and receiver extracted)
Array, key missing every word in segment one, tt       44.7% of the same search with force (ratio
                                                       bench, same run)
Controller, 24 back-to-back random searches, tt        1.37 pJ a search (``ctrl_energy``, a single
                                                       ``signoff sim`` run; synthesised netlist on
                                                       transistors, no wires or clock tree)
Energy per search against words matching segment one   2.42, 3.79, 4.42 and 5.74 pJ for 0, 4, 8 and
                                                       16 words (``make energy-record`` at commit
                                                       bfedc36, outside CI: schematic, segment and
                                                       receiver extracted, ten searches a stream;
                                                       the model reads 3.1 to 5.2% low)
Sleep, both rails, data held, ff_hot                   1.41 uA (sleep bench, CI run of commit
                                                       bfedc36; routed controller)
Drawn segment (five cells and the sense amplifier)     46.42 by 8.54 um (layout)
Drawn receiver                                         27.0 by 11.46 um (layout)
Macro, projected from the drawn blocks                 about 37,000 um2, without the undrawn drivers
                                                       (an estimate from the drawn sizes, no layout
                                                       of the macro)
=====================================================  ============================================

Curves
------

.. figure:: match_waves.png

   Match lines and match outputs of segment one at ss_cold, a full match and a one-bit miss, from
   sample 1 of the margin bench in the CI run of commit bfedc36 (schematic, segment and receiver
   extracted).

.. figure:: margin_samples.png

   Sensing margin of the margin bench's 20 mismatch samples at tt and ss_cold, CI run of commit
   bfedc36 (schematic, segment and receiver extracted).

.. figure:: energy_split.png

   Energy per search at tt, split by event by the model, against the transistor-level macro on the
   same key stream (model_energy bench, CI run of commit bfedc36): model 4.09 pJ, transistors
   4.32 pJ.

.. figure:: sleep_wake.png

   Sleep, release and wake at ss_cold (sleep bench, CI run of commit bfedc36; schematic, segment and
   receiver extracted, routed controller): vddc, pgood, match_valid and the supply currents.

.. figure:: cam_segment.png

   The drawn segment: five cells and the sense amplifier, 46.42 by 8.54 um (``make layout-plots``).

.. figure:: sl_receiver.png

   The drawn receiver, 27.0 by 11.46 um (``make layout-plots``).
