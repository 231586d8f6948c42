.. written by python3 -m exlatt.study.pitch

The swept cell is a 3 x 3 lattice (a a b / a b' b / c c' b') at L = 0.15 um. Each point is one GDS
under ``build/pitch/`` and one run of ``signoff run signoff/pitch.toml --only drc``. Each pitch
steps by 0.01 um from 12 steps below the rule estimate to 12 steps above it, with the other pitch
held at the top of its own range. The study made 153 runs on 8 workers in 212 s. All lengths are in
um.

Minimum pitch
~~~~~~~~~~~~~

====  ==========  =========  ====  =======================  ==========  =========  ====  =======================  ====
W     Estimate x  Minimum x  a     Fails below x            Estimate y  Minimum y  b     Fails below y            Pair
====  ==========  =========  ====  =======================  ==========  =========  ====  =======================  ====
0.42  1.27        1.27       0.85  poly.2 (KLayout, Magic)  1.30        1.30       0.88  poly.2 (KLayout, Magic)  pass
0.64  1.49        1.49       0.85  poly.2 (KLayout, Magic)  1.52        1.52       0.88  poly.2 (KLayout, Magic)  pass
1.00  1.85        1.85       0.85  poly.2 (KLayout, Magic)  1.88        1.88       0.88  poly.2 (KLayout, Magic)  pass
====  ==========  =========  ====  =======================  ==========  =========  ====  =======================  ====

The minimum tile is (W + 0.85 um) x (W + 0.88 um) at every width swept. The rules under "Fails
below" are those that fail one step below the minimum, and "Pair" is the run of both minima
together.

Matched tile
~~~~~~~~~~~~

====  ============  ============  ==============  ====  =========
W     Minimum tile  Matched tile  Sites x tracks  DRC   Area cost
====  ============  ============  ==============  ====  =========
0.42  1.27 x 1.30   1.38 x 1.36   3 x 4           pass  113.7 %
0.64  1.49 x 1.52   1.84 x 1.70   4 x 5           pass  138.1 %
1.00  1.85 x 1.88   2.30 x 2.04   5 x 6           pass  134.9 %
====  ============  ============  ==============  ====  =========

The matched tile is the smallest whole number of 0.46 um sites by 0.34 um tracks that holds the
minimum tile. Its area cost is its area over the minimum tile's.

Non-monotonic points
~~~~~~~~~~~~~~~~~~~~

No point passes below a failing point.

Sweep of pitch_x at W = 0.42, pitch_y = 1.42
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  ====  =======================
pitch_x       DRC   Rules failed
============  ====  =======================
1.15 to 1.26  fail  poly.2 (KLayout, Magic)
1.27 to 1.39  pass  none
============  ====  =======================

Sweep of pitch_y at W = 0.42, pitch_x = 1.39
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  ====  =======================
pitch_y       DRC   Rules failed
============  ====  =======================
1.18 to 1.29  fail  poly.2 (KLayout, Magic)
1.30 to 1.42  pass  none
============  ====  =======================

Sweep of pitch_x at W = 0.64, pitch_y = 1.64
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  ====  =======================
pitch_x       DRC   Rules failed
============  ====  =======================
1.37 to 1.48  fail  poly.2 (KLayout, Magic)
1.49 to 1.61  pass  none
============  ====  =======================

Sweep of pitch_y at W = 0.64, pitch_x = 1.61
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  ====  =======================
pitch_y       DRC   Rules failed
============  ====  =======================
1.40 to 1.51  fail  poly.2 (KLayout, Magic)
1.52 to 1.64  pass  none
============  ====  =======================

Sweep of pitch_x at W = 1.00, pitch_y = 2.00
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  ====  =======================
pitch_x       DRC   Rules failed
============  ====  =======================
1.73 to 1.84  fail  poly.2 (KLayout, Magic)
1.85 to 1.97  pass  none
============  ====  =======================

Sweep of pitch_y at W = 1.00, pitch_x = 1.97
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  ====  =======================
pitch_y       DRC   Rules failed
============  ====  =======================
1.76 to 1.87  fail  poly.2 (KLayout, Magic)
1.88 to 2.00  pass  none
============  ====  =======================
