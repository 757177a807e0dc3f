Wrong-bit rate under mismatch and supply noise
==============================================

The macro's transistor benches see a few hundred match bits, so the specification's error rate over a
long record of searches comes from a model. We measure how far one segment's match line sits from its
own sense amplifier's trip point at the sensing instant, how that distance spreads with mismatch and
moves with the supply, and how much device noise the sense path adds. A Gaussian tail then gives the
probability that one sensed segment lands on the wrong side, and a random record of searches through
the pipeline gives how often each kind of sensing happens. The bench is ``model_errors``
(``model/error_bench.py``), and the equations are in ``model/errors.py``.

Transistor runs
---------------

Every run is one column of eight drawn segments (the extracted ``cam_segment``) on shared local lines.
Three words hold the key ``01101`` and five miss it by one bit each, one word for each bit position. The
local lines are driven by kit ``sg13g2_buf_4`` cells and loaded with the rest of the column (13 fF
each). The precharge clock comes through a kit AND gate and buffer with 51.3 fF of load, and each
output drives a kit inverter and the 21.15 fF route of segment one. The supply is fed through 1 ohm
and 1 nH with the array's MIM decoupling. The run starts in evaluate with every match line low, as
after a miss, so the precharge that follows is a full one. The local lines rise 0.8 ns after the
falling clock, the receivers' budget at ss_cold. The drawn receivers are later than that in the first
search after they are enabled (the drawn segment's settle row on the pending list), which leaves a
one-bit miss less time to fall; its margin is the larger of the two sides at every corner.

The match line is read at the capturing edge less 1.5 ns, as in the margin row. After the transient
the same circuit, still in its own mismatch sample, is held in evaluate and each match line is swept
through a 1 ohm probe, first in 20 mV steps and then in 1 mV steps around the coarse trip points.
The static trip point is the match-line level at which the segment's output crosses half supply. A
match's margin is its match line less the trip point, and a one-bit miss's margin is the trip point
less its match line.

.. list-table::
   :header-rows: 1

   * - Runs at each corner
     - Seeds
     - What they give
   * - nominal supply
     - mismatch seeds 1 to 8
     - 24 match and 40 one-bit-miss margins
   * - supply 100 mV above and below nominal
     - mismatch seeds 1 to 3
     - the margins' supply sensitivity, on the same devices
   * - ``.noise`` of one nominal segment
     - none
     - the sense path's noise at its trip point

The mismatch runs switch the header's ``mos_X`` sections to ``mos_X_mismatch`` and set
``.option seed`` to the sample's seed, as signoff's own mismatch samples do. The supply step is the
full 100 mV peak-to-peak of the noise row's square wave, because an edge of the wave can fall between
precharge and sensing.

The ``.noise`` run holds the match line at the segment's static trip point through the probe and
takes the output noise of the sense inverter (``mlb``) from 100 kHz to 100 GHz. Divided by the
inverter's gain at that bias (about 16 at tt), it gives an rms noise referred to the match line. This
is an estimate: ngspice has no periodic noise analysis, its devices are silent in a transient, and the
match line's own node noise while it floats is not included. We take the sense inverter's output
because the segment's buffered output has so much gain that 1 mV off its trip point puts it at a rail.

Equations
---------

For each side (match and one-bit miss) the margins at nominal supply give a mean and a sample sigma,
``margin_mean`` and ``margin_sigma``. With the mean margins at nominal, raised and lowered supply taken
over the same three seeds, the margin lost to the supply is the larger drop of the two directions, and
never below zero::

   margin_loss = max(0, nominal - raised, nominal - lowered)
   supply_sensitivity = (raised - lowered) / (2 * 0.1 V)

The probability that one sensed segment of that side is wrong is::

   p = Q((margin_mean - margin_loss) / sqrt(margin_sigma**2 + noise_rms**2))

where ``Q`` is the upper tail of the standard normal distribution. The expected wrong bits over
``1e9`` searches are::

   wrong_bits_per_1e9 = 1e9 * sum over segments k of (matches[k] * p_match + near_misses[k] * p_miss)

Each wrongly sensed segment is counted as a wrong match bit. This overstates segments one and two,
where a later segment can still reject a word that was wrongly passed on. Misses of two or more bits
pull the match line down through at least two stacks and are left out.

Search record
-------------

``matches[k]`` and ``near_misses[k]`` come from a record of 1,000,000 searches drawn with the fixed
seed 1615 (``RECORD_SEED``). Every search draws a random 15-bit key and 16 random stored words.
Segment one is sensed for every word, segment two only for the words that matched segment one, and
segment three only for those that matched both. The record gives, per search:

=======  ========  ==============  ============
Segment  Matches   One-bit misses  Wider misses
=======  ========  ==============  ============
1        0.4996    2.4983          13.002
2        0.01559   0.07821         0.4058
3        0.000487  0.002504        0.01260
=======  ========  ==============  ============

These agree with 16/32 and 16 x 5/32 for segment one, and with a further factor of 1/32 for each
later segment.

Results
-------

The figures below are from this bench at every corner in the CI run of commit bfedc36, on the
extracted segment, and they are model figures. The row ``model_error_rate`` allows at most 1 wrong
bit over 1e9 searches at every corner.

=======  ===========  ===========  ===========  ========  =======  ===========  =====
Corner   Match        Miss         Supply loss  Noise     Sigmas   Wrong bits   CPU
         margin,      margin,      match, miss  rms est.  to trip  over 1e9     (s)
         mean, sigma  mean, sigma  (mV)         (uV)      point    searches
         (mV)         (mV)
=======  ===========  ===========  ===========  ========  =======  ===========  =====
tt       530.7, 9.4   663.5, 8.2   39.8, 60.1   188       52.5     0            144
ss_cold  506.9, 11.8  569.6, 9.0   47.8, 52.6   105       38.9     0            176
ff_hot   535.6, 7.6   779.0, 7.8   33.1, 67.1   269       66.5     0            127
sf_cold  459.8, 10.5  615.3, 8.4   43.6, 57.1   132       39.5     0            158
fs_hot   598.2, 8.2   716.5, 8.0   36.7, 63.6   243       68.4     0            121
=======  ===========  ===========  ===========  ========  =======  ===========  =====

A printed 0 is a probability below the smallest number that the model's floating point holds.
Before the receiver was redrawn and the sense pmos narrowed, single runs of this bench (``signoff
sim signoff/cam.toml model_errors --corner X``) gave 32.5 sigmas and 9.4e-224 wrong bits at
ss_cold and 31.5 sigmas and 5.1e-209 at sf_cold.

The match side is the worse one at every corner. A Gaussian tail 30 or more sigmas out only says
that the row is met by a wide distance, so read the printed rate as "far below one", not as a count.
Eight seeds give the sigma to within about a quarter, which moves no figure across the limit. The
match margins agree with the margin row's least figures over 20 samples of a 16-segment column
(513 mV at tt, 484 mV at ss_cold in the same CI run).

The planted fault of a keeper ten times too wide (``xkeep`` at 1.5 um in place of 0.15 um, drawn as
extra fingers past the output buffer) holds every one-bit miss above its trip point. On the drawn and
extracted segment at tt (the fault's run under ``signoff run`` of a configuration with this bench
alone) the bench reads a miss margin of -228 mV and 2.58e9 wrong bits over 1e9 searches. On the
schematic at tt it reads a miss margin of
-153 mV, 39 wrong decisions among its 40 one-bit misses and 24 matches, a miss error probability of 1 and 2.58e9 wrong bits over 1e9
searches, against 0 for the same schematic without the fault.
In the CI run of commit bfedc36 the fault's reruns of this bench read 1.43e9 to 2.58e9 wrong bits
over 1e9 searches at the five corners, and the row fails at each.
