Design notes
============

Each failure met while building the macro, with its cause and the fix. Figures are from the
schematic unless a note says otherwise.

Macro and benches
-----------------

Controller seen as stuck in reset
   The first d_cosim wrapper carried 88 inputs and 101 outputs as two vectors. Icarus's d_cosim
   shim holds one 32-bit word a port, so every bit above 31 was dropped and the array never saw
   ``asleep`` fall. The wrapper now cuts both vectors into 32-bit ports.

Controller bridge stepping back in time
   With Icarus behind d_cosim, a rejected analog time step after a controller event made the shim
   print "Error: time reversal" (by up to 60 ps), which voids the run. The controller now runs
   through Verilator (``ngspice vlnggen``), whose shim evaluates on input changes and keeps no
   time of its own. Verilator's shim also sets bits with 32-bit shifts and orders ports by their C
   type, so the wrapper's ports are 17 to 32 bits wide. Icarus still runs the controller bench.

Controller time behind the analog time
   With Verilator, ngspice still prints "XSPICE time is behind vtime" with the two times, near clock
   edges after rejected steps, so a controller output can move against the array by the difference.
   In the CI run of commit 143c318 the func bench printed 8 (fs_hot) to 50 (ss_cold) of them, up to
   26 ps at fs_hot, 45 ps at tt and 69 ps at sf_cold, and the timing run at ss_cold 7, up to 37 ps.
   Trapezoidal integration raised them in the decks that use it: the noise bench printed 14 to 27 a
   run, up to 113 ps at tt (16 to 28, up to 74 ps, with gear in the baseline run of commit fdc8773),
   power 26 against 7 and ratio 13 against 5, up to 45 ps in both. Those benches judge wrong bits
   and energy, and their figures held within the rounding of the bench costs. The timing and hold
   rows keep more margin than the largest difference seen in their own benches (0.96 ns of hold
   margin at ss_cold, 0.44 ns at ff_hot).

Array running from its decoupling capacitors
   ``cam_array`` was first a subcircuit with 134 ports, and the array's high levels fell from
   1.2 V to 0.8 V over three cycles. This was first put down to ngspice dropping ports beyond the
   101st, and the array became a netlist fragment. The real cause is narrower: ngspice 45 turns a
   node of an instance line with 100 or more nodes into a parameter reference when the node's name
   is also a ``.param``, and ``vdd`` and ``vddl`` are both. The array's rails became nodes named
   ``{vdd}`` and ``{vddl}``, tied to nothing. The names of the subcircuit's own ports do not
   matter, and an instance of 99 nodes, or one whose node names match no parameter, connects every
   node (checked with a resistor on each port of 100- to 135-port subcircuits). ``cam_array`` is a
   subcircuit again, and the benches name the macro's rails ``vdd_macro`` and ``vddl_macro``.

Controller outputs unknown at start
   The controller's registers had synchronous resets, so their outputs stayed unknown until the
   first clock edge and the bridges drove mid-rail enables into the array. Every register is now
   reset asynchronously by the synchronised reset.

Macro benches too slow
   A 20 ps output step also capped ngspice's time step, and the XSPICE bridges cut trtol to 1 for
   the whole circuit. The macro ran about 5 ns of simulated time a CPU-minute. The benches now use
   a 0.5 ns output step, the configuration restores trtol 7 (``set xtrtol=7``) and runs KLU with
   reltol 1e-3, which gives 15 to 20 ns a CPU-minute (see the bench costs).

Operating point held by the latch preload
   The macro benches held both nodes of all 240 latches with ``.ic``. At every iteration of the
   operating point, ngspice clears the matrix row of each held node by a search over every node of
   the circuit, so an iteration of the func bench's operating point cost about eight times a
   transient one: 59 s of its 66 s of load time, in a 1 ns run at tt outside the configuration, and
   14.5 s with no preload at all. Its plain Newton iterations also failed on every macro bench before
   gmin stepping took over. The benches now hold only the true node of each latch, which its
   complement follows, and the configuration sets ``noopiter``, which goes to gmin stepping at once.

Time step too small at 35 ns
   With KLU and reltol 1e-3 the func bench stopped at 35 ns on a time step of 6e-22 s, with the
   default vntol and abstol and again with 10 uV and 10 pA. Its latches had no preload and started
   metastable (see below); with the preload it runs at every corner.

Sleep bench stopping at trtol 2
   Trapezoidal integration at trtol 2 in the sleep deck, tried to cut its cost, stopped with
   "timestep too small" at 82 to 84 ns, on vdd's feed as the wake switches the header on, at tt,
   ss_cold, ff_hot and sf_cold (fs_hot ran through with the figures of trtol 1). The deck keeps
   trtol 1 (bench costs, trial B).

Step profile stopping in the func bench
   The func deck run to 210 ns and then one time point a step (``make profile``) stopped on
   "timestep too small" at 214.0 ns at ss_cold and 214.3 ns at tt, in the last write (at tt after
   "too many iterations without convergence" right at the pause); the same deck runs through that
   write in every CI run, so the stop comes with the pauses and resumptions of the steps, whose
   cause inside ngspice was not looked into. The profile of func now steps through two searches
   (240 to 260 ns), where both corners ran through.

Segment bench on the flat extraction
   With the block configuration on the drawn segment, ``blk_segment`` stopped on "unknown subckt"
   for its two stand-alone leakage instances, a cell and a sense amplifier, which had taken their
   subcircuits from the segment's schematic files, while the extracted segment is flat. Both are
   now listed as schematic cells, so the cell and sense leakage rows still judge the schematics. A
   drawn segment in the same state on its own rail gives their sum for comparison: 11.65 nA at
   ff_hot against 11.84 nA from the schematics.

Array preload by schematic names
   Written with schematic names (``xarr.xw0s1.xc0.d``), the array's latch preloads name no node of
   the runs on the extracted segment, because signoff renames a segment's names onto its extraction
   only where the segment is an instance of the deck itself, not inside the ``cam_array``
   subcircuit (a timing deck prepared with them kept all 240 names unchanged). The array keeps the extracted
   names, so a macro bench run with ``--schematic`` still stops on ".ic syntax error" (on the pending
   list as a limit of signoff). The margin column's segments are the deck's own instances, and its
   preload now takes the schematic names with unchanged margins.

Margin column failing its operating point at ss_cold
   The segment column of the margin bench had its receivers enabled from time zero, so the
   operating point started them in evaluation at their metastable point, and with mismatch at
   ss_cold it failed ("singular matrix" at a compare-stack node). The column now starts disabled,
   as after reset, and wakes half a period before the first edge.

Func latches starting metastable
   The func bench first started with no preload, so every latch began at its operating point. The
   latches now start from the complement of the pattern, which also makes every write flip its cell.

Write driver sized for a stronger load than it has
   The first write driver had 2 um pull-down stacks. A 16-word bit line falls below 10% in
   0.6 ns with 0.3 um stacks at sf_cold, so the stacks were cut to that, which also lightens the
   data and wen buffers. The bit-line current in sleep (10 nA a column at ff_hot) comes mostly from
   the access devices of the cells that hold a zero, not from the driver.

Kit flip-flop leakage
   A transient on transistors gives 31 nA for one ``sg13g2_dfrbp_1`` at ff_hot with its clock
   stopped (0.76 nA at tt), against the 5 to 10 nA that the plan took from the kit's Liberty. About
   100 controller flip-flops would draw 3.1 uA, above the 2 uA sleep row on their own. The
   controller must shed flip-flops before its synthesised netlist enters the sleep bench.
   With the pipeline half switched off in sleep, about 7 flip-flops and 40 gates stay on vdd, and
   the block row aon_leak holds them together to 0.42 uA, so the per-flip-flop budget of 10 nA is
   retired. The 31 nA comes from ``signoff sim signoff/blocks.toml blk_flop`` (a one stored); with
   a zero stored, the same deck with its data input tied low gave 22.2 nA.

Clock gate instance named with a keyword
   The core's clock gate instantiated the kit cell as ``cell``, which is a keyword in
   SystemVerilog. Icarus and Verilator accepted it, but the flow's slang front end stopped with
   "expected a declaration name". The instance is now ``kit_gate``, and the flow defines
   ``SYNTHESIS`` so that the kit cell, not the latch model, is synthesised.

Two runs in one folder
   Two runs of the same bench started a few minutes apart share signoff's default run folder. The
   later one is refused ("another run is using"), and its log then holds the earlier run's figures.
   Runs of one bench side by side need their own ``--out`` folders.

Awake with the array clock off
   In the first sleep run with both controller halves on transistors, pgood rose 0.5 ns before the
   first edge of the wake. The always-on half held asleep, run and drven in three flip-flops that
   each sampled the wake condition, and that edge woke asleep but left run and drven low, a state
   that the sequencer never left: the macro reported itself awake with its array clock off and
   dropped every search. run and drven now are decoded from asleep, so one flip-flop makes the
   decision. pgood must still come ahead of the first edge by a clock-to-output and a gate or two,
   which is what t_wake leaves: 10 ns against the header's 8.5 ns at ss_cold.

Write bench stalled at ss_cold
   The write bench's transient at ss_cold stalled at its first step, and signoff stopped it after
   30 minutes, in CI and at the ss_cold crossing with low resistance. ``.option rshunt=1e12`` (1 pA
   a node), as in the header's bench, lets it run in seconds.

Controller energy bench with pgood tied to on
   The first energy run of the split controller tied pgood straight to on. The always-on half latches
   pgood on its rising edge while on clears it, so the edge and the clear arrived together and pgood
   was never latched: no search was taken and no match_valid came out. The bench now feeds pgood from
   on through two kit delay cells, as the header's detector would, and gives 24 of 24 vectors.

Sleep bench stopping as the core powers up
   With both controller halves on transistors, the sleep bench under the configuration's gear
   integration (trtol 7) stopped with "timestep too small" at the supply feed 3 ns after sleep fell,
   as vddc ramped, at tt and at fs_hot, with singular matrices reported in the core's clock nets.
   A 1 pF capacitor on the feed node (gear, tt) did not move the stop, nor did Sparse in place of
   KLU (trapezoidal, ss_cold). With trapezoidal integration at trtol 7 the run went through at tt, fs_hot and ff_hot but stopped at
   ss_cold and sf_cold. Gear at sf_cold went through, but stepped across pgood's rising edge in
   one 0.35 ns step, and the master latch of the flip-flop that latches pgood came out of that step
   in the wrong state, so the macro never woke; a backward-Euler run (gear, maxord 1) of the same
   deck woke in 3 cycles with 0 wrong bits. The sleep deck now runs trapezoidal integration at
   trtol 1, which follows the power-up and the pgood edge with small steps; at ss_cold it gave the
   same figures as the backward-Euler run (18 wrong bits and 4 cycles, the miss below) in 23 against
   54 minutes.

Operating point of the sleep bench at ss_cold
   With vddc free in the operating point, gmin stepping at ss_cold took about 20 CPU-minutes on a
   loaded machine (and over 13 in an earlier run that was stopped). The sleep deck now presets vddc
   by ``.ic`` to the floor that its own free operating point gave at each corner, chosen by supply,
   and the operating point at ss_cold takes under 3 minutes.

Match-line segment
------------------

Trip point near ground
   With 0.3 um compare stacks and a minimum sense inverter, the match line was below 100 mV when
   the output crossed half supply, so a one-bit miss had no margin. The sense inverter is skewed
   (1 um pmos over 0.15 um nmos), the output's miss pull-down is 1 um and the stacks are 0.2 um,
   which puts the trip point between 190 mV and 420 mV.

Sensing margin from the dynamic trip point
   The margin bench first took each word's trip point from its own one-bit miss: the match line's
   level when the output fell through half supply (about 211 mV at ss_cold). The sense path's delay
   pulls that level well below the inverter's static threshold, so the full-match margin was
   overstated and the miss margin understated. Each margin sample now sweeps the six measured match
   lines after its transient, with the column held in evaluate (clock low, enables high) and the
   probe tied on through 1 ohm in place of 1e15 ohm, so the sweep sees the same mismatch sample. The
   static trip points lie between 0.55 and 0.62 V at ss_cold and between 0.65 and 0.72 V at tt. The
   least margin over the 20 samples is now on the full-match side, 461 mV at ss_cold and 485 mV at
   tt (215 and 367 mV from the dynamic trip point), with the one-bit misses at least 546 and 653 mV
   below their trip points, in the CI run of commit b53fed9. That run swept in 1 mV steps, which
   about doubled a sample's run; the deck now sweeps in 5 mV steps, which moved the first two
   samples' margins by at most 1.0 mV (bench costs).

Keeper too strong
   At 0.15/0.13 um the keeper carried up to half a miss stack's current at mid-rail. It is now
   0.15/0.5 um, which still holds a full match and leaves a ten times wider keeper unable to let a
   one-bit miss through.

Hold at ff_hot
   The sensed output fell 0.22 ns after the capturing edge at ff_hot, because the precharge clock
   arrives two gate delays after the edge. A long (0.5 um) pull-down from ``pre`` gives 0.27 ns.

Energy of a miss
   A missing word costs 39 fJ a cycle at tt against the plan's 20 fJ. The output must be low in
   precharge and high on a match, and the sense amplifier has no other timing input, so the output
   pulses high on every miss before the line discharges. This budget is still open.

Search-line driver and receiver
-------------------------------

Driver leakage
   The first driver (1.5 um pull-ups, 0.5 um logic, minimum-length pmos) drew 18 nA at ff_hot in
   sleep. Logic went to 0.3 um and every pmos to 0.25 um length, giving 2.9 nA. A longer nmos
   leaks more in this kit, so the nmos stay at 0.13 um.

Stack nodes pumped below ground
   With the enable device at the ground end of a stack, en falling pulled the inner node to about
   -0.25 V, and the stack then drew up to 16 nA for over 20 ns after sleep entry. The enable
   device now sits at the output end, in the driver and in the receiver.

Receiver internal energy
   Driving the tail and resets from a NOR of clk and the inverted enable toggled two internal
   nodes every cycle, 57 fJ at tt against a 34 fJ local line. The tail is now an enable pmos above
   a clock pmos, with the resets on clk and the inverted enable, which gives 24 fJ.

Receiver nodes floating in sleep
   The tail and latch nodes floated while en was low and decayed through subthreshold current for
   over 100 ns, drawing several nA. Every latch node is now grounded while en is low.

Receiver too slow at ss_cold
   A 0.25 um local-line pull-down and a 0.15 um gate pull-up left a line above 10% of vdd 1 ns
   into precharge and failed one mismatch sample. 0.5 um and 0.3 um fixed both.

Drawn segment and receiver
--------------------------

``layout/cam_layout.py`` draws each block as one cell row: a substrate tie under the vss rail,
the nmos strips with their gates contacted above them, a channel of metal-2 tracks, a band of via
stacks, the pmos strips with their gates contacted below them, and an nwell tie under the vdd
rail. Every terminal runs straight to its net's track, nmos terminals on metal-1 and pmos terminals
on metal-3, so no two straps of one layer cross; inverter pairs share one poly line across the
channel. The cell is 6.42 by 8.54 um (54.8 um2, 3.7 times the plan's 15 um2), and the segment of
five cells and the sense amplifier with its output buffer is 46.42 by 8.54 um (43.36 um before the
buffer). The receiver is 27.0 by 11.46 um. The array of 48 segments then takes 139 by 137 um
(19,000 um2); with 15 receivers (4,700 um2), the decoupling (5,400 um2) and the controller (about
7,900 um2 of kit cells), and without the 30 drivers, which are not drawn, the macro projects to
about 37,000 um2, twice the 17,000 um2 of the flip-flop filter that it replaces. A cell in the plan's area needs a
hand-drawn bit with shared diffusion and a second nmos row, which is later work. The figures in
these notes come from the block benches (``blk_segment``, ``blk_receiver``) run at ss_cold on the
extracted netlists with ``signoff sim`` while the layout configuration listed them, unless they say
otherwise; the configuration now runs the drawn-block benches ``lay_segment`` and ``lay_receiver``.

Floorplan and wire estimates
   The three segment columns sit side by side, word 0 at the bottom, so the array is 139.3 by
   136.6 um with the drawn segment of 46.42 by 8.54 um. Above each column its five receivers are
   stacked (57.3 um), with the five write drivers beside them and the column's precharge gate at
   the foot of the stack. The controller sits east of the array, 2 um away, with the search-line
   drivers, the array clock gate and the ORs of the receiver enables at its north-west corner; its
   cells that face the array are taken to be 10 um inside its edge. Each net between blocks gets
   the rectilinear length of its route at 0.2 fF/um, as a grounded capacitor that
   ``tools/gen_netlists.py`` writes into ``cam_array`` and the margin column (``wire_lengths``).
   Their resistance is left out.

   .. list-table::
      :header-rows: 1

      * - Net
        - Route
        - Length (um)
        - Load (fF)
      * - m1, m2, m3
        - along the word's row to the controller
        - 106, 59, 13
        - 21.2, 11.9, 2.6
      * - en2, en3
        - from the controller to the word's sense amplifier
        - 70, 23
        - 14.0, 4.7
      * - en1
        - along the array's top to column one and down it
        - 254
        - 50.7
      * - pre1 to pre3
        - down each column
        - 137
        - 27.5
      * - rxen1, rxen2, rxen3
        - up the stack, from the controller for rxen2 and rxen3
        - 57, 149, 102
        - 11.5, 29.7, 20.4
      * - aclk
        - along the feet of the stacks and up each
        - 310
        - 61.9
      * - key, drven, run
        - to the driver bank and the clock gate
        - 39, 77, 10
        - 7.7, 15.5, 2.0
      * - gsl, gslb
        - beyond the 100 um that the driver carries
        - 0 to 71
        - 0 to 14.1
      * - lsl, lslb, bl, blb
        - from the receiver or write driver to the column's line
        - 15 to 68
        - 3.0 to 13.6
      * - wl
        - from the controller and over each sense amplifier
        - 55
        - 11.0
      * - wdata, wen, iso
        - to the write drivers and the input clamps
        - 29 to 168, 288, 310
        - 5.8 to 33.6, 57.6, 62.0

Match output too slow with its route
   With the routes added, a hit in segment one settled 0.54 ns before its capturing edge at
   ss_cold against the 1.5 ns row (2.46 ns without them), because its three stacked 0.3 um pmos
   charged 21 fF of route (``signoff sim signoff/cam.toml timing --corner ss_cold``, drawn
   blocks). The sense amplifier now ends in two inverters, so the NOR stage drives only the first
   one and a 1 um pmos drives the route. The first inverter has a weak nmos (0.15/0.4 um), so it
   switches only once sensed is well up, and the NOR's pmos at the supply end is 0.3 um long, so
   that the short rise of sensed on a miss of two or more bits mostly stops there. The segment is
   3.1 um wider. All three NOR pmos at 0.24 um did better, but their poly lines came 150 nm from the
   neighbouring gate pads (DRC Gat.b), and a 0.4 um pmos at the supply end moved the next gates off
   the poly line that the mlb pmos shares with its nmos.
   Single-bench runs on the drawn blocks with the routes (``signoff sim``, one corner each):

   .. list-table::
      :header-rows: 1

      * - Sense amplifier output
        - Settle margin, ss_cold (ns)
        - Search power, tt (mW)
      * - without the routes, as before
        - 2.46 (CI run of commit 66102f1)
        - 0.326 (same run)
      * - NOR stage alone, routes added
        - 0.54
        - 0.352
      * - two inverters, 0.13 um NOR pmos and first nmos
        - 1.81
        - 0.376
      * - first inverter's nmos 0.4 um long
        - 1.81
        - 0.366
      * - and the NOR's pmos 0.24 um long
        - 1.96
        - 0.348
      * - instead the supply-end NOR pmos 0.3 um long (kept)
        - 1.89
        - 0.352

   The buffer leaks in sleep: the sleep bench read 1.71 uA at ff_hot against 1.42 uA before
   (``signoff sim signoff/cam.toml sleep``, all five corners, with the always-on half of one pgood
   latch, which alone adds 2 nA), about 6 nA a segment. The sense amplifier then drew 8.55 nA
   against its 4.2 nA row, mostly through the first inverter's long nmos ("Buffer nmos leaking in
   sleep").
   With the buffer the last output to settle is a one-bit miss, which still rises and falls. A hit
   settles 2.48 ns before its edge with the 0.13 um NOR pmos and 2.05 ns with all three at 0.24 um.

Match line loaded by its neighbours
   In the first drawing the match line took 20.4 fF of wiring against the 3 fF estimate: tracks
   0.22 um apart couple about five times as much as a track has to the substrate (2.16 fF against
   0.42 fF for two 10 um metal-2 lines in Magic's extraction), and its neighbours were the word
   line and mlb. The one-bit miss then sat 140 mV above the trip point at the sensing instant. The
   two compare stacks of a cell now share one match-line contact, the match line's only neighbours
   are bit-line pads, and the sense inverter and output stage are drawn as inverters on shared poly
   lines. The match line carries 12.3 fF of wiring.

Sense inverter slowed by mlb's wiring
   With about 5 fF of wiring on mlb, the output fell only when the match line was down to about
   160 mV, and the miss margin was 121 mV with a miss time of 7.08 ns (7.0 ns budget). The sense
   pmos became 2 um (four 0.5 um fingers, 1.52 um since "Miss energy on the drawn segment") and the
   compare stacks 0.3 um: trip point 211 mV, miss margin 200 mV, miss 6.79 ns after the edge,
   settled at 7.41 ns (7.8 ns budget). A missing word costs 55 fJ a cycle at ss_cold (28 fJ on the
   schematic with the estimates).

Local lines coupled to each other
   Column lines on metal-3, 0.42 um apart, coupled lsl and lslb by 1.9 fF a word. The column lines
   are now on metal-4, each above its own compare gate, 1.68 um apart: 1.6 fF a word on lsl and
   2.2 fF on lslb, all of it in the drawn share of the column. lslb's pad sits on the channel's top
   row, apart from lsl's, so that a compare gate drawn on the wrong local line still draws and fails
   LVS instead of the script's own check that no two tracks of a row overlap; its longer strap is
   the 0.6 fF a word by which lslb is heavier. With both pads on one row the lines would be equal.

Receiver lines still high 1 ns into precharge
   The tail switch sat 10 um from the input pair, so the tail carried 9.3 fF, and in precharge its
   charge, with the latch nodes', had to leave through the 0.2 um resets: the local lines were
   still at 0.9 V 1 ns after the rising edge. The tail switch now sits beside the pair, the latch
   nodes and the tail have empty tracks beside them, and the resets (0.4 um), the line-driver gate
   pull-ups (0.5 um) and the line pull-downs (0.7 um) are wider. The lines are below 71 mV 1 ns
   into precharge at ss_cold, and every decision is right at tt, ss_cold and ff_hot (the layout
   configuration's receiver bench). Line pull-downs of 1 um cleared the lines to 6 mV, but on the
   schematic at ff_hot the receiver then drew 4.55 nA in sleep against its 4.4 nA budget; 0.7 um
   gives 4.34 nA.

Receiver resolve time on the drawing
   Drawn, the receiver drives its line to 90% of vdd 1.22 ns after the falling clock at ss_cold in
   the 0.35 V cases (0.80 ns at tt, 0.58 ns at ff_hot), against the plan's 1.0 ns, which the
   schematic meets (0.71 ns at ss_cold). A wider tail switch (1.8 um) gave the same time, so the
   latch nodes' 5 to 6 fF of wiring sets it. The macro's rows on the drawn blocks carry this delay;
   it is one reason why the 150 MHz stretch row is no longer met. The block configuration now
   judges the drawn receiver. The time was later brought to 0.94 ns ("Receiver redrawn for its
   budgets").

Receiver budgets missed on the drawing
   On the extracted receiver at ss_cold (``blk_receiver`` in the layout configuration as it stood
   then), three of the plan's receiver budgets, which the block configuration holds on the
   schematic, are missed: 0.23 uA of supply current late in evaluation (0.1 uA), because the
   losing side's xb charges for nanoseconds through its pair pmos, weakly on with its gate at the
   full vddl, into its 2.8 fF of wiring; 7.7 fF of input capacitance (5 fF), of which 1.8 fF is
   the extracted wiring on the input and the rest was not broken down; and 51 fJ an evaluation.
   The supply current and the input capacitance were fixed with the redrawing below; the energy
   was not.

Drawn receiver slow to clear with mismatch at ss_cold
   With the block configuration on the drawn receiver, the mismatch run at ss_cold gives wrong
   decisions in two cycles in 4 of its 10 samples: after lsl wins, it is still at 128 to 183 mV
   1 ns into precharge, above the bench's 108 mV (77 mV for the nominal drawing, 2 mV on the
   schematic), so the next evaluation starts from a line that has not cleared. The receiver's
   resets were widened for the drawing once already ("Receiver lines still high 1 ns into
   precharge"). The macro's func, noise and margin rows, which use the drawn receiver at every
   corner and with the margin column's mismatch at ss_cold, had not failed. The chain from the
   clock through outa, ya and the line pull-down took about 0.4 ns before the pull-down started, so
   each line now has its own reset on the clock (below).

Receiver redrawn for its budgets
   The receiver now meets every block budget but energy on its extraction. The changes:

   * Each local line has a 0.3 um reset on the clock (xnca, xncb), so the line clears without
     waiting for outa and ya. The clock track runs to both ends of the nmos row, so the local lines
     moved to the latch row.
   * xa and xb lost their sleep resets, and with them their contacts and tracks, which had carried
     2.8 fF each and coupled the falling enb into them. Each lies between two pmos whose far ends
     are grounded in sleep and drives no gate, so it settles without drawing supply current. On the
     extracted netlist at ss_cold with the other changes in place, this took the first evaluation
     after en rises from 0.99 to 0.90 ns, because xa and xb no longer start 0.15 to 0.25 V below
     ground, and the late supply current from about 0.1 uA to 3 nA.
   * The tail switch's gates run on poly lines to the clock track. Its clock straps on metal-3 had
     lain beside the tail's and mt's and put 2.7 fF and 1.9 fF between them and the clock, which
     kicked the tail down on every falling edge (0.11 ns at ss_cold on the extracted netlist with
     that coupling taken out). The switch is 1.8 um.
   * The line pull-ups are two 1 um fingers at l = 0.26 um instead of three 0.5 um fingers at
     l = 0.2 um. At ff_hot a 0.5 um finger leaks 0.63 nA, against 0.45 nA for each 0.5 um of a
     1.5 um device (operating points of single devices), and in the extracted receiver in sleep the
     old drivers drew 3.8 of its 5.65 nA.
   * The latch pull-ups are 1 um, the input pair 0.6 um, the ya and yb pull-down stacks 0.8 um and
     the line pull-downs, which now only hold a line, 0.4 um. The row drops the xa and xb track, so
     the pmos can be 1 um and the nmos 0.8 um tall in the same 11.46 um height.

   Five attempts, each on the extracted drawing with ``signoff sim signoff/blocks.toml
   blk_receiver`` (ten mismatch samples a corner). The line column gives the highest local line
   from 1 ns after the rising edge to the falling edge at ss_cold with mismatch (108 mV allowed).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Line (mV)
        - Resolve with mismatch, ss_cold (ns)
        - Input, worst corner (fF)
        - Sleep, ff_hot (nA)
        - Energy, tt (fJ)
      * - as drawn before
        - 183
        - 1.22 to 1.25 (4 of 10 samples wrong)
        - 7.63 (ss_cold)
        - 5.65
        - 63.3
      * - 1: 0.4 um resets, xa and xb, tail switch, 2 um pull-ups at l = 0.25 um
        - 2
        - 0.92 to 0.94
        - 4.87 (ss_cold, sf_cold not run)
        - 4.53
        - 69.9
      * - 2: line pull-downs 0.4 um, pull-ups at l = 0.28 um
        - 2
        - 0.93 to 0.96
        - 5.10 (sf_cold)
        - 3.96
        - 69.4
      * - 3: pair 0.6 um, latch pull-ups 1 um, pull-ups at l = 0.26 um
        - 5
        - 0.94 to 0.96
        - 4.81 (sf_cold)
        - 4.26
        - 69.4
      * - 4: 0.2 um resets
        - 74
        - 0.93 to 0.96
        - 4.65 (ss_cold, others not run)
        - not run
        - not run
      * - 5: 0.3 um resets (kept)
        - 26
        - 0.94 to 0.96
        - 4.80 (sf_cold)
        - 4.26
        - 66.3

   The first attempt missed the 4.4 nA sleep budget, because the wider ya stacks leak more and each
   0.35 um finger of the line pull-down, on in sleep, adds about 0.07 nA of gate current. The second
   missed the 5 fF input budget at sf_cold, which the first had not run. The resets also raised the
   energy, because each reset fights its line's pull-up until ya rises: at tt the third attempt's
   extracted netlist gave 69.4 fJ with them and 53.0 fJ with them taken out. The fourth halved that
   cost but left the line at 74 mV with mismatch, too close to the 108 mV, so the kept resets are
   0.3 um.

   The kept drawing decides right at all five corners with mismatch and resolves in 0.94 to
   0.96 ns at ss_cold, with a late supply current of 3 nA (22 nA at ff_hot) and 4.80 fF on each
   input at sf_cold. The layout configuration's receiver bench reads 0.94, 0.64 and 0.48 ns at
   ss_cold, tt and ff_hot, and its segment bench settles 7.56 ns after the edge at ss_cold. The
   macro's timing bench at ss_cold (``signoff sim signoff/cam.toml timing``, drawn blocks) gives a
   settle margin of 2.10 ns, and 0.43 ns at 150 MHz, against 1.89 ns and 0.089 ns in the CI run of
   commit 4509834. The energy budget is still missed, by more than before, because the wider
   drivers and latch are charged every cycle and the resets fight the pull-ups.

   With the sense amplifier's series nmos in place as well ("Buffer nmos leaking in sleep"), the
   layout configuration's segment bench settles 7.74 ns after the edge at ss_cold, within its
   7.8 ns (``signoff run signoff/layout.toml``, extracted segment and receiver), and the block
   bench of the drawn receiver at ss_cold resolves in 0.94 ns, 0.94 to 0.96 ns over its ten
   mismatch samples with every decision right (``signoff sim signoff/blocks.toml blk_receiver``).

Segment bench on the drawn receivers
   The layout configuration's segment bench (``lay_segment``) used to drive its local lines from
   ideal sources, which reach 90% of vdd 0.89 ns after the falling clock at ss_cold. It now takes
   them from five drawn receivers, clocked and enabled as in the array and fed by the schematic
   search-line drivers from vddl. The array clock reaches them through a kit buf_4, which also
   carries 194 fF for the other ten receivers (12.7 fF of clock charge each at ss_cold), two
   precharge gates and the 62 fF route. Each route load is the heaviest that any column has. The
   local lines then reach 90% about 1.8 ns after the falling clock in this first search after
   enable, because the receiver clock comes 0.42 ns late and each receiver takes 1.35 to 1.45 ns
   from its own edge (1.15 to 1.23 ns in the next search, close to ``lay_receiver``'s 1.22 ns). The
   keys reach the drivers through kit buffers and their routes. The route loads are typed into the
   deck from ``wire_lengths`` in the generator, so a change of the floorplan must be copied there. The
   one-bit miss, which rises before the late lines turn it over, now settles last: 7.55 ns after
   the edge on the drawing as it was, and 7.97 ns with the routes and the sense amplifier's output
   buffer, against the 7.8 ns row, which stands on the pending list (6.69 ns at tt). With the five
   receivers alone on the clock buffer the lines came 0.3 ns earlier, so the clock's load stays in
   the bench. The block bench keeps its ideal local lines at the receiver's 1 ns budget, because
   its trip point needs bit 2 late in the second search. Its trip point is now taken where the NOR
   stage's ``sensed`` falls through half supply, since the buffered output falls only once the
   match line is near ground.

Buffer nmos leaking in sleep
   With the output buffer, one sense amplifier drew 8.55 nA in sleep at ff_hot against the plan's
   4.2 nA (``blk_segment`` at ff_hot, whose leakage figure comes from the schematic sense
   amplifier). We had put it down to the 1 um output pmos, but an operating point of the schematic
   sense amplifier at ff_hot, run by hand in ngspice with a probe in every drain, gives 4.78 nA in
   the first inverter's nmos (0.15/0.4 um, off with sensedb high) and 1.01 nA in the output pmos.
   As with the driver, a longer nmos leaks more in this kit. Single 0.15 um nmos at 1.32 V and
   85 C, run the same way, leak 0.53 nA at l = 0.13 um, 1.57 nA at 0.2 um and 4.78 nA at 0.4 um.
   That nmos is now two 0.15/0.13 um devices in series, which leak 0.16 nA. With sensed high they
   pass the same current as the long device (24.5 against 24.4 uA at half supply, ss_cold), and
   they lift the inverter's trip point from 0.51 V to 0.57 V at ss_cold, so less of a miss's early
   rise of sensed reaches the output. The drawing keeps its width.

   Single-bench runs before and after (``signoff sim``, one corner each, drawn segment extracted,
   sense amplifier leakage from the schematic):

   .. list-table::
      :header-rows: 1

      * - Figure
        - 0.15/0.4 um nmos
        - two 0.15/0.13 um nmos
      * - sense amplifier leakage, ff_hot, ``blk_segment`` (nA)
        - 8.55
        - 3.93
      * - miss energy, tt, ``blk_segment`` (fJ)
        - 73.2
        - 69.6
      * - settled, ss_cold, ``blk_segment`` (ns)
        - 7.52
        - 7.73
      * - settled, ss_cold, ``lay_segment`` (ns)
        - 7.97
        - 7.89
      * - settle margin, ss_cold, ``timing`` (ns)
        - 1.89
        - 1.94
      * - settle margin at 150 MHz, ss_cold, ``timing`` (ns)
        - 0.09
        - 0.17
      * - least sensing margin, ss_cold, ``margin`` (mV)
        - 479
        - 474

   The leakage row is judged on the nominal run. Its five mismatch samples at ff_hot read 3.41 to
   5.78 nA (5.58 to 11.46 nA before). On the drawn segment the one-bit miss still settles last,
   its output now peaking at 0.72 V, and the hit settles at 7.74 ns. In the block bench the hit
   settles last, later than before because of the higher trip point, and its mismatch samples
   reach 7.81 ns. The output stage was left as it was. On the extracted netlist of the
   ``lay_segment`` deck at ss_cold, edited and run by hand, a 1 um output nmos settles in 7.78 ns,
   but its second finger makes the segment 0.42 um wider and moves the floorplan. A 1 um first
   pmos, which fits, gives 7.81 ns and delays the hit further.

Miss energy on the drawn segment
   A missing word cost 69.6 fJ a cycle at tt on the extracted segment before attempts 3 and 4
   (``signoff sim signoff/blocks.toml blk_segment`` at tt), against the plan's 20 fJ. To see where
   it went, we ran a copy of that run's deck under ``build/`` in which word 1's extracted segment
   takes its supply through one ammeter per group of devices, and one more for the wiring's
   capacitance to vdd. Each charge is integrated over the bench's own window, from the rising edge
   of the first search to the next, and the copy reads 69.58 fJ in all.

   .. list-table::
      :header-rows: 1

      * - Supply of
        - Node it charges
        - Charge (fC)
        - Energy (fJ)
      * - precharge pmos (xpc)
        - ml
        - 25.28
        - 30.3
      * - keeper
        - ml
        - 2.06
        - 2.5
      * - precharge gate (xpg1, xpg2)
        - pcb
        - 7.94
        - 9.5
      * - sense pmos (xps)
        - mlb
        - 11.56
        - 13.9
      * - NOR stage (xpo1 to xpo3)
        - sensed
        - 10.24
        - 12.3
      * - first buffer inverter (xbp)
        - sensedb
        - 3.45
        - 4.1
      * - output pmos (xop)
        - out, its route and the register input
        - 0.13
        - 0.2
      * - cells, enable inverter, wiring to vdd
        -
        - -2.67
        - -3.2
      * - total
        -
        - 57.99
        - 69.6

   The match line takes 21 fF from its precharge pmos: its drawn wiring (12.2 fF in this
   extraction), which alone costs 17.5 fJ at 1.2 V, and about 9 fF of devices, mostly the compare
   stacks and the gates of the sense pmos. mlb draws 13.9 fC while a miss raises it, with 5.2 fF of
   wiring and the 1 um miss pull-down's gate, and gives 2.4 fC back in precharge, when the rising
   match line lifts it above the supply. On every miss sensed rises to 0.92 V before the local lines
   arrive (0.86 ns after the falling edge) and discharge the match line. About 3 fC of its 10.2 fC
   pays for 1.4 fF of wiring to pre, which falls as sensed rises, and 1.6 fF between pcb and pre
   costs pcb about 4 fC the same way. The output peaks at 12 mV at tt, because sensedb falls only to
   0.72 V, so the route on out costs nothing in this row. The cells give back 3.9 fC in the high
   half, as the rising match line lifts their latch nodes, and draw 2.0 fC in the low half.

   Attempts 1 and 2 on this row were the sizing of the segment and the series nmos ("Buffer nmos
   leaking in sleep"). Attempts 3 and 4 changed the drawing, and their figures come from
   ``signoff sim signoff/blocks.toml blk_segment`` at tt on the extracted segment:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Miss energy, tt (fJ)
        - Settled, tt (ns)
        - Result
      * - as drawn before
        - 69.6
        - 6.71
        -
      * - 3: pre on the empty track row beside ml
        - 74.4
        - 6.62
        - reverted
      * - 4: sense pmos 1.52 um, miss pull-down 0.6 um
        - 69.0
        - 6.69
        - kept

   Attempt 3 moved pre's track from the row of wl and out into the row that carries only the bit
   lines' pads, so that pre no longer lay beside pcb, sensed and mlb. pre's wiring to mlb went from
   1.35 fF to nearly nothing, to sensed from 1.40 to 0.54 fF and to pcb from 1.60 to 1.07 fF, but
   the match line gained 1.44 fF to pre. pcb then drew 0.8 fC less, but sensed, no longer held back
   by pre, rose to 1.00 V on the miss and pulled sensedb down to 0.45 V, so the output began to
   pulse (2.0 fC in the output pmos). On the extracted netlist of that drawing, edited by hand, a
   0.4 um long supply-end NOR pmos slowed sensed back and gave 69.58 fJ with the hit settled at
   6.71 ns at tt, exactly where the drawing had been. The pre coupling had been trading energy for
   speed like a weaker pull-up, so the attempt was reverted.

   Attempt 4 takes capacitance off ml and mlb without slowing the hit. It was chosen from single
   changes on the extracted netlist at tt, edited by hand in the copy of the deck:

   .. list-table::
      :header-rows: 1

      * - Change
        - Miss energy, tt (fJ)
        - Settled, tt (ns)
      * - none
        - 69.58
        - 6.71
      * - sense pmos 1.5 um
        - 68.87
        - 6.71
      * - sense pmos 1.0 um
        - 68.73
        - 6.71
      * - miss pull-down 0.6 um
        - 69.24
        - 6.70
      * - supply-end NOR pmos 0.4 um long
        - 66.86
        - 6.82
      * - sense pmos 1.5 um and miss pull-down 0.6 um
        - 68.57
        - 6.70

   A narrower sense pmos or miss pull-down lengthens the miss pulse on sensed (sensedb falls to
   0.61 V with the 1.0 um pmos), which takes back most of what the smaller gates save. The longer
   NOR pmos saves the most but delays the hit, which at ss_cold has no time to give. The kept
   drawing has four 0.38 um fingers in the sense pmos (DRC puts 0.375 um fingers off the 5 nm grid)
   and two 0.3 um fingers in the miss pull-down, in the same footprint.

   Single-bench runs before and after attempt 4 (``signoff sim``, one corner each, drawn segment
   extracted, sense amplifier leakage from the schematic):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - Attempt 4
      * - miss energy, tt, ``blk_segment`` (fJ)
        - 69.6
        - 69.0
      * - miss energy over five mismatch samples, tt, ``blk_segment`` (fJ)
        - 68.8 to 70.9
        - 68.6 to 72.3
      * - settled, ss_cold, ``blk_segment`` (ns)
        - 7.73
        - 7.69
      * - miss time, ss_cold, ``blk_segment`` (ns)
        - 6.74
        - 6.80
      * - trip point and miss margin, ss_cold, ``blk_segment`` (mV)
        - 220 and 213
        - 175 and 168
      * - sense amplifier leakage, ff_hot, ``blk_segment`` (nA)
        - 3.93
        - 3.73
      * - settled, ss_cold, ``lay_segment`` (ns)
        - 7.74
        - 7.69
      * - settle margin, ss_cold, ``timing`` (ns)
        - 1.89
        - 1.92
      * - settle margin at 150 MHz, ss_cold, ``timing`` (ns)
        - 0.23
        - 0.27

   Every other row of ``blk_segment`` stays met at ss_cold, tt and ff_hot, and the layout
   configuration passes DRC, LVS and its planted fault (``signoff run signoff/layout.toml``). The
   lower trip point costs the one-bit miss 45 mV of its margin and 0.06 ns, both well inside their
   rows, and the smaller load on sensed lets the hit settle earlier. The macro's margin bench was
   not run on this drawing. Its least margin was on the full-match side (474 mV at ss_cold), which
   a lower trip point widens.

   20 fJ is not in reach of this drawing. With a full-swing match line, the line's own wiring
   costs 17.5 fJ and the whole line 30 fJ, before the sense amplifier draws anything. The budget
   needs a shorter match line, as in the compact cell, and a sense amplifier that neither swings
   the line fully nor pulses on a miss.

Receiver energy on the drawing
   As redrawn, the receiver took 66.3 fJ an evaluation at tt against the plan's 25 fJ (``signoff
   sim signoff/blocks.toml blk_receiver`` at tt, extracted receiver). To see where it goes, we ran
   a copy of that run's deck by hand in ngspice, with a zero-volt source in every drain, source and
   body connection of the extracted receiver, and integrated each current over the bench's energy
   window. The first evaluations after en rises cost most (64.8 and 66.3 fJ), because the tail
   then starts from ground, so xps passes 22.4 to 22.7 fC in them against 19.5 to 20.1 fC in the
   other cycles, which read 62.1 to 63.8 fJ. The local line's own load, which the bench leaves
   out, takes another 34.0 fJ. By the supply branch each part comes through, in the worst cycle,
   as drawn and with every extracted wiring capacitor of the receiver taken out:

   .. list-table::
      :header-rows: 1

      * - Branch
        - Drawn (fJ)
        - Without wiring (fJ)
      * - tail path: xps, the clock switch, the input pair and the latch pmos, with their wells
        - 24.9
        - 12.0
      * - ya and yb pull-ups, charging the line-driver gates in precharge
        - 17.9
        - 11.5
      * - line pull-ups in evaluation, less the line's load
        - 13.5
        - 8.3
      * - line pull-ups in precharge, against the line resets
        - 9.9
        - 3.3
      * - total
        - 66.3
        - 35.2

   In the tail path the clock switch passes 19.7 fC into the tail, which keeps 5.6 fC as it rises
   from 0.05 V to vdd, and the winning output takes 9.9 fC through its latch pmos. The winner's
   latch nmos passes 2.4 fC to ground while the losing output falls back. In precharge the
   output's reset returns 17.8 fC to ground, the output's own charge and that of the tail and xb
   behind it, so all of them are charged again from near ground in every cycle. yb takes 14.3 fC
   through its pull-up in precharge, about 12 fF, mostly the gates of the two 1 um line pull-up
   fingers at l = 0.26 um and 3.8 fF of wiring. The line's share inside the receiver (the drains
   on it and 3.2 fF of wiring) takes 11.3 fC. At tt the line reset and the line pull-up conduct
   together for about 0.2 ns after the rising edge, at up to 68 uA, until outb has fallen and yb has
   risen past the pull-up's threshold.

   Taking out one group of wiring capacitors at a time (with the group's coupling to other nets)
   gives the worst cycles below, on the same deck. The groups overlap where they couple to each
   other, so their savings add up to more than the 31.1 fJ of all the wiring. Without the latch
   nodes' wiring the crowbar alone fell from 9.9 to 5.0 fJ, because outa then falls sooner and ya
   rises sooner.

   .. list-table::
      :header-rows: 1

      * - Taken out
        - Energy, tt (fJ)
      * - nothing
        - 66.3
      * - wiring of outa, outb, xa and xb
        - 53.0
      * - wiring of ya and yb
        - 55.1
      * - wiring of tail and mt
        - 59.5
      * - wiring of lsl and lslb inside the receiver
        - 60.4
      * - all wiring
        - 35.2
      * - the line resets xnca and xncb, wiring kept
        - 53.0

   Since the crowbar lasts until ya or yb turns the line pull-up off, we tried to speed that up
   rather than to gate the resets. A reset gated from ya or yb acts no earlier than the line's own
   hold nmos, which alone had left the line too high with mismatch. On copies of the extracted
   deck with devices edited by hand (nominal runs, so the line figures are lower than with
   mismatch):

   * ya and yb pull-ups at 0.8 um with the line resets at 0.2 um: 62.5 fJ at tt, lines at 2.8 mV
     1 ns into precharge at ss_cold and a resolve time of 0.95 ns there, against 66.3 fJ, 4.1 mV
     and 0.94 ns as redrawn. At 0.65 um 62.8 fJ, at 1 um 62.4 fJ and 0.96 ns.
   * The same without line resets: 54.0 fJ at tt, but the line at ss_cold was still at 188 mV and
     five decisions were wrong.
   * An nmos from vdd to ya and to yb with its gate on the clock (0.3 um) pulls ya up at once to a
     threshold below vdd. It saved 1.5 fJ as redrawn and cost 1.1 fJ on top of attempt 6, and it
     loads the clock.

   Two attempts follow the redrawing's five, each on the extracted drawing with ``signoff sim
   signoff/blocks.toml blk_receiver`` at the corner that judges each column, ten mismatch samples
   a corner, and with the layout configuration for the segment (``signoff run
   signoff/layout.toml``, clean DRC and LVS). The line column gives the highest local line from
   1 ns after the rising edge to the falling edge at ss_cold with mismatch, as before.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Line (mV)
        - Resolve with mismatch, ss_cold (ns)
        - Input, sf_cold (fF)
        - Sleep, ff_hot (nA)
        - Energy, tt (fJ)
        - lay_segment settled, ss_cold (ns)
      * - 5: as redrawn
        - 26
        - 0.94 to 0.96
        - 4.80
        - 4.26
        - 66.3
        - 7.74
      * - 6: ya and yb pull-ups 0.8 um, line resets 0.2 um
        - 15
        - 0.952 to 0.980
        - 4.80
        - 4.32
        - 62.7
        - 7.74
      * - 7: and outa and outb resets 0.6 um (not kept)
        - 2
        - 0.957 to 0.985
        - 4.73
        - 4.32
        - 60.4
        - 7.74

   In the sixth attempt the crowbar fell to 5.4 fJ and the ya and yb pull-ups took 0.5 fJ more. The
   wider outa and outb resets of the seventh clear the outputs sooner, so the crowbar fell to 2.7
   fJ. Every receiver row holds at all five corners with both. The resolve time with mismatch at
   ss_cold reached 0.985 ns against its 1 ns, because the wider pull-ups and resets load outa and
   outb, so this drawing has no room left for slower latch outputs. Neither attempt was kept. Each
   spends 20 to 25 ps of the resolve time's margin with mismatch, a met row, on an energy row that
   stays missed by more than twice its budget, so the receiver stays as redrawn. The receiver's
   clock pin takes 14.4 fC at ss_cold against 14.1 fC as redrawn (copies of the block bench's
   nominal decks with a source in the clock pin), about 3 fC more over the ten receivers whose load
   the segment bench types in as a capacitor, which was left as it was. With the five drawn
   receivers of that bench, the segment settles 7.74 ns after the edge as before. The macro's timing
   bench at ss_cold (``signoff sim signoff/cam.toml timing``, drawn blocks) gives a settle margin of
   1.88 ns with the seventh attempt against 1.89 ns as redrawn, and 0.23 ns at 150 MHz with both.

   The 25 fJ budget is out of reach of this drawing. On the seventh attempt's extraction with every
   wiring capacitor taken out, the receiver still draws 33.2 fJ at tt (13.0 fJ in the tail path,
   12.0 fJ in the ya and yb pull-ups and 8.2 fJ in the line's drains, with no crowbar left), and the
   schematic at the same sizes draws 41.7 fJ (``signoff sim signoff/blocks.toml blk_receiver
   --schematic`` at tt, whose diffusion areas are larger than drawn). The remaining 27 fJ of the
   60.4 fJ is wiring, most of it on the latch nodes and on ya and yb. The budget needs both less
   wiring and smaller devices, and the devices can only shrink once the wiring has come off, because
   the resolve time has 15 ps left. That calls for a new floorplan of the receiver.

Controller switch
-----------------

Header length
   At l = 0.3 um an sg13_lv pmos leaks 0.45 nA/um at ff_hot, not the 0.40 nA/um the plan used, so
   250 um would leak 113 nA against the 0.1 uA row. The header is 240 um at l = 0.4 um (0.34 nA/um,
   about 26 ohm at ss_cold). Longer devices gain little, because on-resistance times leakage is
   within 6% from 0.3 um to 0.5 um.

Power-good level from an inverter
   A skewed inverter on vdd with its input on vddc trips at 56% of vdd at ss_cold and 78% at
   ff_hot (4 um pmos over a 0.15/4 um nmos), because its pmos is off once vddc is within a
   threshold of vdd. pgood now comes from a comparator of 4/5 of vddc against 3/4 of vdd, built
   from equal rppd units, which trips near 93% of vdd at every corner.

Power-good dividers
   Dividers of short rhigh pieces tripped at 97% of vdd, because the fixed head resistance of each
   piece shifted the two ratios differently (rhigh also mismatches by 5% against 1.5% for rppd).
   Equal rppd units keep the ratio. Running whenever on was high, the dividers and the comparator
   would have drawn about 20 uA while awake, a quarter of the controller's energy budget a search.
   pgood now latches itself and switches the detector off, so the detector runs only from on
   rising to pgood rising.

Detector leaking in sleep
   With its inputs floating up to vdd, the switched-off comparator passed 85 uA from its mirror
   load through the input pair into the output clamp. The dividers are now switched at the top,
   which leaves both inputs at vss. The mirror load then still leaked about 12 nA at ff_hot
   through the input pair and the tail, and 14 nA once it sat behind a minimum-length switch. A
   1/0.5 um gate-driver nmos would have added 13 nA, because a long nmos leaks more in this kit.
   The loads now sit behind a 0.3 um switch, the driver pulls the gate down through an rppd
   resistor and a minimum-length nmos, and pull-ups that are off in sleep are drawn at 0.2 um. The
   switch's vss current in sleep fell from 23 nA to 9.8 nA at ff_hot.

Wake too slow at ss_cold
   With a 0.5 um nmos under the gate driver's resistor, pgood rose 13 ns after sleep fell at
   ss_cold. A 1 um nmos and a 1 um rppd resistor give 8.5 ns there, with 12 mA of inrush at ff_hot.

First search lost at ss_cold with 30 pF on vddc
   With 30 pF of decoupling, pgood rose 8.8 ns after sleep fell in the whole macro at ss_cold
   (8.55 ns in the header's bench), and the 1.2 ns left before the first edge was too little for
   the latched pgood to reach the wake decision: the macro woke one edge late, the search on the
   release edge was dropped and the next came a cycle late (18 wrong bits, 4 cycles). In the
   header's bench vddc passed 93% of vdd 6.7 ns after sleep fell and pgood followed 1.9 ns later, at 99%. A 2 um driver nmos
   gave 7.1 ns but leaked 12.3 nA into the detector's 10 nA budget at ff_hot, and a longer one leaks
   more in this kit; a wider comparator tail kept pgood from rising at all. Halving the decoupling
   to 15 pF gives 6.8 ns at ss_cold with 7.1% droop against the 10% budget, and every row of the
   header holds at the five corners and, for its functional rows, at the crossings.

First search lost at ss_cold: the core's reset
   With 15 pF, pgood rises 7.0 ns after sleep falls in the whole macro at ss_cold and the macro
   woke on the release edge (asleep fell 0.95 ns after it), but the search of that edge still gave
   no vector, while the two behind it came out on time. A run with the core's nets saved (outside
   CI) showed the cause: ``core_rst_n``, the reset of the core's 105 flip-flops, came from one
   ``sg13g2_and2_1`` in the always-on half, which is synthesised on its own without the core's load
   (about 0.54 pF of reset pins by the kit's typical Liberty, 5.1 fF a pin, over the 0.3 pF that it
   gives as the cell's largest load), and at ss_cold it rose over about 4 ns (0.23 V at 88 ns, 0.80
   V at the release edge at 90 ns). ``accept``, which synthesis derives from the same net
   (``nor2b`` of sleep and ``core_rst_n``), rose 0.4 ns before the edge, so the always-on half woke
   while the core's en1 flip-flop was still held in reset and dropped the search. Fix: the core
   takes its reset through a kit ``sg13g2_buf_8`` at its input (``cam_reset_buffer``), so the
   always-on gate drives one buffer input and the buffer drives the reset pins. The sleep bench
   then gives 3 wake cycles and 0 of 48 wrong bits at all five corners, ss_cold included (``signoff
   sim`` runs of this state, and the CI run of commit f16895b). In one more ss_cold run of the
   bench with the reset nets saved (outside CI), ``core_rst_n`` rises from 10% to 90% of vdd in
   0.15 ns (87.47 to 87.61 ns) and the buffer's output crosses 50% at 87.82 ns and 90% at 88.13 ns,
   2.1 ns before the first edge (90.24 ns); ``accept`` crosses 50% at 87.76 ns, and en1 rises at
   90.75 ns with the search. The measurement had counted the later vectors against the searches
   before them and reported 4 wake cycles from a wrong vector; it now takes only a correct vector
   as a wake. Place and route will rebuild this buffer as part of its reset tree, and must keep the
   same release ahead of the first edge.

Two pgood latches set apart by a pulse on on
   ``cam_ctrl_aon`` kept pgood in a flip-flop of its own, set by the rising pgood and cleared when
   on fell, beside the latch in ``ctrl_switch``. If sleep was released just after the edge on
   which asleep rose, on = NOT(asleep AND sleep) went low for the time between the two events,
   which can be any width. A pulse that cleared the flip-flop but not the header's latch left
   pgood high with no new edge to come, so core_rst_n and accept stayed low and the macro stayed
   asleep with the header on, where rst_n could not reach it. ``cam_ctrl_aon`` now takes the
   header's latched pgood as it is, so one latch holds it. on still falls with asleep, but it
   can't rise again until asleep has passed two kit delay cells (``cam_hold_delay``), so every low
   pulse on on lasts at least 0.66 ns at ff_hot and 0.98 ns at ss_cold, against the 0.11 ns that
   the header's latch needs to clear at ss_cold. A reset while awake gives on the same pulse,
   while the core is held in reset anyway. We first ended the pulse at the next falling clock
   edge, which needs no delay cells, but with the header off for half a cycle vddc sagged, pgood
   was low for 8.0 ns at ss_cold, and the core's reset came up only 0.49 ns before the next edge,
   against up to 0.8 ns of recovery time for the kit flip-flop. With the delay cells pgood is low
   for 2.1 ns at ss_cold (1.2 ns at ff_hot), and the reset is up at least 5 ns before the next
   edge. The logic bench models the header's latch (a low pulse on on shorter than 0.15 ns leaves
   pgood and the rail alone) and releases sleep 0 to 1000 ps after the entry edge in 20 ps steps,
   with the detector at 2 ns and at 12 ns, each release followed by searches until the macro is
   awake. The old controller fails 448 checks there. The block bench ``blk_wake`` runs the
   synthesised always-on half with ``ctrl_switch`` and a stand-in core on vddc, and releases sleep
   0 to 600 ps after the entry edge in 50 ps steps, past the clock-to-output of asleep (0.22 ns at
   ff_hot, 0.49 ns at ss_cold). Every release wakes the macro on the next edge at ss_cold and
   ff_hot. The old netlist also passes that bench, including a sweep in 5 ps steps at ff_hot,
   because in the kit's schematics its flip-flop needs at least as long a reset pulse as the
   header's latch. The fault sat between two thresholds that mismatch and wiring can move, so the
   repair does not rely on their order. The always-on half now has 4 flip-flops and leaks
   403 nA at ff_hot (401 nA before). Figures from ``signoff sim`` of ``blk_wake``, ``blk_aon`` and
   the latch alone, single runs.

Sleep bench stopping as vddc ramps with one pgood latch
   With the always-on half taking the header's pgood as it is, the sleep bench at ss_cold stopped
   with "timestep too small" at 83.9 ns, as vddc ramped, on node vdd_feed. The same deck with the
   previous netlist ran through. The deck now holds its step to 0.1 ns, which cost nothing at
   ss_cold (721 s against 762 s), and every corner runs through (``signoff sim signoff/cam.toml
   sleep``, all five corners, and the CI run of commit 4509834).

Margin and segment measures on the buffered output
   With the buffer, a one-bit miss's output can stay low all through evaluation, so three
   measures that waited for it to rise and fall found nothing. The margin measurement failed "its
   output never fell" on one sample at ss_cold, and the segment benches' settle and hold measures
   and the block bench's dynamic trip point came out empty. The margin measurement now fails a
   word whose output is on the wrong side of half supply 0.1 ns before its capture. The segment
   benches count an output that never leaves the low band as settled when evaluation starts, the
   block bench takes its trip point where the NOR stage's ``sensed`` falls, and runs 1.5 ns longer
   for the buffered output's hold. In a timing run at ss_cold with the kept sizes (``signoff sim``), 28 of 426 missing
   outputs still rose past half supply.

Operating point at ss_cold
   With vddc floating in sleep, the operating point at ss_cold failed every stepping method and
   fell back to a transient one (vddc at 28 mV), and the transient's own operating point then
   failed, with or without .ic on the stored cells. ``.option rshunt=1e12`` (1 pA a node) lets
   both converge, and puts the floor at 56 mV, close to the 47 to 56 mV that a bisection of
   forced operating points gave. Passing the floor from the control block needs ``alterparam``
   and ``reset``, and after a reset the next operating point fails at ss_cold even with the shunts.
   The bench therefore presets vddc to a table of floors by supply, prints the floor of its own
   operating point beside the preset, and writes the stored word through the bit lines in the
   first 2 ns. A preset 1 mV below the floor at ff_hot showed up as 6 nA of decoupling current in
   the detector's figure, so the table holds the ff_hot floor.

Controller energy
-----------------

The controller's energy a search comes from ``signoff sim signoff/cam.toml ctrl_energy`` at tt: the
synthesised cam_ctrl on transistors, without wires or clock tree, through 24 back-to-back random
searches, against the plan's 1.0 pJ. The runs of attempts 2 to 4 gave 24 of 24 vectors and 0 of
1152 wrong bits. The attempts are numbered because the row is still missed.

Controller energy, attempt 1: one gate a register group
   Each register group of the core was clocked through its own kit gate (``sg13g2_lgcp_1``) on its
   use: the key on a taken search, hit1 and key_top2 on en1, drive_key2 on a segment-one match or
   force, hit2 on valid2, drive_key3 on a segment-two match or force, match on valid3 and the write
   port on a taken write. The controller went from 2.72 to 2.54 pJ a search, measured before the
   core took its reset through a kit buffer. The hit1 group and the key were still clocked on every
   search, and the pipeline flags, force and wen on every edge.

Controller energy, attempt 2: gates that follow the words
   hit1 is split into four groups of four words, each behind its own gate, which opens when one of
   its words matched segment one or to clear a word that it still holds. hit2 and match are clocked
   only when they hold a word or are about to take one, force and wen have a gated group of their
   own, and key_top2 loads with drive_key2, because only a search that matched segment one or
   carries force reaches segment three. This gave 1.390 pJ a search, and was kept. The routed core
   met setup by 0.077 ns at slow and hold by 0.109 ns at fast (``signoff sim signoff/cam.toml
   flow``).

Controller energy, attempt 3: pipeline flags clocked on a change
   en1, valid2, valid3, match_valid, force1 to force3 and wen share one gate, which opens only on
   an edge where one of them changes, so it stays shut through a run of back-to-back searches.
   This gave 1.368 pJ a search, and was kept. It saved less than the 0.084 pJ that the four
   free-running flags drew in attempt 2 (breakdown below), because the group still opens on the
   first four edges of the run while the pipeline fills (0.033 pJ for its eight flip-flops), and
   the comparison raised the logic's share from 0.063 to 0.083 pJ. The routed core meets setup by
   0.075 ns at slow and hold by 0.106 ns at fast (``signoff sim signoff/cam.toml flow``). With
   these routed halves the sleep bench at ss_cold still wakes in 3 cycles with 0 of 48 wrong bits
   and 0 flipped bits (``signoff sim signoff/cam.toml sleep --corner ss_cold``, blocks as schematics).

Controller energy, attempt 4: a gate over the rare groups (not kept)
   The gates of hit2, drive_key3, match and the write port sat behind one more gate, opened only
   when one of the four would load, since a shut kit gate still draws about as much a cycle as a
   flip-flop. It gave 1.313 pJ a search, 0.055 pJ below attempt 3, but the stock flow stopped in
   clock-tree synthesis (4_1_cts, after 68 s) with the gates in series: 32 endpoints kept a setup
   violation (worst en3[2], -0.141 ns after repair), and the resizer reached its buffer limit
   (RSZ-0060) after 123 hold buffers on 168 hold violations (worst -0.808 ns at wdata[11] before
   repair, -0.142 ns at hit2[4] after). The RTL went back to attempt 3.

Latches in the key pipeline
   The plan's other lever, kit latches where the two-phase timing allows, finds no register in the
   core to take. A latch that closes on the rising edge reopens in the low half and lets through the
   user's next key, which is held for only 0.14 ns past the edge, and one that opens on the rising
   edge passes that key at once. The later key registers hold one search's bits through a whole
   cycle while the next search's bits arrive behind them, so each needs both halves of a flip-flop,
   and the drive registers must hold the search lines through the evaluation in the low half. No
   latch was tried.

Where the controller's energy goes
   A copy of the ``ctrl_energy`` deck, run by hand at tt outside the configuration on the netlists
   of attempts 2 and 3, gives each class of cell in cam_ctrl its own 0 V source from the
   controller's rail, and reads each source's charge over the same window. The parts add up to the
   bench's 1.390 and 1.368 pJ. Each cell draws the charge of the pins and the output that it
   drives, so a gate's figure holds the clock pins of its flip-flops, and the key flip-flops' figure
   holds akey and its loads.

   .. list-table::
      :header-rows: 1

      * - Part
        - Cells
        - pJ a search
        - Attempt 2 (pJ)
      * - key registers (drive_key1, key_mid, key_top), on every search
        - 15 flip-flops
        - 0.503
        - 0.499
      * - clock gates with their gated clock pins
        - 11 ``sg13g2_lgcp_1``
        - 0.356
        - 0.347
      * - drive_key2 and key_top2, on a segment-one match
        - 10 flip-flops
        - 0.174
        - 0.174
      * - hit1
        - 16 flip-flops
        - 0.126
        - 0.127
      * - logic
        - 233 gates
        - 0.083
        - 0.063
      * - always-on half
        - 4 flip-flops
        - 0.079
        - 0.079
      * - pipeline flags, force and wen
        - 8 flip-flops
        - 0.033
        - 0.084 for the four flags on the free clock
      * - hit2, drive_key3, match and the write port
        - 56 flip-flops
        - 0.013
        - 0.012 with force and wen
      * - buffers
        - 5
        - 0.001
        - 0.005

   The eleven gates draw about 32 fJ each a cycle with their gated pins, most of them shut, against
   about 21 fJ for a flip-flop on the free clock with its input still (attempt 2), so a gate pays
   only for a group of two or more flip-flops that stays shut on most edges. The key registers must
   take every search, because the user holds the key for just 0.14 ns past its edge, and they alone
   draw half of the 1.0 pJ budget. With the always-on half and drive_key2's group they come to
   0.76 pJ, so the gates, hit1 and the logic (0.57 pJ together) would have to fall to about
   0.2 pJ to meet the budget.
