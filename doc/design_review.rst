Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
was shown with a failing case, and the plan was changed where the table says so. Cases 13 to 15
came from a second reading of the plan and were checked against the design as it now stands.
Cases 27 to 39 came from a review of the design with the drawn segment and receiver.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - With force held as a level, segments two and three evaluate in all three cycles of the
       energy window, so the forced reference holds nine segment evaluations and the ratio reads
       17% where it is about 44%. A receiver that ignores its enable then passes the 60% row. The
       ratio also moved with the order of the two searches.
     - serious
     - force is taken with its search and travels down the pipeline (``force1`` to ``force3`` in
       ``cam_ctrl``). Each measured search follows two idle cycles and the same preceding key, and
       its window runs from its own edge n to n+3.
     - ratio bench (``tests/cases/ratio.json`` holds both windows), and the planted fault
       ``receiver_enable_high``, which the ratio row fails.
   * - 2
     - A planted fault that ungates the precharge from en changes nothing, because the column's
       precharge clock is already off when no word of the column is enabled.
     - serious
     - The planted circuit fault ties the segment-two receivers' enable high instead.
     - ``receiver_enable_high`` in the macro configuration: rxen2 stuck high through its last OR.
       The ratio bench then reads 61.6% at tt against the row's 60% (a single ``signoff sim`` of the
       patched macro, with the receiver as redrawn for its budgets; 60.6% before), so the row fails
       it, by a small margin. Tying only the five receivers' enable pins high, with the column's
       precharge clock still gated, read 55.1%, which the row does not catch.
   * - 3
     - The CPU tally left out reset cycles, fault reruns and the layout rows, and the macro benches
       would reach signoff's 30-minute default time-out.
     - serious
     - Every macro bench sets ``minutes = 60``. Every run starts with two reset cycles and a wake.
     - Measured bench costs are in ``doc/cpu.rst``.
   * - 4
     - Sleep current: about 100 controller flip-flops at ff_hot and a clock running at 100 MHz
       together exceed the 2 uA row.
     - serious
     - The outer clock stops in sleep, and the controller is the first lever. A kit
       ``sg13g2_dfrbp_1`` leaks 31 nA at ff_hot on transistors (``blk_flop``), three times the
       plan's figure, so 100 flip-flops alone would draw 3.1 uA.
     - sleep bench (clock stopped), which runs both controller halves as routed by the flow, with
       their clock trees.
   * - 5
     - A latch clock gate enabled by a register clocked on the edge it gates loses the first
       precharge after wake and the segment-two precharge after a cycle without a hit.
     - serious
     - No clock gate is enabled by a register clocked on its own edge. The column precharge gates
       are plain ``sg13g2_and2_1`` cells, and the receivers evaluate on the ungated array clock.
     - func and noise (both have an idle cycle inside the search stream), sleep bench (a search on
       the first edge after wake) at every corner.
   * - 6
     - rxen made inside the RTL has no delay, so every bench would start precharge 1.4 ns early.
     - moderate
     - rxen is built in ``cam_array`` from kit OR4 cells, and every d_cosim bridge delays by
       0.45 ns.
     - timing bench at ss_cold.
   * - 7
     - The nmos pull-up of the search-line driver stops near vdd less its threshold, so 90% of vddl
       by 3.0 ns fails at the slow-nmos corners.
     - moderate
     - Budget of 0.35 V by 3.0 ns at ss_cold and sf_cold with vdd 50 mV low. The receiver must
       resolve 0.35 V with mismatch.
     - ``blocks:driver_rise_slow`` and ``blocks:driver_level`` at ss_cold and sf_cold;
       ``blocks:receiver_decisions_mismatch`` (10 samples at ss_cold with a 0.35 V input).
   * - 8
     - The 25 MHz noise is locked 4:1 to the clock. Starting at zero, its edges all fall in
       precharge and never disturb evaluation.
     - moderate
     - The square wave's edges start at an evaluate edge.
     - noise bench (``benches/noise.sp``, source delay 6.5 clock periods).
   * - 9
     - Under force the vector would be segment three alone, so a word matching only segments two
       and three reads a match. Force released in flight, or held through sleep entry, does the
       same.
     - moderate
     - ``match = m3 & hit2`` with ``hit2 = m2 & hit1``; force travels with its search; force is
       masked outside the awake state.
     - logic bench (``benches/logic_tb.sv``): force toggles at random through the stream and through
       sleep entry, and the bench checks the match vector and every segment enable each cycle.
   * - 10
     - Without a reset port the controller could start unknown and drive mid-rail enables.
     - moderate
     - ``rst_n`` asserts at once and releases on a clock edge, every register is reset by the
       synchronised reset, and reset leaves the macro asleep.
     - Every macro bench starts with two reset cycles and a wake; the reset test of the logic bench
       counts unknown outputs after two edges in reset (``logic_reset_unknowns``).
   * - 11
     - At 150 MHz each evaluate stage needs about 35% more speed.
     - moderate
     - Both halves budgeted.
     - ``settle_margin_150mhz`` stretch row (timing bench at a 6.667 ns period).
   * - 12
     - A configuration of kind analog has no locked limits of its own name.
     - rejected
     - None needed: the lock check only notes an unlocked configuration.
     -
   * - 13
     - At ff_hot a full match is forced low by the next precharge two gate delays after the
       capturing edge, while the controller's registers see that edge only after their clock tree,
       so they could capture a zero.
     - serious
     - The hold of the sensed outputs is measured at every corner and must leave the controller
       0.2 ns. The flow's input delay on ``m1`` to ``m3`` is set from the smallest figure.
     - ``match_hold`` row (timing bench at every corner); ``blocks:segment_hold``; the flow's hold
       slack (``flow_hold_slack``), with m1 to m3 taking 0.63 ns, the match_hold figure, as their min
       input delay.
   * - 14
     - A write and a search on the same edge are both taken. The word line then opens while
       segment one evaluates, and the word matches neither its old nor its new data.
     - serious
     - A write is refused on any edge that takes a search, and while a search is in flight.
       ``ready`` is high exactly when a write would be taken.
     - logic bench: one edge in twenty asks for a write and a search together, and the bench checks
       ``ready``, the stored words and every later match vector.
   * - 15
     - sleep released between sleep entry and ``asleep`` drops a search issued on the release
       edge.
     - serious
     - A low sleep during the drain abandons the entry, and the search of that edge is taken.
     - logic bench: sleep episodes are released after 1 to 8 edges in turn, so every edge from s+1
       to past ``asleep`` is tried, with searches on the release edges.

Review of the first landing
---------------------------

The first landing was read as a design review, and the plan's controller change that followed was
read by a reviewer who had no part in it. Rows 16 to 26 are the faults found there and how the
design now covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 16
     - ``cam_array`` was a netlist fragment, which can't be instantiated, extracted against or
       handed to an integrator, because ngspice was thought to drop subcircuit ports past the
       101st.
     - moderate
     - The cause was found: ngspice 45 turns a node of an instance line with 100 or more nodes into
       a parameter reference when its name is also a ``.param`` (``vdd``, ``vddl``). ``cam_array``
       is a subcircuit again and the benches name the rails ``vdd_macro`` and ``vddl_macro``.
       ``signoff`` passes the subcircuit through unchanged, so no 'tool:' row is needed.
     - every macro bench instantiates the subcircuit; the timing bench at tt shows the rails
       connected (settle margin 4.16 ns, where the disconnected rails gave zero).
   * - 17
     - The kit buffers standing for the controller's outputs, and the m loads, sat on an ideal bench
       rail, so supply noise never reached the keys and enables.
     - moderate
     - Both sit on the macro's vdd after its feed; so does the segment column of the margin bench.
     - noise bench at every corner.
   * - 18
     - The noise wave is locked 4:1 to the clock, so one run tries one phase.
     - moderate
     - The wave's phase is a bench parameter; a sweep outside CI tries mid-precharge, the evaluate
       edge, mid-evaluate and the sensing instant at ss_cold and ff_hot, and CI runs the worst.
     - ``make noise-phases``, recorded in the design notes; noise bench in CI.
   * - 19
     - The synthesised controller leaks 3.39 uA at ff_hot against the 2 uA sleep row.
     - serious
     - ``cam_ctrl_core`` on vddc behind ``ctrl_switch``, ``cam_ctrl_aon`` on vdd, iso clamps on
       every array input that the core drives.
     - sleep bench with both halves synthesised in kit cells on transistors, at every corner.
   * - 20
     - With the header open, vddc decays only by the core's leakage, so a 40 ns sleep never
       reaches the collapsed rail.
     - serious
     - The sleep bench starts asleep in reset with the header off and vddc preset to its DC floor
       for that corner, the floor that its own operating point gives with vddc free; the wake ramps
       from there.
     - sleep bench (prints ``vddc_floor_v``); header block bench.
   * - 21
     - pgood used as a live reset resets the pipeline on normal droop.
     - serious
     - pgood is latched in ``cam_ctrl_aon`` (set while on is high, cleared when on falls); MOS
       decoupling on vddc.
     - logic bench (droop while awake); header block bench (droop at ss_cold).
   * - 22
     - rst_n never reached the core, so a reset during sleep gave an all-zero valid vector.
     - serious
     - The core's reset comes from ``cam_ctrl_aon``: synchronised rst_n, or latched pgood low. It
       reaches the core's 105 flip-flops through a kit buffer at the core's input.
     - logic bench: rst_n asserted asleep and awake, in either half of the cycle, then searches;
       sleep bench at every corner (without the buffer, a slow release at ss_cold dropped the
       first search of a wake).
   * - 23
     - pgood sampled on both sides: with a late pgood one side wakes and the other doesn't.
     - serious
     - One wake decision (``accept``) in ``cam_ctrl_aon``, shared with the core; a search counts
       only if ``run`` was high through its first cycle.
     - logic bench: pgood late by 1 to 3 edges, and a first edge 4 ns after release with pgood at
       2, 8 or 14 ns.
   * - 24
     - The platform's PDN script has one supply domain.
     - moderate
     - Both halves are synthesised as separate designs on stock VDD and VSS; the sleep harness ties
       the core's supply to vddc.
     - ``make synth``; ``make flow`` routes each half on its own with stock VDD and VSS, judged by the
       flow bench.
   * - 25
     - vdd rings near 2.2 GHz after every edge (1 nH against undamped MIM), and ngspice follows it
       in 40 ps steps.
     - moderate
     - Three of the four vdd MIM units each sit behind a 42 ohm rsil resistor (14 ohm for the
       bank, the feed's characteristic impedance); one of the two vddl units sits behind 18 ohm.
     - noise bench at every corner; bench costs in ``doc/cpu.rst``.
   * - 26
     - The synthesised controller drew 2.7 pJ a search against the array's 1.3 pJ.
     - serious
     - Each register group of the core is clocked through a kit clock gate (``sg13g2_lgcp_1``) only
       on its use.
     - controller energy bench on transistors at tt (``ctrl_energy``).
   * - 27
     - The drawn cell is 6.42 by 8.54 um (54.8 um2), 3.7 times the plan's 15 um2, so the macro
       projects to about 35,800 um2.
     - serious
     - A compact cell drawn as a memory cell comes after the specification is built.
     - none yet; the layout script prints the segment's size and the README the cell pitch.
   * - 28
     - The power row went from 0.140 mW on the schematic to 0.328 mW with the drawn blocks, about
       1.9 pJ a search of drawn wiring.
     - serious
     - The model's energy split must name where it goes, net by net; the compact cell then takes
       out the miss pulse.
     - the model's energy bench at every corner splits each search by event (``model_energy``,
       ``event_*_pj``), by event and not yet net by net.
   * - 29
     - The 150 MHz stretch row, met on the schematic (1.92 ns), is missed with the drawn blocks
       (0.76 ns at ss_cold) and was not on the pending list.
     - moderate
     - On the pending list as ``stretch_150mhz`` with its figure and causes, until the compact cell.
     - timing bench at 150 MHz, ss_cold.
   * - 30
     - CI took 90 to 92 minutes on eight cores of one machine (about 640 CPU-minutes) before the
       model, the fault reruns and the routed netlists in the sleep bench; in a profile of 60 ns at
       ss_cold a quarter of the time points were rejected, at 4.2 Newton iterations an accepted
       point, with 90% of the time in device evaluation.
     - serious
     - Every macro deck prints its counts; each bench stops at its last measurement; trapezoidal
       integration in the noise, power and ratio decks; budgets for the model and flow benches.
       On one machine the CI run went from 300 to 281 CPU-minutes (41 to 39 minutes of wall time)
       against the aim of 60%; the model, the routed controller in the sleep bench and the fault
       reruns then took it to 421 CPU-minutes and 62 minutes (CI run of commit bfedc36), about 135
       minutes on a machine half as fast, so both aims stay open (``ci_cost`` on the pending list):
       every setting
       that cut the time step's cost further moved a time or a margin beyond the rounding, or
       stopped a run. signoff starts runs in the order of the locked rows, so the benches can't be
       listed longest first.
     - the baseline and final CI runs, the profiles (``make profile``) and every trial, in the bench
       costs ("Cutting the simulator's cost").
   * - 31
     - The block configuration simulated the segment and the receiver as schematics, without their
       wiring, so their block rows were optimistic.
     - moderate
     - The block configuration takes both drawings. Eight block rows then failed (segment and
       receiver energy, the receiver's resolve time with and without mismatch, its decisions with
       mismatch at ss_cold, its static current, leakage and input capacitance). The receiver was
       redrawn for its budgets and the sense amplifier's output stage resized (design notes,
       "Receiver redrawn for its budgets" and "Buffer nmos leaking in sleep"); in the CI run of
       commit bfedc36 only the two energy rows fail, on the pending list with their attempts and
       analysis.
     - block configuration in CI.
   * - 32
     - No net between blocks but the global search lines carries a wire estimate: the match outputs,
       en2 and en3, the column precharge clocks, the keys, the word lines and the array clock.
     - serious
     - A floorplan from the drawn segment gives every net between blocks its route, written at
       0.2 fF/um by ``tools/gen_netlists.py`` into the array and the margin column and by hand into
       the segment benches (design notes, "Floorplan and wire estimates"). The 21 fF route of m1 cut
       the settle margin to 0.54 ns at ss_cold, so the sense amplifier now drives its output through
       two inverters, and its first inverter and NOR stage are sized so that most misses stop before
       the route (design notes, "Match output too slow with its route").
     - timing at ss_cold (settle margin 1.89 ns) and power at tt (0.352 mW) on the kept sizes, and
       margin at ss_cold (two samples, 483.8 and 498.8 mV) and func at tt (no wrong bit) on the
       sizes before the last, single runs; then the CI run.
   * - 33
     - A runt on ``on`` at sleep entry can clear the always-on half's pgood flip-flop and leave the
       header's own pgood latch high, so the macro stays asleep for good.
     - serious
     - ``cam_ctrl_aon`` takes the header's latched pgood as it is, and on, once low, stays low
       for the hold delay of two kit delay cells (0.66 to 0.98 ns), several times what the
       header's latch needs (design notes, "Two pgood latches set apart by a pulse on on").
     - logic bench: the header's latch modelled, sleep released 0 to 1000 ps after the entry edge
       in 20 ps steps (the old controller fails 448 checks); ``blk_wake`` in the block
       configuration at ss_cold and ff_hot, 13 releases from 0 to 600 ps (row
       ``wake_after_entry_release``).
   * - 34
     - The crossings, the noise-phase sweep and the drawn-segment bench rest on schematic timing.
     - moderate
     - The crossings and the noise phases were rerun on the drawn blocks (``Runs outside CI``).
       The drawn-segment bench now searches through five drawn receivers on the loaded array clock
       and the schematic search-line drivers.
     - ``make crossings`` and ``make noise-phases`` on the drawn blocks, last at commit bfedc36
       (every row held at every crossing, 0 wrong bits at every phase); ``lay_segment`` in the
       layout configuration, whose settle row reads 7.69 ns at ss_cold against 7.8 ns in the CI
       run of commit bfedc36.
   * - 35
     - The sensing margin is taken from a dynamic trip point, which overstates the full-match margin
       and understates the miss margin.
     - moderate
     - After its transient, each margin sample sweeps the match lines of its measured words with
       the sense amplifiers held in evaluate, in the same run and so with the same mismatch, and the
       margin is measured from each amplifier's own static trip point.
     - margin bench at tt and ss_cold, 20 samples each; the measurement's tests.
   * - 36
     - The retention row read three searches (48 match bits), so a bit flipped in sleep in a word
       that no search hits was never seen.
     - moderate
     - The sleep bench reads all 240 latches at the end of its run and prints the flipped bits,
       held to zero by the row ``sleep_stored_bits`` at every corner.
     - sleep bench at every corner; the measurement's tests.
   * - 37
     - The per-flip-flop leakage budget of 10 nA came from a plan in which about 100 flip-flops
       stayed on vdd.
     - decision
     - The row is retired; aon_leak holds the always-on half as a whole, and the design notes keep
       the kit flip-flop's 31 nA.
     - block configuration (aon_leak).
   * - 38
     - d_cosim reports its time behind the analog time near clock edges, up to 45 ps in one func run
       at tt.
     - minor
     - In the design notes with its size in every bench ("Controller time behind the analog
       time"), up to 113 ps in the noise bench with trapezoidal integration; the timing and hold
       rows keep more margin.
     - func, timing and noise logs of the CI run.
   * - 39
     - The latch preloads name the extracted nodes, so ``signoff sim --schematic`` of a macro bench
       stops on ".ic syntax error".
     - minor
     - The margin column takes the schematic names. signoff does not rename a segment inside the
       array subcircuit onto its extraction, so the array's preloads keep the extracted names, and
       the item stands on the pending list as a tool limitation (``schematic_preload``).
     - margin bench; a copy of the power deck with the schematic names ran once at tt.
