Four-terminal switch
====================

The four-terminal switch of Cevik, Aksoy and Altun, "CMOS Implementation of Switching Lattices",
is drawn as one n-diffusion cross under one poly ring. The square centre of the cross, W by W, is
joined to the four terminals by four arms of width W. The ring of width L stands off the centre by
the poly.4 spacing, so that each arm crosses it as a plain rectangular gate of W by L, and the four
gates share one gate net. The gate contact sits on a poly pad at the upper-right corner of the
ring, clear of both arms by licon.14. The pad fills the corner of the ring out to its inner edge,
so that no poly neck is left between them. The same drawing serves the ``switch4`` PCell, the test
tile ``xl_switch4`` and every tile of a lattice cell.

Geometry
--------

Edges are given from the centre of the switch, in x and y alike unless stated. Every rule number
comes from ``exlatt/rules.py``.

=========================  ========================  ==============================
Edge                       Distance from centre      Rule
=========================  ========================  ==============================
Centre diffusion and arms  W/2                       gate width W
Ring, inner edge           W/2 + 0.075               poly.4
Ring, outer edge           W/2 + 0.075 + L           gate length L
Gate contact (licon)       W/2 + 0.19 to W/2 + 0.36  licon.14 from the arm, licon.1
Pad, right edge (x)        W/2 + 0.41                licon.8, 0.05 past the licon
Pad, top edge (y)          W/2 + 0.44                licon.8a, 0.08 past the licon
=========================  ========================  ==============================

The pad reaches further out than the ring at every width swept, so the pad of one switch faces the
ring of the next switch to its right and of the next switch above it. Keeping poly.2 (0.21 um)
across those two gaps gives the rule estimate of the pitch. It is W + 0.845 um across and
W + 0.875 um up at L = 0.15 um. Pitches are drawn on a 0.01 um grid, so that half a pitch lies on
the 5 nm manufacturing grid, and the estimate rounds up to W + 0.85 um and W + 0.88 um.

Minimum and matched pitch
-------------------------

The minimum pitch was found by sweeping a 3 x 3 lattice through signoff's DRC (the PDK's KLayout
deck and Magic's full rules) with ``signoff run signoff/pitch.toml --only drc``, one run for each
pitch. The minimum of a direction is the smallest pitch that passes together with every larger
pitch of its sweep. Each sweep held the other pitch at a value that passes, and both minima were
then run together. The figures below come from ``make pitch`` on a clean clone of commit a628375.

=================================  ==========  ======================================
Tile                               Process     Size (um)
=================================  ==========  ======================================
Minimum pitch, this sweep          SKY130      (W + 0.85) x (W + 0.88)
Pitch-matched tile at W = 0.42 um  SKY130      1.38 x 1.36 (3 sites by 4 tracks)
Cevik, Aksoy and Altun             65 nm       (W + 0.56) x (W + 0.51)
=================================  ==========  ======================================

The sweep found the rule estimate at each of the three widths (0.42, 0.64 and 1.0 um). At every
failing point of the sweeps the only rule that fails is poly.2, reported by both KLayout and Magic.
In the six runs one step below a minimum, every KLayout marker lies in the gap between a gate pad
and the ring of the neighbouring switch, to the right in the sweeps across and above in the sweeps
up. The larger offset up comes from the pad's enclosure of its contact, which is 0.08 um at the top
(licon.8a) and 0.05 um at the side (licon.8). No point of the sweeps passed below a failing point.

The library's lattice tile is a whole number of 0.46 um sites wide and of 0.34 um tracks high,
which is 1.38 x 1.36 um at W = 0.42 um, the PCell's default. The matched tile is the smallest such
tile that holds the minimum pitch, and its area cost is its area over that of the minimum tile.

=========  ============  ============  ==============  =========
W (um)     Minimum       Matched       Sites x tracks  Area cost
=========  ============  ============  ==============  =========
0.42       1.27 x 1.30   1.38 x 1.36   3 x 4           113.7 %
0.64       1.49 x 1.52   1.84 x 1.70   4 x 5           138.1 %
1.00       1.85 x 1.88   2.30 x 2.04   5 x 6           134.9 %
=========  ============  ============  ==============  =========

The matched tile of each width passed the DRC in a run of its own. The cost is lowest at
W = 0.42 um, where the matched tile is 13.7 % larger than the minimum one, because the minimum
pitch is only 0.11 um short of three sites and 0.06 um short of four tracks.

Sweep results
-------------

.. include:: generated/pitch_sweep.rst
