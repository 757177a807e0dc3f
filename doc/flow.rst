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
        - 647 (105 flip-flops, 7 clock gates, 91 delay cells, 289 repair buffers)
        - 53%
      * - cam_ctrl_aon
        - 15%
        - 9,507
        - 94 (4 flip-flops, 53 repair buffers)
        - 25%

   The other settings are those that the kit's traps call for. The flow repairs at both Liberty
   corners (``CORNERS = slow fast``, slow_1p08V_125C and fast_1p32V_m40C) with a hold and a setup
   margin of 0.1 ns. Clock-tree leaves have 8 sinks at most and root buffers are 100 um apart,
   because Liberty's fanout limit of 8 binds the tree too. Metal1 to Metal5 get tracks on the
   cells' grid (0.48 um by 0.42 um) and global routing a layer adjustment of 0.3. Fill is
   ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, without decap cells. The two delay cells of
   ``cam_hold_delay`` are marked dont_touch before the floorplan's buffer removal, which would
   otherwise take them out. The core's reset buffer is left to the resizer, which replaces it with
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
      * - other ports between the halves
        - 5.0
        - 0.0
        - half the period on each side
      * - user ports, and on
        - 2.0
        - 0.0
        - a fifth of the period outside the macro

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
   has no clock. Every min delay that is not given by the array is 0, so the hold repair buffers
   the inputs against the clock tree (0.55 to 0.68 ns of insertion in the core at the slow corner).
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
        - 0.007 (slow)
        - 0.188 (slow)
        - at least 0
      * - worst hold slack (ns)
        - 0.100 (fast)
        - 0.103 (fast)
        - at least 0

   Both modules took 85 s of wall time side by side (core 84 s, aon 45 s, two threads each), and
   the four timing sessions about 1 s.

   The setup slack is thin. The worst path runs from awake through the core's force gating to en2
   and en3: awake leaves the always-on half at 0.94 ns and needs 0.99 ns through the core, against
   the 2 ns that the array allows. With the budget between the halves at 1.2 ns and 0.8 ns the
   core missed by 0.154 ns, and at 5 ns on each side, which ignored the array's need, by 3.97 ns.
   The wire between the two halves is not in either budget.
