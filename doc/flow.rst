Controller through the stock flow
---------------------------------

``make flow`` takes cam_ctrl_core and cam_ctrl_aon through the kit's stock ORFS flow to 6_final,
side by side, into ``build/flow``, and ``make flow-report`` times the routed results. Each module is
a design of its own on the platform's stock VDD and VSS, because the stock PDN script has one
domain, and the macro netlist ties the core's VDD to vddc. The SDC (``flow/cam_ctrl.sdc``) serves
both modules and picks its port groups by the ports that the loaded module has.

Floorplan and settings
   We start from a small utilisation so that the router has room and the hold buffers fit. The
   always-on half is so small that at the core's utilisation its pins would crowd its edge.

   .. list-table::
      :header-rows: 1

      * - Module
        - Core utilisation at floorplan
        - Die (um2)
        - Cells after routing
        - Utilisation after routing
      * - cam_ctrl_core
        - 30%
        - 34,179
        - 610 (105 flip-flops, 7 clock gates, 54 delay cells, 280 buffers of which 53 in the clock tree)
        - 50%
      * - cam_ctrl_aon
        - 15%
        - 9,507
        - 48 (4 flip-flops, 4 delay cells, 8 buffers of which 3 in the clock tree)
        - 16%

   The other settings are those that the kit's traps call for. The flow repairs at both Liberty
   corners (``CORNERS = slow fast``, slow_1p08V_125C and fast_1p32V_m40C) with a hold and a setup
   margin of 0.1 ns. Clock-tree leaves have 8 sinks at most and root buffers are 100 um apart,
   because Liberty's fanout limit of 8 binds the tree too. Metal1 to Metal5 get tracks on the
   cells' grid (0.48 um by 0.42 um) and global routing a layer adjustment of 0.3. Fill is
   ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, without decap cells. The two delay cells of
   ``cam_hold_delay`` are marked dont_touch before the floorplan's buffer removal, which would
   otherwise take them out. The always-on half's ports are not buffered (``DONT_BUFFER_PORTS``),
   because they all stay inside the macro and it leaks on vdd through sleep. The core's reset buffer is left to the resizer, which replaces it with
   its own tree for the 105 reset pins. With a dont_touch on it, hold repair on rst_n stopped the
   flow (RSZ-3009).

Constraints
   The clock is 100 MHz on clk. The array clocks its sense amplifiers straight from clk, so every
   array-facing port is timed from the edge at the port, not from the registers' clock tree.

   .. list-table::
      :header-rows: 1

      * - Ports
        - Max delay (ns)
        - Min delay (ns)
        - Where it comes from
      * - m1, m2, m3 (input)
        - 8.11
        - 0.63
        - the period less the 1.89 ns settle margin at ss_cold, and the match_hold figure at
          ff_hot, both from the CI run of commit 4509834
      * - akey, en1, en2, en3, wdata, wen, run, drven, iso (output)
        - 8.0
        - 0.0
        - must reach the array 2 ns after the edge
      * - wl (output)
        - 0.0 from the falling edge
        - 0.0 from the falling edge
        - the decoded address must be settled when the word line opens
      * - awake (aon output, core input)
        - 9.0 out of aon, 1.0 into the core
        - 0.0
        - awake gates en2 and en3 on their way to the array
      * - core_busy, core_match (aon input)
        - 5.0
        - 0.35
        - half the period on each side, and the routed core's earliest output
      * - other ports between the halves
        - 5.0
        - 0.0
        - half the period on each side
      * - user inputs
        - 2.0
        - 0.14
        - a fifth of the period outside the macro, and a user's register on clk
      * - user outputs, and on
        - 2.0
        - 0.0
        - a fifth of the period outside the macro
      * - rst_n, pgood (aon input)
        - none
        - none
        - asynchronous, a false path

   The match_hold figure already has the 0.2 ns that the registers need taken off: it is the time
   from the capturing edge until a high sensed output falls through half supply, less 0.2 ns, so
   the min delay is conservative by that much. The hold check uses the slow and fast Liberty
   corners, while the figure comes from ff_hot, the earliest of the five macro corners.
   The 2 ns for the array's inputs comes from the search-line driver. It takes about 1 ns from its
   input to a global line at 0.35 V at ss_cold (``blk_driver``), and the line must be there by 3.0
   ns, before the receivers evaluate from 5 ns. The enables, the write data and the sleep controls
   get the same 2 ns. A word line is the write address ANDed with the low half of clk, so its output
   delay counts from the falling edge, and the paths from clk itself fall into the next half.
   The output on goes with the user ports, because sleep reaches it through gates and the header
   has no clock. The min delays of the user inputs and of the core's outputs into the always-on
   half are explained below, under the sleep bench. The others are 0, so the hold repair buffers
   those inputs against the clock tree (0.55 to 0.68 ns of insertion in the core at the slow corner).
   Every output carries its route estimate from the floorplan as a load, and every input is driven
   by ``sg13g2_buf_4``. The SDC sets the 5% derate itself, so the flow repairs with it.

Results
   ``make flow-report`` opens each module's ``6_final.odb`` with the flow's own extraction
   (``6_final.spef``) in OpenROAD, one Liberty corner a session, and ``tools/flow_report.py`` reads
   the worst slacks and the detailed router's final DRC report, which must agree with the router's
   last count in its log. Figures from ``signoff sim signoff/cam.toml flow`` on the routed layout:

   .. list-table::
      :header-rows: 1

      * - Figure
        - cam_ctrl_core
        - cam_ctrl_aon
        - Row
      * - route violations
        - 0
        - 0
        - at most 0
      * - worst setup slack (ns)
        - 0.075 (slow)
        - 0.249 (slow)
        - at least 0
      * - worst hold slack (ns)
        - 0.106 (fast)
        - 0.122 (fast)
        - at least 0

   Both modules took 194 s of wall time side by side (core 194 s, aon 77 s, two threads each, on a
   machine that was running two simulations as well), and the four timing sessions about 1 s.
   These figures are those of the constraints described under "Routed halves in the sleep bench"
   below.

   The setup slack is thin. The worst path runs from awake through the core's force gating to en2
   and en3: awake leaves the always-on half at 0.75 ns and needs 0.93 ns through the core, against
   the 2 ns that the array allows. With the budget between the halves at 1.2 ns and 0.8 ns the
   core missed by 0.154 ns, and at 5 ns on each side, which ignored the array's need, by 3.97 ns.
   The wire between the two halves is not in either budget.

Routed halves in the sleep bench
--------------------------------

The sleep bench runs both controller halves as routed, with their clock trees and without wire
parasitics. ``make flow-spice``, which ``make all`` calls, converts each ``6_final.v`` with
``tools/netlist_spice.py`` into ``build/flow/cam_ctrl_core.spice`` and
``build/flow/cam_ctrl_aon.spice``, and ``tools/gen_netlists.py --sleep-harness build/flow`` writes
the bench's harness beside them. ``make synth`` still builds the synthesised netlists, because the
controller energy bench and the always-on half's block benches use them.

The always-on half stays on vdd in sleep, so every cell that the flow adds to it leaks into the
sleep row. With the first constraints it grew from 42 cells after synthesis to 94 after routing:
47 port buffers, 3 hold delay cells, 3 placement buffers and 3 clock buffers were added, and four
of the synthesis buffers were removed. The port buffers come from the flow's default, not from
timing. The hold cells came from 0 ns min delays on inputs that are either asynchronous or cannot
change that early. We changed the following:

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - no port buffers in the always-on half
     - its ports all stay inside the macro
   * - rst_n, false path
     - it reaches only the reset pins of the two-register synchroniser, which takes a release at
       any time
   * - pgood, false path
     - it comes from the header's latch, which follows on and not clk, and the wake relies on
       t_wake for pgood to settle before the first edge
   * - user inputs, min delay 0.14 ns
     - a user's register on clk changes its output no earlier than that: a kit ``sg13g2_dfrbpq_1``
       and the ``sg13g2_buf_1`` that drives the pin in the benches take 0.143 ns at the fast corner
       (OpenSTA). The benches change the inputs half a period after the edge.
   * - core_busy, core_match into the always-on half, min delay 0.35 ns
     - they leave registers behind the core's clock tree, and the routed core's earliest output
       is at its pin 0.40 ns after the edge at the fast corner (``make flow-report``'s timing)

Without port buffers but with a 0 ns min delay on the core's outputs, the resizer put a delay cell
on each core_match input to hold the short path to the match outputs, one on core_busy and two on
sleep, 19 in all. Two hold delay cells remain, both on sleep (to the asleep and draining
registers), where a 0.14 ns input falls short of the resizer's 0.1 ns hold margin. The core's user inputs take the same 0.14 ns, which cut the core's
delay cells from 91 to 54.

.. list-table::
   :header-rows: 1

   * - Constraints (``make flow``)
     - cam_ctrl_aon cells
     - of them delay cells
     - cam_ctrl_core cells
   * - first constraints
     - 94
     - 5
     - 647
   * - rst_n and pgood false, user inputs from 0.14 ns
     - 92
     - 3
     - 610
   * - and no port buffers in the always-on half
     - 65
     - 21
     - 610
   * - and core outputs from 0.35 ns (kept)
     - 48
     - 4
     - 610

Two of the delay cells in every row are the header's hold delay in the RTL. Every flow row stays met
(figures under "Results" above). Note that without port buffers the always-on half drives run and
drven from one net (``assign run = drven``), and the converter puts a kit ``sg13g2_buf_1`` between
two ports that share a net, so the SPICE netlist holds 49 cells, one more than the layout.

The figures below come from ``signoff sim signoff/cam.toml sleep`` at each corner, on transistors,
with the controller routed and without wire parasitics. The synthesised figures are those of the CI
run of commit 4509834.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, routed
     - ss_cold, routed
     - synthesised (CI)
     - Row
   * - sleep_current (uA)
     - 1.66
     - 0.0062
     - 1.71 at ff_hot
     - at most 2 at ff_hot
   * - wake_cycles
     - 3
     - 3
     - 3
     - at most 5
   * - wrong_bits of 48
     - 0
     - 0
     - 0
     - 0
   * - flipped_bits of 240
     - 0
     - 0
     - 0
     - 0
   * - vddc_floor_v (mV), preset in the deck
     - 5.99, preset 8.26
     - 56.3, preset 57.0
     -
     -
   * - ngspice CPU time (min)
     - 19.3
     - 20.4
     -
     -

The routed always-on half leaks less than the synthesised one although it has more cells, because
synthesis drives match_valid and the 16 match gates through an ``sg13g2_buf_8`` and an
``sg13g2_buf_16``, which the resizer replaces with small buffers. The floor of vddc in sleep comes
out below the deck's preset, which was found with the synthesised core of 273 cells. The routed core
has 610, so it probably pulls vddc lower. Each run took about 20 CPU-minutes on a machine shared
with other simulations, against 10.9 to 12.0 minutes of wall time a run for the synthesised
netlists in the last whole CI run in "Bench costs". Most of the routed core's extra cells are port
buffers and delay cells, which the bench simulates through the wake.
