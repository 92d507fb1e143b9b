Amplifier network
=================

The closed forms of the line model give the gain of image-terminated lines,
but not S11 and S22, and their error grows near the cutoff. The tool
therefore also solves the whole lumped amplifier by nodal analysis. That
solution is its S-parameter answer, and the closed forms are the design
equations checked against it.

The network
-----------

A line of N stages has N + 1 spirals and N taps, so the four-stage amplifier
has ten line spirals:

.. list-table::
   :header-rows: 1

   * - path
     - elements in order
   * - gate line
     - input port and pad, input DC block, spiral g1, tap 1, spiral g2, ...,
       tap N, spiral g(N+1), gate termination, its return capacitor to ground
   * - drain line
     - drain termination's return capacitor, drain termination, spiral d1,
       tap 1, ..., tap N, spiral d(N+1), output node, output DC block, pad
       and output port
   * - feed
     - feed spiral from the output node to the supply node, decoupling
       capacitor to ground (or the supply node at AC ground where none is
       given)
   * - each tap
     - the cell between gate tap and drain tap, Cx from the drain tap to
       ground, and an optional bias resistor from the gate tap to AC ground

Each spiral is its Ls and Rs (Rs may vary with frequency), an optional
winding capacitance across them, and a substrate or shield branch at each
end, or else a record coil's ladder of 8 coupled sections with its
capacitance along the winding (Spiral model note, section Ladder of
sections). A ladder's sections are coupled coils of their own, and a
coupling to another coil is shared out over the sections by their part
of the coil's inductance. The cell is its full two-port Y matrix at each frequency, Y12 included.
It is either built from linear elements (Cgs, Ggs, Cgd, Cds, Gds and a gm
that may be complex) or read from a two-port Touchstone file, which is
interpolated linearly onto the sweep and must span it.

The network is written as modified nodal equations with frequency as a
batch axis. There is one unknown for each node but ground, the two ports
first, and one for the branch current of each coupled coil. A spiral end, a
termination with its return capacitor and a coil that is coupled to no other
are stamped as one admittance each, so they need no inner node. The row of a
coupled coil's current holds R + j omega L on the diagonal and j omega M
towards each coil that it is coupled to, so the coils' impedance matrix is
never inverted on its own.

Every unknown but the two ports is then eliminated at all points at once,
and what remains is the port Y. A network whose elimination would take
more than 100,000 updates a point goes whole to LAPACK's batched solve
instead, because numpy's steps then cost more per update. The four-stage
case with its coils as ladders (267 unknowns, 2.4 million updates a point)
took 5.6 s by elimination and 0.5 s by LAPACK on this project's machine. The coil currents go first, and the nodes
follow in Markowitz order (each time the node of the fewest updates). Each
entry of the matrix holds its points side by side, and each step is a few
numpy operations on the rows and columns that its pivot touches.

The order is the same at every point, so a step can't choose its pivot row
as LAPACK does. Where a multiplier exceeds 1,000 at a point (a pivot below
1e-3 of an entry under it in its column, the role of ngspice's pivrel), that
point is solved again by LAPACK with partial pivoting, as every point was
before. A series LC at its resonance gives such a pivot
(``test_small_pivot_is_solved_again_with_pivoting``), and without the second
solve its Y11 is 0.0802 S against the 0.08 S of the hand calculation. None
of the test cases in ``tests/cases/`` needs the second solve.

S = (1 - z Y)(1 + z Y)^-1 is written out for the two-port against the
reference impedance z (50 ohm unless given), and scikit-rf gives K from S.
|delta| is |S11 S22 - S12 S21|.

Couplings between the coils
---------------------------

The mutual inductance between coils is given in two ways, which may be
combined as long as no pair is given twice:

- as pairs with their mutual inductance in pH, signed by the winding sense;
- from a floorplan, which places the line coils in two rows, the gate coils
  in the bottom row and the drain coils in the top row, one pitch apart,
  each with its pins towards the cells between the rows. The coil geometry
  is read from the sizing record, and ``leopard_ladder/mutual.py`` follows
  the drawn ring form (rings, jumpers 5.3 um below them, via pieces and
  leads) as straight filaments. It sums the mutual inductance of every
  parallel pair of filaments with the closed form for parallel filaments of
  Grover's "Inductance Calculations". Pairs below a threshold of abs(k)
  are left out.

The couplings of three or more coils must form a positive definite
inductance matrix, because each pair's abs(k) < 1 alone does not ensure it,
and the tool refuses any other.

For the record's line coil (3 turns, 10 um wide, 2.0 um space, 119.5 um
outer size), the filament sum gives the following. These figures and the
others of this section come from ``.venv/bin/python -m pytest -q
tests/test_network_figures.py`` at 77f7a3e, which holds each of them as it
is printed here.

.. list-table::
   :header-rows: 1

   * - case
     - M
     - k
   * - self-inductance (second calculation of the model's 1.08 nH)
     - 0.979 nH
     -
   * - neighbours in one row, 160 um pitch, same winding sense
     - -18.59 pH
     - -0.0190
   * - the same, one coil mirrored
     - +18.50 pH
     - +0.0189
   * - facing coils g_k and d_k of the floorplan, rows 300 um apart
     - +1.21 pH
     - +0.0012

Each filament path ends at the coil's pins, which are one pitch apart, and
the routing that joins a coil to the line is not in the sum. Closing each
coil with a straight piece between its pins moves M by 3.6% for neighbours
in a row, and by 82% for facing rows (from 1.21 to 2.20 pH), so the far
couplings hold only to that degree. In the floorplan test case
(``tests/cases/amplifier_floorplan.toml``, 19 couplings from the floorplan
and one given pair to the feed) the couplings move S21 by at most 0.155 dB
from 1 to 10 GHz and lower abs(S12) by 0.35 to 0.72 dB. The feed is not
drawn yet, so its coupling can only be given as a pair.

Weighting, feed split and stage count
-------------------------------------

The closed-form gain G of N stages is weighted by the match of the network
of N stages, G (1 - abs(S11)^2)(1 - abs(S22)^2), as in Section II, Eq. 13
to 15 of the traveling wave paper. A reflection above 1 at either port is
refused, because the weighting then has no meaning.

The RF power at the output node splits between the feed (Z_DC) and the load
(Z_L) as in Eq. 16 and 17, P = Re(abs(V1)^2 / (2 Z*)), with Z_DC the feed
spiral with its ends and its decoupling, and Z_L the output DC block, the
pad and the port. The couplings are left out of both impedances.

The optimum stage count at each frequency is the N of the highest weighted
gain, for N from 1 to 10 unless asked otherwise. Gains within 0.001 dB of
the best are a tie, and a tie goes to the fewest stages. Where the design
gives couplings between named coils, an amplifier of fewer stages leaves
out those that name a coil it does not have, and the command says so. The
floorplan's couplings are placed again for each stage count.

The paper's values
------------------

The Table 2 line files also hold the paper's network values, read as their
heads state: the three DC blocks in the order input, output and drain
termination, the RF shunt capacitor as the gate termination's return, the
bond pad at each port, R_Bias at each gate, and the feed's supply end at AC
ground. The feed gets the gate inductor's Rs scaled by inductance, and a
winding capacitance that puts its self-resonance at 4 GHz, where Section II
says it begins to block RF. These placements are our reading, because the
table does not give them.

The runs ``.venv/bin/python -m leopard_ladder.cli stages FILE`` on both
files at ca6052c give this optimum stage count (printed for reading only,
not a check):

.. list-table::
   :header-rows: 1

   * - V_gs1
     - 0.5 to 3.5 GHz
     - 4 GHz
     - 5 GHz
     - 6 GHz
     - 7 GHz
     - 7.5 GHz
     - 8 GHz
     - 9 GHz
     - 10 GHz
   * - 0.50 V
     - 10
     - 9
     - 7
     - 6
     - 5
     - 3
     - 4
     - 2
     - 1
   * - 0.55 V
     - 10
     - 10
     - 8
     - 6
     - 5
     - 3
     - 4
     - 2
     - 1

Fig. 13 of the paper finds four stages or more best up to 6.5 GHz and fewer
beyond, and the model finds the same up to 7 GHz at both biases. The trend
(more stages at low frequency, fewer at high frequency) is held by
``test_published_values_show_the_published_trend``.

The amplifier with the cell's data
----------------------------------

``tests/cases/amplifier_touchstone_cell.toml`` is the four-stage amplifier
with the gain cell read from its Touchstone file at tt and 3.3 V (Cells,
section Small-signal values per corner and supply). It is written by
``.venv/bin/python tools/touchstone_cell_case.py``, which refuses to run on
uncommitted sources and names its commit in the file. It holds:

- the record's line coil for every gate and drain spiral, and the record's
  feed (square, 6 turns, 9.120 nH and 4.951 ohm at DC), each as its ladder
  at the metal corner of each case (``coil`` keys and the ``[coils]``
  table). The feed's supply end is at AC ground, as in the feed sizing.
  The line coil's pi values (L and R of the series branch at each of the
  200 points, and half its 42.6 fF at each end) stay for the closed forms;
- Cx of 0.22 pF, the record's terminations and DC blocks at each corner's
  rppd and cap_cmim, and the couplings of the floorplan (160 um pitch, rows
  300 um apart), with no pads and no gate bias resistors.

``amplifier_touchstone_cell_pi.toml`` is the same case with single pi
sections at typical metal in place of the ladders, written with ``--pi``,
and ``amplifier_touchstone_cell_cx073.toml`` the case with Cx of
0.073 pF.

``network`` prints the worst point of each band of the specification under
its table. A point lies in a band when it is within 1 Hz of it, so that
the sweep's rounding at an edge does not drop the edge. A band without a
point of the sweep is printed as none, and a solution with a value that is
not a number stops the command. Where S12 is below -200 dB, the S12 and K figures are bounds,
as in the table (section Command line).

.. list-table::
   :header-rows: 1

   * - figure
     - band (GHz)
     - limit
   * - S21, lowest
     - 1 to 7
     - at least 7 dB
   * - S11, highest
     - 1 to 8
     - at most -6 dB
   * - S22, highest
     - 1 to 8
     - at most -6 dB
   * - S12, highest
     - 1 to 8
     - at most -30 dB (stretch)
   * - K, lowest
     - 0.1 to 20
     - at least 1.001
   * - abs(delta), highest
     - 0.1 to 20
     - at most 0.999

With ``--cells DIR`` the file is solved once for each corner and supply
whose summary and Touchstone file ``DIR`` holds, with that case's Y
interpolated onto the sweep in place of the file's own cell. The command
prints one row per case and then names the worst case of each column. It
refuses a file without ``[cell] touchstone``, a folder without its summary,
a corner and supply that the summary does not hold exactly once, a
Touchstone file that is missing, garbled or does not span the sweep, and
``--touchstone`` together with ``--cells``.

We solve the case with both sets of cell data, the schematic's
(``tests/cases/cell``) and the extracted cell's at the record's density
(``tests/cases/cell_extracted``), each at every corner and supply
(``.venv/bin/leopard-ladder network FILE --cells DIR`` at 158085d, with the
coils as ladders at their metal corners and the passives at their
corners). The third table is the extracted set of 12504e8, which ``make
cells`` took on the gain cell's layout before its revision (Cells, section
Layout), solved with the same case at 158085d. The fourth is the case with
Cx of 0.073 pF, the first cut's 0.22 pF less the output capacitance that
the extracted cell added at tt and 3.3 V in the sets of fa7ce36 (Cds and
Cgd at 1 GHz, 326 fF against the schematic's 179 fF). The sets of 95ae79a
give 334 fF and 182 fF.

.. csv-table:: Schematic cell, Cx 0.22 pF
   :header: corner, VDD (V), S21 (dB), S11 (dB), S22 (dB), S12 (dB), K, abs(delta)

   tt, 2.97, 15.992, -10.869, -12.283, -37.957, 6.1374, 0.9361
   tt, 3.3, 16.042, -10.901, -12.211, -38.181, 6.2723, 0.9361
   tt, 3.63, 16.063, -10.934, -12.023, -38.400, 6.4237, 0.9361
   ss, 2.97, 15.494, -11.076, -11.894, -38.946, 7.2405, 0.9118
   ss, 3.3, 15.553, -11.101, -11.973, -39.160, 7.3919, 0.9118
   ss, 3.63, 15.583, -11.125, -12.053, -39.364, 7.5582, 0.9118
   ff, 2.97, 16.312, -10.660, -10.778, -36.915, 5.2257, 0.9565
   ff, 3.3, 16.324, -10.700, -10.726, -37.150, 5.3479, 0.9565
   ff, 3.63, 16.302, -10.742, -10.568, -37.387, 5.4870, 0.9565

.. csv-table:: Extracted cell, Cx 0.22 pF
   :header: corner, VDD (V), S21 (dB), S11 (dB), S22 (dB), S12 (dB), K, abs(delta)

   tt, 2.97, 13.295, -9.701, -7.507, -32.765, 3.8492, 0.9369
   tt, 3.3, 13.378, -9.683, -7.555, -32.832, 3.8684, 0.9369
   tt, 3.63, 13.440, -9.668, -7.623, -32.908, 3.8984, 0.9369
   ss, 2.97, 12.741, -9.889, -7.448, -33.642, 4.4320, 0.9128
   ss, 3.3, 12.824, -9.874, -7.482, -33.706, 4.4530, 0.9128
   ss, 3.63, 12.888, -9.860, -7.541, -33.777, 4.4856, 0.9128
   ff, 2.97, 13.744, -9.522, -7.621, -31.822, 3.3576, 0.9572
   ff, 3.3, 13.825, -9.501, -7.673, -31.893, 3.3744, 0.9571
   ff, 3.63, 13.882, -9.484, -7.747, -31.975, 3.4028, 0.9571

.. csv-table:: Extracted cell of the layout before the revision, Cx 0.22 pF
   :header: corner, VDD (V), S21 (dB), S11 (dB), S22 (dB), S12 (dB), K, abs(delta)

   tt, 2.97, 15.505, -8.365, -6.926, -30.057, 1.6394, 0.9371
   tt, 3.3, 15.547, -8.360, -7.096, -30.102, 1.5936, 0.9371
   tt, 3.63, 15.582, -8.363, -7.313, -30.167, 1.6130, 0.9371
   ss, 2.97, 15.024, -8.599, -6.684, -30.537, 1.9894, 0.9129
   ss, 3.3, 15.067, -8.593, -6.821, -30.569, 1.9667, 0.9129
   ss, 3.63, 15.102, -8.594, -7.000, -30.621, 1.9717, 0.9129
   ff, 2.97, 15.856, -8.129, -7.281, -29.499, 1.2976, 0.9574
   ff, 3.3, 15.894, -8.124, -7.492, -29.555, 1.2485, 0.9574
   ff, 3.63, 15.876, -8.129, -7.753, -29.636, 1.3377, 0.9574

.. csv-table:: Extracted cell, Cx 0.073 pF
   :header: corner, VDD (V), S21 (dB), S11 (dB), S22 (dB), S12 (dB), K, abs(delta)

   tt, 2.97, 14.535, -9.016, -11.694, -31.591, 3.4015, 0.9370
   tt, 3.3, 14.586, -9.020, -11.650, -31.667, 3.4212, 0.9370
   tt, 3.63, 14.609, -9.029, -11.505, -31.757, 3.4523, 0.9370
   ss, 2.97, 14.111, -9.270, -11.446, -32.413, 3.8879, 0.9129
   ss, 3.3, 14.165, -9.273, -11.555, -32.483, 3.9088, 0.9129
   ss, 3.63, 14.194, -9.280, -11.612, -32.564, 3.9419, 0.9129
   ff, 2.97, 14.835, -8.758, -10.173, -30.722, 2.9970, 0.9572
   ff, 3.3, 14.880, -8.763, -10.140, -30.805, 3.0155, 0.9572
   ff, 3.63, 14.898, -8.775, -10.020, -30.904, 3.0462, 0.9572

The tables show the following:

- With the schematic's cell every case lies within every limit, the
  stretch limit of S12 included. Its row of tt at 3.3 V equals the
  figures of ``network`` on the file with its own Touchstone file
  (``test_row_at_tt_and_3v3_is_the_plain_network``).
- The cell of the old layout held K to 1.25 near 12.5 GHz and S12 to
  -29.5 dB, past the stretch limit, because its output conductance was
  negative at 7 GHz (Cells, section Layout). The revised cell gives K of
  3.36 at least and S12 of -31.8 dB at most, with the same Cx.
- With Cx unchanged, the revised cell's extra output capacitance makes the
  drain line slower and lower in impedance than the gate line, so S21
  falls to 12.74 dB at ss and 2.97 V and S22 rises to -7.45 dB. Taking the
  added capacitance out of Cx restores S22 to -10.0 dB at worst (ff and
  3.63 V, at 1 GHz) and S21 to 14.11 dB, and leaves K at 3.00 or more and
  S12 at -30.7 dB.
- The extracted cell's S21 stays 1.4 dB below the schematic's at the same
  drain capacitance (Cells, section Results). Its abs Y21 at 7 GHz is 4%
  lower (76.9 against 80.2 mS at tt and 3.3 V, ``leopard-ladder cell`` on
  each set at 95ae79a), and its gate line loses more per section. The
  sizing search takes its Cx and its line coil from the extracted set.
- The worst corner is ss at 2.97 V for S21 in every table, and ff for K
  and S12 in every table.

Against the tables of 8cdb4f2, which held pi sections at typical metal and
50 ohm and 10 pF at every corner, the extracted cell with Cx of 0.22 pF
moves as follows (the pi case with the passives at their corners,
``network tests/cases/amplifier_touchstone_cell_pi.toml --cells
tests/cases/cell_extracted`` at 158085d, stands between):

.. list-table::
   :header-rows: 1

   * - case
     - S21, ss 2.97 V (dB)
     - worst S22 (dB)
     - worst S12 (dB)
     - lowest K
   * - pi sections, nominal passives (8cdb4f2)
     - 13.134
     - -8.076 (ss 2.97 V)
     - -32.028 (ff 2.97 V)
     - 3.501 (ff 2.97 V)
   * - pi sections, passives at their corners
     - 13.022
     - -7.865 (ss 2.97 V)
     - -31.972 (ff 2.97 V)
     - 3.509 (ff 2.97 V)
   * - ladders at their metal corners, passives at their corners
     - 12.741
     - -7.448 (ss 2.97 V)
     - -31.822 (ff 2.97 V)
     - 3.358 (ff 2.97 V)

The rppd at its worst case raises both terminations by 9% at ss, and the
cap_cmim at its worst case adds 10%, which takes S22 at ss and 2.97 V up by
0.21 dB and S21 down by 0.11 dB. The ladders put less of the feed's
capacitance at the output node (the feed alone is -j494 against -j286 ohm
at 8 GHz), and S22 at ss and 2.97 V rises by another 0.42 dB to
-7.45 dB. The ladders, at maximum metal at ss, take 0.28 dB more of S21
there. The review of the leaf cells (Design
review, LR2) estimated -7.41 dB with the ladder alone and -7.16 dB with the
passives at their corners as well.

Checks
------

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - test
   * - S parameters of the network
     - ngspice .sp (ngspice-45) on the same lumped network, written by the
       tool as a SPICE subcircuit with K elements for the couplings, at
       1,001 points from 0.1 to 20 GHz. The largest difference is 3.8e-8 dB
       and 2.2e-7 degrees (``make bench`` at ca6052c, whose network is the
       test's), against 0.05 dB and 0.5 degrees allowed.
     - ``tests/test_network_spice.py``
   * - S parameters against the solve of 7b9cb7c
     - the Touchstone files in ``tests/cases/network_reference/``, written
       at 7b9cb7c by the ``network`` command from four line files (the
       network test case, its floorplan, shielded ends with the feed at AC
       ground, and lossless lines), to 1e-9 of each entry
     - ``tests/test_network_reference.py``
   * - elimination
     - LAPACK with partial pivoting at every point, to 1e-9; the series LC
       at resonance by hand; the threshold of the second solve just past and
       just within the largest multiplier
     - ``tests/test_network_elimination.py``
   * - S21 at one point
     - hand calculation, one ideal stage at 1 MHz, S21 = -gm x 25 ohm
     - ``test_single_stage_at_low_frequency``
   * - Z_DC and Z_L
     - hand calculation, a bare feed at 2 GHz
     - ``test_feed_impedances_by_hand``
   * - feed split
     - hand calculation, Z_DC = 5 + j100 and Z_L = 50 - j10 ohm (97.47% to
       the load, 2.53% if the two are swapped)
     - ``test_feed_split_hand_point``
   * - weighting
     - hand calculation, G = 10, abs(S11) = 0.5 and abs(S22) = 0.2 give 7.2
     - ``test_weighting_hand_point``
   * - optimum stage count
     - unequal gains in both orders, and ties
     - ``test_optimum_picks_the_highest_in_both_orders``,
       ``test_optimum_tie_goes_to_fewer_stages``
   * - mutual inductance
     - the closed form for equal filaments by hand, a numerical Neumann
       integral for offset filaments, and the dipole limit for far loops
     - ``tests/test_mutual.py``
   * - worst point of each band
     - a point just inside and one just past each band edge (0.99 and
       8.01 GHz around 1 to 8 GHz), unequal values in both orders within a
       band and across cases, a band without points, values that are not
       numbers
     - ``tests/test_bands.py``
   * - ``network --cells``
     - the row of tt at 3.3 V against ``network`` on the file, each case's
       Y against scikit-rf's reading of its file, and each refusal
     - ``tests/test_network_cells.py``

One case is kept as a listed miss, marked xfail:
``test_far_drawn_coils_meet_the_dipole_limit``. At ten outer sizes apart the
drawn coils' mutual inductance lies 23% below the dipole limit, because each
path is open between its pins and that gap's term falls only as 1/r. The
same coils closed at their pins lie 1.9% above it, within the 3% that the
test allows (``tests/test_network_figures.py`` at 77f7a3e).

The comparison with ngspice uses cells built from linear elements, which
ngspice can hold. A cell read from Touchstone is checked against the same
cell built from elements instead (``test_measured_cell_gives_the_lumped_answer``).

Speed
-----

``make bench`` solves the four-stage amplifier of
``tests/cases/amplifier_bench.toml`` (three couplings, 1,001 points from 0.1
to 20 GHz) and runs ngspice .sp on the netlist that the tool writes for the
same network. In one run it makes two comparisons:

- the tool's solve, timed inside the bench's own process, against ngspice's
  own time for the analysis ("Total analysis time", printed by ``rusage
  time`` after the run), which leaves out the start of ngspice, the reading
  of the deck and the writing of its data;
- the ``network`` command (``.venv/bin/python -m leopard_ladder.cli network
  FILE --touchstone OUT``) against ``ngspice -b`` on the deck, each as a
  process timed from its start to its exit.

Each of the four times is the best of seven runs after one that is not
counted, and the two processes take turns. All four are wall-clock times.
The bench prints its figures, then one verdict for each comparison, which
says whether the aim of a tool 100 times as fast as ngspice is met. It exits
with 1 when a figure can't be read (an ngspice run that does not print its
analysis time exactly once, for example), when a run fails, or when the two
answers differ by more than 0.05 dB or 0.5 degrees. Otherwise it exits with
0, whether or not the aim is met.

We ran ``make bench`` five times at 362befa, which holds the solve of
7b9cb7c with the new bench, and five times at ca6052c, with the solve by
elimination, one run after the other on this project's machine (8 cores,
shared with other work). Each ratio is ngspice's time over the tool's.

.. list-table::
   :header-rows: 1

   * - figure
     - 362befa (ms)
     - ca6052c (ms)
   * - tool's solve
     - 18.1 to 20.6
     - 3.6 to 5.3
   * - ngspice's analysis
     - 10.6 to 11.1
     - 10.4 to 13.2
   * - ratio
     - 0.52 to 0.60
     - 1.96 to 3.11
   * - ``network`` command as a process
     - 225 to 246
     - 216 to 268
   * - ``ngspice -b`` as a process
     - 19.6 to 20.7
     - 19.5 to 29.4
   * - ratio
     - 0.083 to 0.092
     - 0.073 to 0.124

The aim of 100 times is met in neither comparison. The solve is now 2 to 3
times as fast as ngspice's analysis, where it was about half as fast. As a
process the tool takes 8 to 14 times as long as ngspice, and most of that is
the start of Python and its imports. Five runs of ``.venv/bin/python -X
importtime -m leopard_ladder.cli network tests/cases/amplifier_bench.toml``
at ca6052c put the imports alone at 180 to 300 ms.

The profile of the solve, from ``.venv/bin/python -m cProfile -s tottime
tools/bench_network.py --repeats 20`` at each commit, shows where the time
went. The times are per solve and include the profiler's own cost.

.. list-table::
   :header-rows: 1

   * - part
     - 362befa (ms)
     - ca6052c (ms)
   * - elements and their checks
     - 3.7
     - 1.2
   * - nodal matrix (stamps, the coupled coils' products, the transposed copy)
     - 12.3
     - 1.8
   * - port Y (LAPACK solves and inverses, or the elimination)
     - 4.7
     - 2.3
   * - S from Y
     - 1.2
     - 0.1
   * - whole solve
     - 23.0
     - 5.7

Before, the nodal matrix was stamped with frequency as its last axis and
copied into the solver's layout (3.5 ms of the 12.3 ms), the coupled coils'
inverse was stamped through products with their incidence matrix, and the
element checks ran again for every copy of the same spiral. Now the
elimination works in the stamping's own layout, the coupled coils' currents
are unknowns of the same elimination, each spiral object is checked once,
and the inductance matrix of coils with one value each is checked once
rather than at every point.

Command line
------------

.. code-block:: none

   .venv/bin/leopard-ladder network FILE [--touchstone OUT.s2p] [--stages N] [--cells DIR]
   .venv/bin/leopard-ladder stages FILE [--most N] [--plot OUT.png]

Both read a line file with a ``[network]`` table:

.. list-table::
   :header-rows: 1

   * - table
     - keys
   * - ``[network]``
     - ``input_block_pf``, ``output_block_pf``, ``gate_termination_ohm``,
       ``drain_termination_ohm``, ``gate_termination_block_pf``,
       ``drain_termination_block_pf``, and optionally ``decoupling_pf``,
       ``pad_ff``, ``gate_bias_kohm``, ``reference_ohm``. The first six
       may each be a table of the three corners (for example
       ``{ tt = 50.06, ss = 54.70, ff = 45.42 }``).
   * - ``[network.feed]``
     - ``ls_nh``, ``rs_ohm``, and optionally ``winding_ff`` and
       ``left``/``right`` ends, each value a number or a table over
       frequency as in the line tables, or ``coil`` in place of the
       winding and the ends
   * - ``[coils]``
     - ``record`` and ``stack`` (relative to the line file), whose coils
       the ``coil`` keys of ``[gate]``, ``[drain]`` and ``[network.feed]``
       name (``coil = "line"``)
   * - ``[[network.coupling]]``
     - ``first``, ``second`` (g1.., d1.. or feed), ``mutual_ph``
   * - ``[network.floorplan]``
     - ``record`` (a sizing record, relative to the line file),
       ``pitch_um``, ``rows_um``, ``threshold``
   * - ``[cell]``
     - ``gm_ms``, ``gm_phase_deg``, ``cgd_ff`` and ``stages``, or
       ``touchstone`` (relative to the line file), ``stages`` and
       optionally ``corner`` (``tt``, ``ss`` or ``ff``), in which case the
       gate and drain tables give no Cgs, Ggs, Cds or Gds

A table of the three corners holds the terminations and DC blocks at
each corner, as ``leopard_ladder.passives`` works them out from the
record's rppd and cap_cmim devices with the kit's rsh_rppd and cap_carea
(ss at res_wcs and cap_wcs, ff at res_bcs and cap_bcs, as in signoff).
The perimeter term of a MIM plate is the same at every corner, because
the kit's cap_cpara does not scale the cmim_core card.
``network FILE`` solves at the ``[cell]`` corner, and ``--cells`` solves
each case at its own corner. A file with such a table and no ``[cell]``
corner is refused, and so is a table that lacks a corner or names another.

A ``coil`` key makes the network solve take that record coil's ladder in
place of the table's pi section, at the metal corner of each case (typical
at tt, maximum at ss and minimum at ff, as ``models/spiral.lib`` maps the
kit's resistor corners onto the metal), and at typical metal where the file
names no corner. The gate and drain tables keep their pi values for the
closed forms. A ``coil`` key without ``[coils]``, a name that the record's
``[spiral]`` table does not hold, a ``[coils]`` table that no table uses,
and a feed with both ``coil`` and ``winding_ff`` or an end are refused.

A missing or garbled Touchstone or TOML file, arrays of different lengths,
a stage count below 1 or not whole, a missing Z_DC or Z_L, a non-positive
frequency and a coupling pair given twice each stop the tool with a message
that names the field, and a non-zero exit. A file that is not UTF-8 text, or
a sizing record given where a line file is expected, stops it with a message
that names the file and exit 2.

A network without Cgd and without couplings between the lines is
unilateral, and its S12 is rounding noise near -310 dB. Where S12 is below
-200 dB, ``network`` prints S12 as ``<-200`` and K as the bound that follows
from it (K = N / (2 abs(S12 S21)), so ``>`` a number for a positive N).
Where the best stage count of ``stages`` is the top of the range searched
(``--most``), a line after the table says so, because more stages may be
better there.
