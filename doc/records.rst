Runs outside CI
===============

These runs are kept out of CI because of their cost. Each is a make target, and its results,
misses included, are kept here. All figures are from the schematic.

Crossings
---------

``make crossings`` runs every block bench of ``signoff/blocks.toml`` except the header's at five
corners that the specification's ranges allow beyond its own five: slow and cold at high supply
(ss_cold_hv: ss, 1.32 V, -40 C), fast and hot at low supply (ff_hot_lv: ff, 1.08 V, 85 C), slow
and hot (ss_hot: ss, 1.08 V, 85 C), and the kit's resistor and capacitor corners opposite to the
transistor corner (ss_cold_rc_best: ss, 1.08 V, -40 C with res and cap bcs; ff_hot_rc_worst: ff,
1.32 V, 85 C with res and cap wcs). It was run once, with ``signoff run
benches/sweeps/crossings.toml -j 2``.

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
     - not measured at ss_cold_rc_best
     - met at the other four

The write bench did not finish within signoff's 30-minute time-out at ss_cold_rc_best, so that
case has no figure. It is listed in ``signoff/pending``. The miss energy of a segment
(``segment_energy``, already open at tt) reaches 55 fJ at ff_hot_rc_worst.

Noise phase
-----------

The 25 MHz wave of the noise bench is locked 4:1 to the clock, so each run puts all its edges at
one phase of the cycle. ``make noise-phases`` runs the bench at ss_cold and ff_hot with the edges at
mid-precharge (phase 0.25 of the period after the rising edge), the evaluate edge (0.5), mid-evaluate
(0.75) and the sensing instant (0.85, the capture edge less 1.5 ns). The CI bench runs phase 0.5
at every corner.

So far the sweep has been run at ss_cold for phases 0.25, 0.75 and 0.85, each with
``signoff sim benches/sweeps/noise_phases.toml noise --corner ss_cold --at noise_phase=PHASE``,
after the controller stand-ins moved onto the macro's vdd:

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

Phase 0.5 at ss_cold comes from the CI run. The four phases at ff_hot have not been run, and the
sweep stays on the pending list until they have. No phase has yet shown a wrong bit, so CI keeps
the evaluate edge.
