Spiral model
============

The line spiral's lumped model is computed by ``leopard_ladder/spiral.py``
from two inputs: the coil's geometry in the sizing record and the kit's
layer stack in ``sizing/stack.toml``. The same code writes the SPICE model
``models/spiral.lib`` from its template ``models/spiral.lib.in``, so the
subcircuit's constants are no longer typed by hand. Every figure comes from
closed forms and parallel plates. There is no field solver in the flow, and
the model has not been checked against one.

Layer stack
-----------

``leopard-ladder stack`` reads three files of the kit and writes
``sizing/stack.toml``, which must not be edited:

- The kit's typical ITF stack gives every dielectric's thickness and
  permittivity from the top down, and every conductor's thickness, typical
  sheet resistance and minimum width and space. It also gives each via's
  resistance per cut. A conductor sits on the dielectric listed below it,
  and the heights are counted from the bottom of the stack.
- The SG13G2 Process Specification, Section 2.13 (Resistances, Line Width
  Deltas, Temperature Coefficients), gives the substrate resistivity and
  the minimum, typical and maximum sheet resistance of TopMetal2 and
  TopMetal1. Section 2.14 (Contact & Via Resistances) gives the spread of
  TopVia2. The PDF is turned into text by ``pdftotext -layout`` (Debian's
  poppler-utils), and the rows are found by their names in the Parameter
  column, so that a row such as TopMetal1 Snake Sheet Resistance can't be
  taken for TopMetal1 Sheet Resistance.
- The kit's ngspice resistor corners give rsh_rsil at res_typ, res_wcs and
  res_bcs, which the model file maps onto the metal spread.

The values read are below.

.. list-table::
   :header-rows: 1

   * - value
     - read
     - source
   * - TopMetal2 thickness, sheet resistance
     - 3.0 um, 11 mohm/sq
     - ITF
   * - TopMetal1 thickness, sheet resistance
     - 2.0 um, 18 mohm/sq
     - ITF
   * - TopMetal2 minimum width and space
     - 2.0 um and 2.0 um
     - ITF
   * - TopMetal2 bottom to Metal1 top
     - 9.73 um at er = 4.1
     - ITF
   * - TopMetal1 bottom to Metal1 top
     - 4.93 um at er = 4.1
     - ITF
   * - TopMetal1 top to TopMetal2 bottom
     - 2.8 um at er = 4.1
     - ITF
   * - TopMetal2 bottom to the substrate
     - 11.63 um, sum t / er = 2.784 um
     - ITF
   * - TopVia2 per cut
     - 1.1 ohm (limits 0.5 and 2.2 ohm)
     - ITF (Section 2.14)
   * - TopMetal2 sheet resistance
     - 7.5 / 11 / 14.5 mohm/sq
     - Section 2.13
   * - TopMetal1 sheet resistance
     - 15 / 18 / 21 mohm/sq
     - Section 2.13
   * - substrate resistivity
     - 37.5 / 50 / 62.5 ohm cm
     - Section 2.13
   * - rsh_rsil
     - 6.02 / 7.0 / 7.98
     - resistor corners

The ITF's typical sheet and via resistances equal the specification's
targets, and its TopMetal thicknesses and gaps equal the values of the
specification's Section 2.16 (Layer Thickness Values). The tests hold both.

Inductance
----------

We compute both closed forms of Mohan, del Mar Hershenson, Boyd and Lee,
"Simple Accurate Expressions for Planar Spiral Inductances" (IEEE JSSC,
1999), for square and octagonal coils. The modified Wheeler expression
(their Table I) is L = K1 mu0 n^2 d_avg / (1 + K2 rho), and the current
sheet expression (their Table II) is
L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), with rho the
fill ratio. For an octagon the diameters are taken across the flats. The
model uses the Wheeler form, as the SPICE file does, and the current sheet
form is its check.

.. list-table::
   :header-rows: 1

   * - coil
     - modified Wheeler (nH)
     - current sheet (nH)
     - difference
   * - line spiral, 3 turns, 10 / 2.0 um, 119.5 um
     - 1.081
     - 1.070
     - 1.1%
   * - feed, 5 turns, 8 / 2.5 um, 250 um
     - 8.713
     - 8.646
     - 0.8%

The two forms are held to 3% of each other on both coils. The feed in this
table is a first cut with the width and space of the first cut's line
spiral (8 um at 2.5 um in 110 um), kept as the hand calculation of both
forms. The sized feed is given in section Spiral sizing.

Ring form
---------

Every coil is drawn as one TopMetal2 ring per turn, open on its bottom
side, because the kit's LVS deck counts the TopMetal2 pieces inside the
IND marker as turns. A TopMetal1 jumper steps from the right end of each
ring to the left end of the next ring in, and the inner end leaves down
the axis on TopMetal2 through the openings. The descent of jumper k lies
c_k = k - (n - 2) / 2 pitches from the axis.

Up to 4 turns every ring end lies one pitch from the axis. From 5 turns on,
two jumpers would meet on the ends of one ring, so an end lies over the
descent of the jumper that lands on it wherever that descent is more than
a pitch out. The openings of the outer rings then widen with the turns,
and the two jumpers on one ring stay a space apart. At 7 turns the ends lie
at these distances from the axis, in pitches:

.. list-table::
   :header-rows: 1

   * - ring
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - left end
     - 1 (outer lead)
     - 2.5
     - 1.5
     - 1
     - 1
     - 1
     - 1
   * - right end
     - 1
     - 1
     - 1
     - 1
     - 1.5
     - 2.5
     - exit lead

Over all jumpers sum(max(1, abs(c_k))) = floor((n - 1)^2 / 4) + 1, so the
path keeps a closed form in n, w and s that the model file's subcircuit
uses for every coil: the rings lose (n + floor((n - 1)^2 / 4) + 1) pitches
to their openings, and the jumpers run (floor((n - 1)^2 / 4) + 1 + 2 (n - 1))
pitches with n + (n mod 2) corners. Up to 4 turns this is the form drawn
before. The generator draws 2 to 8 turns and refuses a coil whose widest
opening does not lie inside the innermost ring's span, because the coil
check measures the bottom side along a ray beside the openings.

We ran the kit's LVS deck on the generator's coils at 3, 5 and 7 turns
(``test_kit_deck_reads_ring_form``, at 6ec452e), and it read w, s, d and
nr_r exactly as drawn:

.. list-table::
   :header-rows: 1

   * - coil
     - drawn (w, s, outer)
     - read by the kit's deck
   * - line spiral, 3 turns
     - 10, 2.0, 119.5 um
     - w=10u s=2u d=51.5u nr_r=3
   * - 5 turns
     - 10, 2.0, 200 um
     - w=10u s=2u d=84u nr_r=5
   * - 7 turns
     - 10, 2.0, 258 um
     - w=10u s=2u d=94u nr_r=7

The same test runs the coil check on each, and
``test_model_resistance_follows_drawn_path`` holds the model's DC
resistance to the drawn path's count at 2, 3, 4, 5 and 7 turns.

Series resistance
-----------------

The DC resistance follows the drawn path of the ring form. The path is
taken from the centreline that ``mutual.py`` builds for the filament sum,
from the outline to the outline with the leads left out. Each square
corner counts as 0.56 square, and each TopVia2 array as 1.1 ohm over its
cuts (25 at 10 um). The line spiral has 93.84 squares of TopMetal2 and
5.44 squares of TopMetal1, which gives 0.961, 1.306 and 1.651 ohm at the
minimum, typical and maximum metal. The vias stay at their typical value
at every corner, because Section 2.14 gives limits and not corners.

The skin effect takes the form of Yue and Wong, "Physical Modeling of
Spiral Inductors on Silicon" (IEEE Trans. Electron Devices, 2000), the
section on the series resistance: R(f) / Rdc = (t / delta) / (1 - exp(-t /
delta)), 3.10 on TopMetal2 and 2.21 on TopMetal1 at 8 GHz. For the line
coil that adds dR = 2.29 ohm at 8 GHz.

Skin ladder
-----------

The model carries the skin effect in a ladder Rx || Lx in series with the
main inductance L - Lx, so that the inductance is L at low frequency and
L - Lx far above the ladder's corner. The Python model and the model file
compute the same ladder:

- The corner is at 8 GHz, the top of the band, where the ladder adds
  Rx / 2.
- Lx would be 2 dR / (2 pi 8 GHz) for the ladder to add dR at its corner.
- Lx is held to the conductor's internal inductance, because the skin
  effect only removes the inductance of the field inside the conductor.
  It is taken as a round wire's, mu0 l / (8 pi), over the drawn path on
  both layers from outline to outline (the leads left out).
- Rx = 2 pi 8 GHz Lx, which keeps the corner at 8 GHz.

A ladder Rx || Lx adds at most pi f Lx at any frequency f, whatever Rx is,
and a chain of such ladders adds at most pi f times the sum of their Lx.
So where the internal inductance holds Lx, no choice of Rx brings the
ladder up to dR, and the part of the skin loss above pi 8 GHz Lx is left
out of the model. With 3 um of TopMetal2 at typical metal that is the case
for widths below about 17 um. Because Lx is then set by the path length
alone, the ladder is the same at every metal corner, and the spread of R
at 7 GHz comes from Rdc. Below the corner the ladder's dR grows as f^2, not
as sqrt(f), so it reads low at the bottom of the band.

.. list-table::
   :header-rows: 1

   * - coil
     - path (um)
     - internal inductance (pH)
     - 2 dR / (2 pi 8 GHz) (pH)
     - Lx / L, before
     - Lx / L, now
   * - line coil, 3 turns, 10 / 2.0 um, 119.5 um
     - 1072
     - 53.6
     - 91.0
     - 8.4%
     - 5.0%
   * - kit's inductor2 default, octagon, 1 turn, 2 / 2.1 um, d = 15.48 um
     - 57.9
     - 2.90
     - 26.6
     - 76%
     - 8.2%
   * - kit's inductor3 default, octagon, 2 turns, 2 / 2.1 um, d = 25.84 um
     - 211.7
     - 10.6
     - 97.1
     - 45%
     - 4.9%

A figure below that names the figures command comes from this command,
run in the project's folder at the commit named. It prints each coil's path
length, mu0 l / (8 pi), L and the ladder's Rx and Lx, then at 1, 5, 7 and
10 GHz the one port's R and L, the series branch's L and Q with each end,
and the square coils' self-resonance with each end.

::

    .venv/bin/python -c '
    import math
    from leopard_ladder import record, spiral, stack
    layers = stack.load("sizing/stack.toml")
    coils = [spiral.Coil.from_record(record.load(path))
             for path in ("sizing/twa.record.toml", "tests/cases/record_line_110.toml")]
    coils += [spiral.Coil("octagon", 1, 2.0, 2.1, 15.48), spiral.Coil("octagon", 2, 2.0, 2.1, 25.84)]
    for coil in coils:
        model = spiral.model(coil, layers)
        length = sum(model.path.length_um.values())
        print(coil, length, spiral.MU0 * length * 1e-6 / (8 * math.pi), model.inductance, model.skin_ladder())
        ends = (None, model.ends()[0], model.ends(shielded=False)[0])
        for f in (1e9, 5e9, 7e9, 10e9):
            z, series = model.impedance(f)[0], model.series(f)[0]
            print(f / 1e9, z.real, z.imag / (2 * math.pi * f), series.imag / (2 * math.pi * f),
                  *(model.quality(f, end=end)[0] for end in ends))
        if coil.shape == "square":
            print(*(model.self_resonance(end=end) for end in ends))
    '

The tables of this section give it at 7b9cb7c (before) and at f9c7b6d
(now). For the line coil the ladder now adds 1.35 ohm at 8 GHz against the
2.29 ohm of dR. Before, Lx followed dR alone, so that on the kit's narrow
coils the ladder took most of the inductance out by the top of the band.

The kit's default inductor2 and inductor3 are read from its PCell code,
and are test cases of the ladder. Both are octagons. The Python model
takes an octagon as concentric turns with each crossing as a TopMetal1
bridge, which sets only the drawn path, so the resistance and the internal
inductance, while L comes from the modified Wheeler form for octagons. The
model file holds the square ring form only, so these coils run on the
Python model alone. The test holds L of the series branch at 1, 5 and
10 GHz within 5% of modified Wheeler. inductor2 misses at 10 GHz, where
its L is 5.02% low. Its one turn of 2 um has an internal inductance of
8.2% of L, and the ladder has taken 61% of that out at 10 GHz. The test
keeps that case as an expected failure.

.. list-table::
   :header-rows: 1

   * - coil
     - modified Wheeler (pH)
     - L, 1 GHz (pH)
     - L, 5 GHz (pH)
     - L, 10 GHz (pH)
   * - inductor2, before
     - 35.15
     - 34.74
     - 27.67
     - 18.92
   * - inductor2, now
     - 35.15
     - 35.10
     - 34.33
     - 33.38 (5.02% low, a listed miss)
   * - inductor3, before
     - 215.3
     - 213.8
     - 188.0
     - 156.1
   * - inductor3, now
     - 215.3
     - 215.1
     - 212.3
     - 208.8

Capacitances and the line model's ends
--------------------------------------

The capacitances are parallel plates without fringe fields:

- To the patterned shield, the shield is taken as a plane at the top of
  Metal1. TopMetal2 over a jumper is screened there. The drawn coil has
  10400 um^2 of TopMetal2 (796 um^2 of it over TopMetal1) and 920 um^2 of
  TopMetal1, which gives 35.8 + 6.8 = 42.6 fF, against 41.0 fF from
  Magic's flat extraction (Cells, section Line spiral).
- Without a shield, the oxide runs down to the substrate through every
  dielectric of the stack (35.6 fF), in series with the substrate's C and
  R in parallel. Yue and Wong fit the substrate's C and R per unit area to
  measurements. We estimate them from the resistivity and the permittivity
  of silicon (11.9, Sze, "Physics of Semiconductor Devices", the appendix
  on the properties of Si, Ge and GaAs) for the coil's footprint taken as a
  disc on a half space, R = rho / 4 r and C = 4 e0 e_si r, so that
  R C = rho e0 e_si. That is 1854 ohm and 28.4 fF for the line spiral at
  typical resistivity.
- Across the coil, the jumpers lie under the rings and the exit lead over
  396 um^2 at 2.8 um, 5.13 fF.

The model file used to count the crossings as w p ((n - 1) + floor((n -
1)^2 / 4)), which is 9% below the drawn area for the line coil and 21%
above it for the feed. Its ladders now take the drawn crossings, piece by
piece (section Ladder of sections), so the count is gone from the file and
its two listed misses with it.

``Model.ends()`` gives the line model its ``Substrate`` at each end. Over
the shield each end takes half the oxide capacitance. Without a shield each
end takes half the oxide and half the substrate capacitance, and twice the
substrate resistance, as in Yue and Wong's model.

Q and self-resonance
--------------------

``Model.impedance()`` gives the one port at LA with LB grounded, with the
crossing capacitance across the coil and an end's branch at LA.
``Model.quality()`` and ``Model.self_resonance()`` follow from it. At
typical metal the line spiral has (figures command at f9c7b6d):

.. list-table::
   :header-rows: 1

   * - frequency (GHz)
     - R (ohm)
     - L (nH)
     - Q, coil only
     - Q, shield end
     - Q, substrate end
   * - 1
     - 1.35
     - 1.080
     - 5.03
     - 5.03
     - 5.03
   * - 5
     - 2.09
     - 1.072
     - 16.14
     - 15.78
     - 15.34
   * - 7
     - 2.53
     - 1.069
     - 18.60
     - 17.78
     - 17.08

The self-resonance is 69 GHz with the crossing capacitance alone, 30.5 GHz
with half the shield capacitance at LA, and 43 GHz with the substrate end.

The skin ladder's bound changed the line coil's figures as below (coil
only, at typical metal, figures command at 7b9cb7c and at f9c7b6d). The
resistance at 7 GHz fell by 25%, and Q at 5 GHz rose by 27%.

.. list-table::
   :header-rows: 1

   * - figure
     - before, 7b9cb7c
     - now, f9c7b6d
   * - L, 1 GHz (nH)
     - 1.0796
     - 1.0802
   * - R, 7 GHz (ohm)
     - 3.358
     - 2.527
   * - L, 7 GHz (nH)
     - 1.0522
     - 1.0688
   * - Q, 5 GHz
     - 12.73
     - 16.14

Spiral sizing
-------------

``leopard-ladder spirals`` (``leopard_ladder/sizing.py``) picks both
spirals from the targets in ``sizing/spirals.toml`` with this model, at
typical metal and over the shield.

The line coil is the square ring-form coil of best Q at 5 GHz among those
whose modified Wheeler inductance lies within 2% of 1.08 nH, whose outer
size is at most 120 um (ten coils on a 160 um pitch), and whose
self-resonance lies above 16 GHz, twice the top of the band. The search
takes 2 to 8 turns (what the generator draws), widths of 4 to 16 um in
0.5 um steps and spaces of 2.0 to 4.0 um in 0.5 um steps. For each it
finds the outer size on a 0.5 um grid nearest the target, and skips a coil
whose jumpers and exit lead don't fit. Ties go to the smaller coil. With
``--record`` the pick is written into the sizing record, which the layout
and the schematic read, so the drawn coil is the sized one, and a test
holds the record to the pick.

The feed is the coil of least DC resistance whose inductance is at least
9.1 nH (7 nH for S22 of -6 dB at 1 GHz, with 30% margin) and whose
impedance from the output node, with its supply end at AC ground, stays
above 56 ohm from 1 to 8 GHz (43 ohm with the same margin). It was sized
first as the model's octagonal coil with one underpass, because the ring
form stopped at 4 turns. An octagonal feed beside square line coils can't
share the one inductor2 model that the kit's deck allows, so it is now
sized in the ring form, square, 2 to 8 turns, 6 to 20 um wide and 2.0 to
3.0 um space, with the same targets. Its IR drop is given at 78.5 mA, the
80 mA row less the replica bias (8 fingers at 0.1875 mA).

``leopard-ladder spirals`` at 6c3f2c9 gives the line coil of before and the
feed below. The octagonal pick is from the same command at f9c7b6d.

.. list-table::
   :header-rows: 1

   * - figure
     - line coil
     - feed, ring form (now)
     - feed, octagon (before)
   * - geometry
     - square, 3 turns, 10 um wide, 2.0 um space, 119.5 um outer
     - square, 6 turns, 11 um wide, 2.0 um space, 260 um outer
     - octagon, 7 turns, 10 um wide, 2.0 um space, 258 um outer
   * - coils that met every bound
     - 71
     - 48
     - 40
   * - L, modified Wheeler / current sheet (nH)
     - 1.081 / 1.070
     - 9.12 / 9.03
     - 9.19 / 9.47
   * - R at DC, typical (maximum) (ohm)
     - 1.31 (1.65)
     - 4.95 (6.34)
     - 5.09 (6.51)
   * - Q at 5 GHz over the shield
     - 15.78
     -
     -
   * - self-resonance over the shield (GHz)
     - 30.5
     - 4.96
     - 5.79
   * - lowest abs(Z) from 1 to 8 GHz (ohm)
     -
     - 60.0
     - 59.7
   * - IR drop, typical (maximum) (V)
     -
     - 0.389 (0.498) at 78.5 mA
     - 0.305 (0.391) at 60 mA

The first cut of the line coil (8 um wide, 2.5 um space, 110 um) has
Q = 14.05 at 5 GHz over the shield (figures command at f9c7b6d). The
square feed has 3% less DC resistance than the octagon and fills its
260 um, and it resonates at 5.0 GHz, inside the band. Its lowest
impedance in the band is at 1 GHz. At 78.5 mA its drop is 0.39 V at
typical and 0.50 V at the maximum sheet resistance, against the plan's
estimate of 0.29 and 0.48 V at 60 mA.

Feed spiral
-----------

``feed_spiral`` is drawn by the same generator as the line spiral, from
``spiral.feed`` in the sizing record, over the same patterned shield, and
it is extracted the same way (``build/own_extract/feed_spiral.spice``):
the coil as the inductor2 device, with Magic's capacitance to the shield
written at the nodes of its ladder (section Ladder of sections). drc, lvs
and pex pass in ``signoff run``, and the coil check and the layout check
run on it in ``make coils`` and ``make layouts``. The bench ``benches/feed_sp.sp``
prints the series branch's L, R and Q at 1 and 5 GHz, the self-resonance of
the one port with LB grounded, its lowest abs(Z) from 1 to 8 GHz and the
DC resistance. Stretch rows record them, and goals hold the inductance to
at least 9.1 nH, the band impedance to at least 56 ohm and the DC
resistance to at most 6.5 ohm.

The table below is of the single pi section that the model file held
before the ladder. The tool's figures are from the figures command
(``tools/spiral_figures.py`` at 63cb6f0) and the bench's from ``signoff
sim signoff/twa.toml feed_sp --corner tt,ss,ff`` at 63cb6f0. The bench's
figures on the ladder follow the table.

.. list-table::
   :header-rows: 1

   * - figure
     - tool, typical metal
     - bench tt
     - bench ss
     - bench ff
   * - L at 1 GHz, series branch (nH)
     - 9.183 (9.120 without the crossing)
     - 9.183
     - 9.183
     - 9.183
   * - R at 1 GHz, series branch (ohm)
     - 5.203
     - 5.203
     - 6.612
     - 3.795
   * - Q at 1 GHz, series branch
     - 11.09
     - 11.09
     - 8.73
     - 15.21
   * - L at 5 GHz, series branch (nH)
     - 11.07
     - 11.07
     - 11.07
     - 11.07
   * - Q at 5 GHz, series branch
     - 28.5
     - 28.5
     - 24.4
     - 34.4
   * - self-resonance (GHz)
     - 4.960
     - 4.984
     - 4.984
     - 4.984
   * - lowest abs(Z) from 1 to 8 GHz (ohm)
     - 59.96
     - 59.93
     - 60.08
     - 59.82
   * - R at DC (ohm)
     - 4.951 (3.563 minimum, 6.339 maximum)
     - 4.951
     - 6.339
     - 3.564

The figures agree where they should and differ for these reasons:

- The series branch holds the model file's crossing capacitance across the
  coil, 20.4 fF from its formula w p ((n - 1) + floor((n - 1)^2 / 4)) at
  1573 um^2. At 5 GHz, near the resonance, it lifts L from 9.06 to
  11.07 nH and Q from 34.9 to 28.5 against the coil alone, so those two
  figures are of the branch and not of the winding. The drawn coil has
  1298 um^2 of jumper under TopMetal2, 21% less than the formula, because
  the jumpers of the stepped form cross fewer ring ends than the formula
  counts. The formula's count for the line coil is a listed miss already.
- The bench's self-resonance is 0.5% above the tool's, because Magic
  finds 184 fF from the drawn coil to the shield where the tool's plates
  give 193 fF.
- The DC resistance is the model's at each metal corner, and the coil
  check counts 4.967 ohm on the drawn path, of which 0.016 ohm is the
  leads that the model leaves out (0.3%).

With the ladder, and with Magic's capacitance to the shield written at its
nodes (section Ladder of sections), signoff runs the same bench on the
signed-off netlist. The bench's figures are from ``signoff sim
signoff/twa.toml feed_sp --corner tt,ss,ff`` at 64d0614. The tool's are
of the feed's ladder with its capacitance to the shield scaled to Magic's
total, at typical metal (``tools/ladder_figures.py`` at d01d73f).

.. list-table::
   :header-rows: 1

   * - figure
     - tool, typical metal
     - bench tt
     - bench ss
     - bench ff
   * - L at 1 GHz, -1 / Y12 (nH)
     - 9.0517
     - 9.0517
     - 9.0521
     - 9.0515
   * - R at 1 GHz, -1 / Y12 (ohm)
     - 5.0519
     - 5.0519
     - 6.4191
     - 3.6846
   * - Q at 1 GHz, -1 / Y12
     - 11.258
     - 11.258
     - 8.8604
     - 15.435
   * - L at 5 GHz, -1 / Y12 (nH)
     - 7.5492
     - 7.5492
     - 7.5497
     - 7.5487
   * - self-resonance (GHz)
     - 6.0754
     - 6.0752
     - 6.0747
     - 6.0757
   * - lowest abs(Z) from 1 to 8 GHz (ohm)
     - 59.027
     - 59.027
     - 59.171
     - 58.917
   * - R at DC (ohm)
     - 4.9513
     - 4.9513
     - 6.3391
     - 3.5635

The tool and the bench agree to the digits that signoff prints, except the
self-resonance, which the bench interpolates on its 50 MHz grid. The
script's figures at maximum and minimum metal equal the bench's at ss and
ff in the same way, and so do its line coil figures (Cells note, section
Line spiral). The ladder's capacitance in the middle of the winding lowers
-1 / Y12 by about omega^2 L1 L2 C, so the bench reads the feed's series
inductance at 1 GHz as 9.052 nH, under the goal of 9.1 nH, although the
coil's inductance is still the closed form's 9.12 nH. The spiral sizing
judges the feed by its pi section, which does not show this. The goal's
row stays open in ``signoff/pending``, and the sizing search must pick the
feed by its ladder. The band impedance and the DC resistance hold their
goals.

The feed's self-resonance at 6.08 GHz lies inside the band. Above it the
feed is capacitive, and its impedance stays above 56 ohm up to 8 GHz. The
output node sees its capacitance at the top of the band, which moves S22
near 8 GHz (section Ladder of sections).

Ladder of sections
------------------

A single pi section puts half of the coil's capacitance to the shield at
each end. With the feed's supply end at AC ground the turn voltages fall
along the winding, so the output node sees less than that half. The model
file and the tool (``leopard_ladder/winding.py``) therefore give every coil
as a ladder of 8 sections of equal metal length from LA to LB. The count
is fixed because one inductor2 subcircuit serves every coil and a SPICE
subcircuit can't change its element count with nr_r.

- Each section holds the squares and via arrays of its part of the drawn
  path, and its part of the skin ladder (Rx || Lx) by length. The sections
  add up to the model's DC resistance at every metal corner.
- The sections' inductance matrix comes from the filament sums over the
  drawn centreline (the same Greenhouse sums as ``mutual.py``), and it is
  scaled so that it sums to the closed form. The filament sums give
  0.979 nH for the line coil and 8.60 nH for the feed against 1.081 and
  9.12 nH by modified Wheeler, so they only share the total out.
- Every pair of sections is coupled by its mutual inductance (K elements
  in the model file). We first gave each section only its share of the
  whole (its row of the matrix) with no coupling between sections. That
  ladder puts the feed at -j286 ohm at 8 GHz, as the pi section does,
  against -j509 ohm of the segmented calculation below, because near the
  resonance the current varies along the winding and only the mutual terms
  carry that.
- The capacitance to the shield is shared out along the path by each
  piece's metal area over its depth and scaled to the model's total (42.6
  and 193.5 fF). The jumpers' capacitance to the TopMetal2 above them is
  taken from the drawn overlaps away from the via landings, which come to
  the drawn 396 and 1298 um^2 (5.13 and 16.83 fF). The side walls of
  neighbouring rings face each other as parallel plates, 3 um tall and
  2 um apart at er = 4.1 (0.0545 fF per um, no fringe), 29.7 fF for the
  line coil and 176.6 fF for the feed.
- Each capacitance goes to the two ladder nodes nearest its place in
  linear shares. Side-wall capacitance whose two ends fall on one node is
  left out (none for the line coil, 12.45 fF of the feed's 176.6 fF).

The model file writes one ladder for each of the record's two coils inside
an ``.if`` on w, s, d and nr_r, from the tool's numbers, and the subcircuit
keeps its closed forms for the totals. A call with another geometry stops
ngspice on an unknown model. The tests hold the file's ladder to the
tool's at 1, 5 and 7 GHz and at DC within 1e-4 for both coils, the first
cut's coil and a 2-turn coil of 20 um, each with a file written for its
record where it is not the record's.

Extraction
~~~~~~~~~~

Magic's flat extraction of a drawn coil gives one total from the coil to
VSS (41.0 fF for the line coil and 184.0 fF for the feed), because the
coil's own metal shorts LA to LB. The project's own extraction
(``spiral::own_netlist`` in ``layout/spiral.tcl``) writes that total into
the netlist once, as follows:

- The coil is the inductor2 device of the pin-only extraction view, called
  with ``cshield=0``. The model then leaves its own capacitors to the
  shield out of the ladder and keeps the crossings and the side walls,
  which a flat extraction can't see.
- Magic's total is written as nine capacitors to VSS at the ladder's nodes,
  in the proportions of the capacitors left out, which the script reads
  from the model file after checking that its ladder is of the extracted
  coil's w, s, d and nr_r.
- An inner node is named as ngspice flattens the device, so
  ``Xinductor2_0.n1`` is the ladder's n1.

The capacitance to the shield therefore comes from the layout, and signoff
takes both netlists in pex (40.99 and 184.0 fF of wiring) and runs the
coils' benches on them at tt, ss and ff. ngspice keeps a capacitor whose
node the ladder lacks on a node of its own and gives no warning, so the
tests run each netlist (figures from the helpers of
``tests/test_winding.py`` run at 64d0614):

- At 10 MHz, with LA and LB driven together, each netlist holds Magic's
  total within 1% (40.99 and 184.02 fF). Without ``cshield=0`` it holds
  83.6 and 377.5 fF, and fails.
- With LB grounded, each netlist's impedance at 1, 5 and 8 GHz equals the
  tool's ladder with its capacitance to the shield scaled to Magic's
  total within 1e-3 (9e-7 and 6e-7 found). The feed's netlist with
  Magic's total split between its two pins misses by 248% at its worst
  point, and with the inner nodes misnamed by 253%.

With Magic's total in place of the plates' 193.5 fF, the feed's ladder
resonates at 6.08 GHz instead of 5.94 GHz, and reads 25.7 - j551.3 ohm at
8 GHz instead of 21.7 - j494.1 ohm (``test_feed_figures_with_magics_capacitance``).
The tool's amplifier cases keep the plates' capacitance, 5% above the
extracted feed's, so their S22 near 8 GHz is of a feed that resonates
2% lower than the signed-off one.

Segmented calculation
~~~~~~~~~~~~~~~~~~~~~

The second calculation cuts the path into about 200 straight pieces (226
for the line coil and 252 for the feed, with the cuts at the corners) and
keeps every piece's mutual inductance to every other from the filament
sums, scaled to the closed form as in the ladder. Each piece's capacitance
to the shield and each capacitance between pieces is split between the
two ends of its own piece. It shares the element values with the ladder
and differs in where the inductance and the capacitance sit. The side
walls' fringe is not known, so it is run with their capacitance at 0, 1
and 2 times the parallel plates.

The figures below are from ``tools/ladder_figures.py`` at 158085d, each
coil with LB grounded at typical metal.

.. list-table::
   :header-rows: 1

   * - coil, model
     - self-resonance (GHz)
     - Z at 8 GHz (ohm)
     - Z at 16 GHz (ohm)
     - lowest abs(Z), 10 to 20 GHz
   * - line, pi section
     - 30.48
     - 3.1 + j57.0
     - 6.6 + j144.3
     - 74.0 ohm at 10 GHz
   * - line, ladder
     - 34.94
     - 2.9 + j55.8
     - 5.5 + j130.5
     - 71.5 ohm at 10 GHz
   * - line, segmented, side walls 0 / 1 / 2
     - 38.77 / 35.01 / 32.02
     - j55.1 / j55.8 / j56.4
     - j123.8 / j130.2 / j137.4
     - 70.2 / 71.5 / 72.8 ohm at 10 GHz
   * - feed, pi section
     - 4.96
     - 4.2 - j285.6
     - 0.2 - j97.0
     - 74.7 ohm at 20 GHz
   * - feed, ladder
     - 5.94
     - 21.7 - j494.1
     - 11.5 - j20.2
     - 13.6 ohm at 16.5 GHz
   * - feed, segmented, side walls 0 / 1 / 2
     - 6.21 / 5.99 / 5.78
     - 31.5 - j597.5 / 23.0 - j509.3 / 17.6 - j443.1
     - 6.4 - j51.6 / 10.4 - j24.5 / 30.3 + j40.4
     - 8.0 / 12.6 / 19.6 ohm at 18.15 / 16.65 / 15.40 GHz

The ladder and the segmented calculation (side walls at 1) agree within
0.8% in self-resonance and 3.0% in abs(Z) at 8 GHz for the feed, and the
ladder holds the winding's series resonance near 16.5 GHz, which no pi
section can. The pi section is 17% low in self-resonance and 44% low in
abs(Z) at 8 GHz for the feed. At 1 GHz the ladder and the pi section agree
within 1.4% for the feed (59.10 against 59.96 ohm) and 0.1% for the line
coil, which the tests hold to 2%. The tests hold the ladder to the
segmented calculation within 5% in self-resonance and 20% in abs(Z) at
8 GHz, and show that the pi section fails both bounds on the feed.

In the amplifier's network solve (four stages, the extracted cell set at
every corner and supply, the passives at their corners,
``tools/ladder_figures.py`` at 158085d) the feed's capacitance moves S22
as follows. The worst S22 from 1 to 8 GHz was -8.08 dB at ss and 2.97 V
with pi sections and 50 ohm and 10 pF at every corner (Amplifier network
note at 8cdb4f2).

.. list-table::
   :header-rows: 1

   * - coils
     - S22 at 8 GHz (dB)
     - worst S22, 1 to 8 GHz (dB)
   * - pi sections
     - -8.03 (ss, 2.97 V) to -8.64 (ff, 3.63 V)
     - -7.86 (ss, 2.97 V)
   * - ladders
     - -7.59 (ss, 2.97 V) to -7.77 (ff, 3.63 V)
     - -7.45 (ss, 2.97 V)

Model file
----------

``leopard-ladder spiral-model`` fills ``models/spiral.lib.in`` from
``sizing/stack.toml`` and the sizing record and writes
``models/spiral.lib``, which must not be edited. The subcircuit keeps the
name, ports and parameters that the kit's LVS deck reads (inductor2 with
w, s, d and nr_r). The header keeps the reasoning of the hand-written file,
with its figures computed for the record's line spiral and the feed's
path, length and resistance. The writer refuses the record if the
subcircuit's own count of either coil's path (its lengths on both layers
and its corners) differs from the drawn centreline. The writer leaves ``models/spiral.lib`` as it is when the new
text is the same, so that make does not rebuild what reads it, and it says
whether it wrote the file or left it unchanged. A template that is not
UTF-8 text is refused with its name.

The hand-written file was worked out for the first cut's coil (3 turns of
8 um at 2.5 um in 110 um). For that coil the generated file differs from it
in these points:

- mu0 and e0 carry nine digits (1.25663706e-06 and 8.85418782e-12, against
  1.25664e-6 and 8.854e-12).
- rsh_rsil above res_typ is mapped from typical to maximum metal and below
  it from typical to minimum. The hand file used one linear map, which
  gives the same values because both spreads are symmetric.
- The header's oxide figure counts the leads to the cell edge (7876 um^2
  of TopMetal2, 32.2 fF) where the hand file counted them to the IND edge
  (7844 um^2, 32.0 fF), because Magic extracts the whole cell.
- The skin ladder's Lx is held to the internal inductance, 50.6 pH for
  this coil against the hand file's 108.6 pH, and Rx follows Lx with the
  corner kept at 8 GHz.

The hand file gives 1.078630 nH at 1 GHz, 1.621497 ohm at DC and
4.04129 ohm at 7 GHz at res_typ in ngspice. The generated file agrees with
it at 1 GHz and at DC. At 7 GHz its skin ladder adds 0.466 times as much,
and the test holds the Python pi section's R at 7 GHz to the hand file's
ladder scaled by that ratio. The hand file held no capacitance to the
shield, and the generated file's ladders do, so the generated file's R at
7 GHz is held to the tool's ladder instead.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - bound
     - test
   * - ``sizing/stack.toml`` and ``models/spiral.lib`` are current
     - equal text
     - ``test_stack_file_is_current``, ``test_model_file_is_current``
   * - writer leaves an unchanged file and its time, refuses a template
       with a Latin-1 byte
     - equal time, SpiralError naming the file
     - ``test_unchanged_model_file_keeps_its_time``,
       ``test_template_that_is_not_utf8``
   * - generated file against the hand file, ngspice at res_typ, first
       cut's coil (L at 1 GHz and DC, and R at 7 GHz against the hand
       file's scaled ladder)
     - 0.5%
     - ``test_generated_file_matches_the_hand_file``
   * - tool's ladder against the SPICE file (L at 1 GHz, R at 7 GHz, Q at
       5 GHz, R at DC), the record's two coils and the first cut's (skin
       ladder held by the internal inductance) and a 2-turn coil of 20 um
       (below it)
     - 1e-4
     - ``test_python_ladder_against_spice``
   * - the model file refuses a coil that the record does not hold
     - ngspice error
     - ``test_model_file_refuses_a_coil_that_the_record_does_not_hold``
   * - ladder's sections against the model's totals (R at each metal
       corner, L, shield capacitance) and the drawn crossings
     - 1e-9
     - ``test_sections_add_up_to_the_model``,
       ``test_crossings_of_the_pieces_are_the_drawn_crossings``
   * - ladder against the pi section, abs(Z) at 1 GHz, both coils
     - 2%
     - ``test_ladder_against_pi_at_1ghz``
   * - ladder against the segmented calculation, self-resonance and
       abs(Z) at 8 GHz, both coils; the pi section fails both on the feed
     - 5% and 20%
     - ``test_ladder_against_segmented_calculation``,
       ``test_pi_section_misses_the_segmented_feed``
   * - each coil's capacitance to VSS in the signed-off netlist against
       Magic's total, and with the model's own put back (cshield=1)
     - 1%
     - ``test_signed_off_netlist_holds_magics_capacitance_once``
   * - the signed-off netlist's capacitors against the shares of the
       tool's ladder, both coils
     - 1e-5
     - ``test_signed_off_netlist_shares_magics_capacitance_as_the_ladder``
   * - the signed-off netlist's impedance at 1, 5 and 8 GHz against the
       tool's ladder with Magic's total, both coils; the feed with Magic's
       total at its pins or with misnamed nodes fails by 10 times the bound
     - 1e-3
     - ``test_signed_off_netlist_against_the_ladder``,
       ``test_feed_netlist_placed_otherwise_misses_the_ladder``
   * - the own netlist's writer refuses a model file with another coil's
       ladder, none, no capacitors to VSS or a garbled value, and a
       missing one
     - Magic exits with 1
     - ``test_own_netlist_refuses_a_model_file_without_the_coils_ladder``
   * - skin ladder's Lx at most mu0 l / (8 pi) of the drawn path, five
       coils
     - 1e-12
     - ``test_skin_ladder_within_internal_inductance``
   * - skin ladder with the wanted Lx 1 ppm below and 1 ppm above the
       internal inductance, and a garbled input
     - 1e-12
     - ``test_skin_ladder_just_inside_and_past_the_bound``,
       ``test_skin_ladder_refuses_a_garbled_input``
   * - internal inductance of the kit's inductor2 against a hand
       calculation (2.896 pH)
     - 0.001 pH
     - ``test_internal_inductance_by_hand``
   * - L of the kit's default inductor2 and inductor3 at 1, 5 and 10 GHz
       against modified Wheeler (inductor2 at 10 GHz a listed miss)
     - 5%
     - ``test_kit_default_inductance_follows_wheeler``
   * - modified Wheeler against current sheet
     - 3%
     - ``test_closed_forms_agree``
   * - kit's inductor3 estimate, L
     - 5%
     - ``test_kit_inductor3_estimate``
   * - oxide capacitance against a hand calculation
     - 0.2%
     - ``test_oxide_capacitance_by_hand``
   * - oxide capacitance against Magic, built coil (41.0 fF)
     - 8%
     - ``test_oxide_capacitance_against_magic``
   * - Magic's extraction of the first cut's coil, drawn by the test
     - 31.0 fF within 0.05 fF
     - ``test_oxide_capacitance_against_magic_for_the_first_cut``

The hand calculations of the tests (closed forms, oxide, crossing and
substrate capacitance, Q well below the skin corner) are worked out for the
first cut's coil, which a copy of the sizing record among the test cases
keeps. The checks of the built coil and of the model file follow the
record. The tests' ngspice runs of the spiral model and of the gain cell's
views go through the tool's runner, which fails a run on an error line in
its output as well as on its exit status. A test of each of their helpers
feeds it a dropped element line and a .control command on a vector that
does not exist.

The kit's default inductor3 (2 turns of 2 um at 2.1 um, d = 25.84 um) has
a PCell estimate of 221.5 pH and 1.386 ohm. Our octagonal model gives
215.3 pH (Wheeler) and 214.0 pH (current sheet), 2.8% and 3.4% below it.
The estimate's resistance is above our coil's metal (1.18 ohm) and below
the same metal with the PCell's two TopMetal1 leads (1.85 ohm). At 2 um
width the PCell draws a single TopVia2 cut at each end of the crossing,
2.2 ohm in all at the typical 1.1 ohm a cut, so the estimate leaves the
vias out. Our model of that coil gives 3.38 ohm at DC.
