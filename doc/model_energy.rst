Energy model
============

The model (``model/energy.py``) gives the macro's energy per search as a sum of events, each counted
from the key stream and the stored words and multiplied by an energy that block runs measure at the
same corner. The counts follow the controller's pipeline. A search taken at edge n drives segment
one in cycle n. Segment two runs in cycle n+1 for the words that matched segment one
(en2 = hit1), and its key bits are registered, so its global lines move, only when some word did.
Segment three follows in cycle n+2 for the words that matched both (en3 = hit2). A match line stays
high after a match, so an enabled segment pays for a precharge only when its line was low at the
start of the cycle, that is after a miss or a disabled cycle.

Events
------

Every event except the array clock and the write terms has its own energy for each of the three
segments, because the wire estimates of their columns differ (match routes, enable routes, global
lines).

======================  ===================================================================  ================================
Event                   What it covers                                                       Counted
======================  ===================================================================  ================================
line_toggle             key register buffer and route, sl_driver, both global lines and the  each bit whose registered key
                        receiver's inputs                                                    changes at an edge
driver_idle             sl_driver leakage                                                    5 drivers a segment, every cycle
receiver_evaluation     sl_receiver resolving and driving a local line to 16 compare gates   5 a segment, each cycle with
                        and its wire                                                         rxen high
receiver_idle           a disabled receiver on the running array clock                       5 a segment, rxen low
receiver_enable_toggle  rxen path (buffer or two OR levels, wire) and five receivers'        each rxen edge of a column
                        enable inputs
column_clock            precharge gate and buffer, pre wire, 16 sense amplifier inputs       each cycle with rxen high
column_idle             precharge gate with rxen low                                         each cycle with rxen low
match_line_charge       an enabled match line precharged from low                            enabled word, line low before
sense_match             an enabled segment that matches, output pulse into its route and     enabled word that matches
                        the register inverter
sense_miss              an enabled segment that misses (the output's miss pulse, mlb)        enabled word that misses
segment_idle            a disabled segment                                                   disabled word
enable_toggle           one word's enable buffer, route, OR input and the segment's          each edge of en1, en2 or en3
                        enable inverter                                                      of a word
array_clock             array clock gate and buffer, its wire, 15 receivers' clock inputs    every cycle
                        and the three precharge gates
write_column            one column's bit lines pulled for a write and restored               15 a written word
write_driver_idle       write driver holding its lines at vdd                                15 every cycle
======================  ===================================================================  ================================

The reference stream holds no write, so write_column is measured but never counted there. The
idle terms are leakage only, below 0.03 fJ a cycle each at tt.

Block runs
----------

``model/energy_bench.py`` writes four short ngspice decks into the bench's run folder, each on the
corner's header and the bench's netlist (cam_segment and sl_receiver as extracted from their
drawings, sl_driver and write_driver as schematics). Every measured part sits on a rail of its own,
and its energy in a cycle is the integral of that rail's current times its voltage from one rising
clock edge to the next. Inputs come through kit buffers with 100 ps edges, and each net carries the
wire estimate that ``cells/cam_array.spice`` gives it (the mean over the column's five bits or 16
words where they differ).

- One column deck for each segment. Its segment part is one word's segment among 16 (the other 15
  as one instance of multiplicity 15, disabled) on a precharge clock of their own, with local lines
  from kit buffers. Its line part is one key bit from the register buffer through sl_driver and
  sl_receiver to the column's 16 segments, with the column's write driver on the same bit lines.
  Ten cycles step through idle, enabled match and miss from a high and from a low match line,
  enable edges, key toggles, receiver evaluation and one write.
- One clock deck with the array clock gate driving 15 receivers and the three precharge gates, and
  the three rxen paths.

Idle energies come from the last cycle of a run, because the first one still settles from the
latch preload. A miss in these runs differs from the key in two bits.

Results at tt
-------------

These figures come from the model_energy bench at tt in the CI run of commit bfedc36 (block runs
on the extracted cam_segment and sl_receiver and the schematic sl_driver and write_driver). The
model's figures are for segment one. Segments two and three differ in the sensed match (70.9 and
56.7 fJ, shorter match routes), the enable toggle (39.9 and 32.7 fJ), the line toggle (31.3 and
30.3 fJ) and the receiver enable toggle (291.8 and 285.0 fJ).

======================  ==========
Event (segment one)     fJ
======================  ==========
array_clock             416.9
column_clock            297.2
receiver_evaluation     123.9
receiver_enable_toggle  266.0
sense_match             84.9
sense_miss              54.5
match_line_charge       5.8
enable_toggle           31.5
line_toggle             34.7
write_column            58.1
======================  ==========

The match line charge is small next to the sense amplifier's own share of a miss. It is the
difference between a miss from a low line and a miss from a high one, and the rest of the line's
charge is spent in both cases, because a missing line discharges and recharges whatever state it
started in.

Agreement with the macro
------------------------

The reference is the whole macro (``cells/cam_array.spice`` with ``benches/macro_harness.inc``, the
controller as RTL in d_cosim) on 10 keys against 16 random words (seed 1620), searched back to back
from the wake edge after two cycles of reset. A third of the keys are uniform random values, a third
are stored words and a third are stored words with one random bit flipped, so that segments two and
three are enabled, match and miss inside the window. Its energy is taken from both supply sources
over the nine cycles from the edge after the wake, so the wake itself is left out, and the model
counts the same nine cycles. The specification allows 15%.

In the CI run of commit bfedc36 at tt the model gave 4.091 pJ a search and the macro 4.319 pJ, an
agreement of 5.27%. The window held 13 segment-one matches, 4 in segment two and 3 in segment three.
The block runs took 111 s of CPU and the reference 336 s. At the other corners of the same run the
agreement was 5.26% at ss_cold (3.288 against 3.470 pJ), 5.12% at ff_hot (5.185 against 5.465),
5.77% at sf_cold (3.303 against 3.505) and 5.26% at fs_hot (5.022 against 5.301); the datasheet's
electrical table holds them.

The model reads low by about 0.2 pJ a search at tt (5% at every corner). No event accounts for it yet.
The controller runs as RTL in the reference, so its own energy is in neither figure.

Split by matching words
-----------------------

``model/energy_split.py`` reads the event energies of a model_energy run's log and prints the
model's energy per search for 0, 4, 8 and 16 words matching every key in segment one, over 24
back-to-back searches. From the tt run above (``python3 model/energy_split.py`` on its ``command.log``), as the model alone
gives it:

==========================  ===============
Words matching segment one  Model (pJ)
==========================  ===============
0                           2.30
4                           3.70
8                           4.61
16                          5.33
==========================  ===============
