Cells
=====

The amplifier is built from two central cells, the cascode gain cell and the
TopMetal2 line spiral, and the gain cells take their bias from a cascoded
replica. Their sizes come from the sizing record
(``sizing/twa.record.toml``), which writes the schematics and the Tcl sizes
that the Magic scripts read.

Gain cell
---------

The cell is one cascode stage:

.. list-table::
   :header-rows: 1

   * - device
     - size
     - role
   * - sg13_lv_nmos
     - 200 um in 80 fingers of 2.5 um, L = 0.13 um
     - common source
   * - sg13_hv_nmos
     - 400 um in 80 fingers of 5 um, L = 0.45 um
     - cascode
   * - rsil
     - w = 5 um, l = 1 um, 3.19 ohm at res_typ
     - series gate resistor (damping, DR3)
   * - cap_cmim
     - 40 x 40 um, 2.41 pF at cap_typ
     - RF ground of the cascode gate

The resistor and capacitor values are ngspice's for the schematic's two
elements alone (``.venv/bin/python tools/cell_figures.py`` at 55dc79b,
called the cell figures script below).

The cell is closed by a ptap guard ring on VSS, and its ports (G, D, VG2,
VSS) are labelled in metal in the top cell.

Magic writes one device for every gate stripe, so the extracted cell holds
80 sg13_lv_nmos of 2.5 um and 80 sg13_hv_nmos of 5 um, each with
pre_layout = 0. The schematic netlists both transistors the same way, as
xschem instance vectors of one single-finger device each, written from the
record's total width and finger count. The kit's hv card adds a fixed
35 ohm of gate resistance to every instance, so a single 80-finger cascode
would put about 35 ohm at the cascode gate, against 0.70 ohm for the 80
devices that the layout has (see the gate resistance below). The
schematic's devices also carry pre_layout = 0, because the kit's
pre-layout estimate of parasitics is made per instance. Over 80 instances
it put the input capacitance at 494 fF against 416 fF extracted, while
the devices alone give 380 fF and the extracted wiring adds the rest
(C in at 1 GHz of the cell bench at tt, the 494 fF on the schematic with
pre_layout = 1 from the cell figures script at 826daa9, the others from
the signoff runs below).

Layout
~~~~~~

``layout/gain_cell.tcl`` draws the cell from the record. The
common-source row lies at the bottom with its gate contacts below it,
and the cascode row above it with its gate contacts at the top. The
cascode node is a Metal1 and Metal2 bus between the rows, the drain is a
Metal3 to Metal5 plane over the cascode row with a TopMetal1 strap to the
top edge, and the VG2 rail runs along the top of the cascode row to a
stack at its left end, which joins the MIM's top plate.

The drain is kept away from the cascode node, because their coupling
turns the cell's output conductance negative. With a capacitance Cdm
between them, a cascode node loaded by Cm and a cascode of
transconductance gm2, the output gains a conductance of about
-omega^2 Cm Cdm / gm2, of the order of -1 mS at 7 GHz for 74 fF. The
layout therefore has:

- cascode-node strips of Metal1 only, in both rows. The generator's other
  strips (VSS in the common-source row, D in the cascode row) carry Via1
  and Metal2.
- a VG2 Metal1 strip over every cascode gate, between the drain strip and
  the cascode-node strip beside it, and a VG2 Metal2 strip over every
  cascode-node strip, under the drain plane. Both join the VG2 rail.
- a drain plane that stops 0.3 um inside the cascode diffusion's lower
  edge, clear of the cascode-node bus.
- a VG2 rail of Metal1 to Metal4, the upper two 4.9 um tall, so that the
  far cascode gates sit close to the MIM. It stays under 5 um, where the
  wide-metal spacing to the drain plane (M3.f, M4.f) would apply.

Every source strip of the common-source row has its Via2 onto a VSS plane
of Metal3 to Metal5 over the row, which reaches the cell's bottom edge and
its VSS pin about 5 um below the row.

The capacitance between nets of the ``signoff extract`` netlist, summed
over each pair of nets, is below (cell figures script at 18580a6 for the
layout before this revision, and at b2a18ff for the layout of 46d737e).

.. list-table:: Extracted capacitance between nets (fF)
   :header-rows: 1

   * - nets
     - before
     - after
   * - D, cascode node
     - 74.1
     - 6.8
   * - D, VG2
     - 26.3
     - 171.9
   * - D, VSS
     - 29.2
     - 23.0
   * - cascode node, VSS
     - 81.7
     - 48.0
   * - cascode node, VG2
     - 17.2
     - 89.0
   * - VG2, VSS
     - 39.1
     - 57.9

The Metal1-only cascode-node strips and the shorter drain plane alone take
D to the cascode node from 74 fF to 36 fF, and the VG2 shield takes it to
7 fF (``signoff extract`` of the layout with and without the shield, the
second being the fault ``cell_shield_removed``). The shield moves most of
the drain's coupling to VG2, which is an AC ground, so the cell's Cds at
1 GHz rises from 197 fF to 317 fF (tt, 3.3 V, the record's density,
``leopard-ladder cell --corner tt --vdd 3.3 --cases
tests/cases/cell_extracted`` on the extracted set of 12504e8, taken on
the old layout, and of b2a18ff). The drain line takes it in place of part
of Cx.

Re Y22 at 7 GHz has a stretch row and a goal that hold it above zero at
every corner, and the fault ``cell_shield_removed`` draws the cell
without the shield. The figures are below.

.. list-table:: Re Y22 at 7 GHz (mS)
   :header-rows: 1

   * - cell
     - tt
     - ss
     - ff
   * - layout of 18580a6, cell bench
     - -1.089
     - -1.092
     - -1.095
   * - without the shield, cell bench
     - -0.299
     - -0.289
     - -0.313
   * - layout of 46d737e, cell bench
     - 0.297
     - 0.320
     - 0.276
   * - layout of 46d737e, on the replica bias at 3.3 V
     - 1.004
     - 0.947
     - 1.069

The cell bench rows are ``signoff sim signoff/twa.toml cell_sp --corner
tt,ss,ff`` with the bench of 46d737e, on the layout script of 18580a6, on
that of 46d737e with the fault's patch, and on that of 46d737e. The last
row is the extracted set of the tool (``make cells`` at 95ae79a, the cell on
the extracted replica) at the record's density. Over all 27 of its cases
Re Y22 at 7 GHz lies between 0.92 and 1.18 mS and stays positive from 0.1
to 20 GHz, where the set taken on the old layout (12504e8) had -0.81 to
-0.49 mS at 7 GHz.

The tool's figure is about three times the bench's, because the two hold
VG2 differently. With VG2 held by 1 F, the tool's bench gives 0.298 mS,
the cell bench's figure to within 1 uS (cell figures script at 95ae79a).
The cell bench drives VG2 from an ideal source. The
tool's set feeds it from the replica bias, so VG2 is held only by the
cell's 2.4 pF MIM, and the drain's 172 fF to VG2 moves the cascode gate
with the drain. Through the cascode, that adds a conductance of about
gm2 (Cdg / Cmim) omega^2 Cm^2 / (gm2^2 + omega^2 Cm^2), which is positive.
The amplifier feeds VG2 from the replica as the tool's set does, so the
bench's figure is the more cautious of the two, and the goal is set on it.

Bench
~~~~~

``benches/cell_sp.sp`` biases the cell at the record's drain current and
prints its small-signal figures from 1 to 12 GHz. The bench finds the gate
voltage for 15 mA by bisection in a fixed 40 steps, so that the cell is
measured at exactly the record's current, holds the cascode gate at 2.0 V,
feeds the drain from VDD through 1 mH and couples the 50 ohm ports through
1 F. These ideal elements are in the bench only. The cell on its replica
bias has a bench of its own (section Replica bias). The figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``id_ma``, ``vgs_v``, ``vmid_v``
     - drain current, gate voltage and cascode node at bias
   * - ``gm_1ghz_ms``
     - Re Y21 at 1 GHz
   * - ``gm_7ghz_ms``
     - abs Y21 at 7 GHz
   * - ``cin_1ghz_ff``, ``cin_7ghz_ff``
     - Im Y11 / omega
   * - ``y12_12ghz_ms``
     - abs Y12 at 12 GHz, near the lines' cutoff
   * - ``re_y22_7ghz_ms``
     - Re Y22 at 7 GHz, the output conductance that the cell puts on the
       drain line
   * - ``finger_resistance_ohm``
     - hand estimate of the common-source finger resistance (see below)
   * - ``gate_loss_7ghz_mnp``
     - Re Yin Z0 / 2 at 7 GHz, the loss that one cell adds to a 50 ohm
       gate line, in millinepers per section
   * - ``gate_loss_fingers_7ghz_mnp``
     - the same with the finger resistance in series at the gate

Results
~~~~~~~

The runs below are ``signoff sim signoff/twa.toml cell_sp --corner
tt,ss,ff`` at 826daa9 on the extracted netlist, which is what ``signoff
run`` simulates, and the same with ``--schematic``. All are at 3.3 V and
27 C. The cell figures script runs the same bench through the tool's
ngspice runner, and on these two netlists it prints the same figures to
the five digits shown. The schematic's figures other than Re Y22 are
also those of its runs at b6d0b74, since the layout revision of 46d737e
left the schematic as it was.

.. list-table:: Extracted cell
   :header-rows: 1

   * - corner
     - Vgs (V)
     - cascode node (V)
     - Re Y21, 1 GHz (mS)
     - abs Y21, 7 GHz (mS)
     - C in, 1 GHz (fF)
     - C in, 7 GHz (fF)
     - Re Y22, 7 GHz (mS)
     - gate loss, 7 GHz (mNp)
     - with fingers (mNp)
   * - tt
     - 0.748
     - 0.784
     - 86.0
     - 78.8
     - 416
     - 384
     - 0.297
     - 99.1
     - 104.2
   * - ss
     - 0.809
     - 0.710
     - 82.6
     - 75.1
     - 414
     - 380
     - 0.320
     - 100.7
     - 105.7
   * - ff
     - 0.684
     - 0.857
     - 88.8
     - 81.7
     - 419
     - 389
     - 0.276
     - 97.7
     - 102.9

.. list-table:: Schematic
   :header-rows: 1

   * - corner
     - Vgs (V)
     - cascode node (V)
     - Re Y21, 1 GHz (mS)
     - abs Y21, 7 GHz (mS)
     - C in, 1 GHz (fF)
     - C in, 7 GHz (fF)
     - Re Y22, 7 GHz (mS)
     - gate loss, 7 GHz (mNp)
     - with fingers (mNp)
   * - tt
     - 0.745
     - 0.784
     - 87.7
     - 81.7
     - 380
     - 355
     - 0.506
     - 80.6
     - 85.0
   * - ss
     - 0.806
     - 0.710
     - 84.2
     - 77.8
     - 378
     - 351
     - 0.553
     - 82.2
     - 86.5
   * - ff
     - 0.681
     - 0.857
     - 90.6
     - 84.8
     - 383
     - 360
     - 0.462
     - 79.1
     - 83.7

The reverse transfer at 12 GHz, where the lines approach cutoff, is below.
The single-instance column is the same bench on the kept copy of that
schematic (``tests/cases/gain_cell_single_instance.sch``, the schematic of
6654007, the commit before the split), run by the cell figures script at
826daa9. Its gate loss at 7 GHz is -3.0, 3.8 and -9.2 mNp at tt, ss and
ff. The other two columns are the signoff runs above.

.. list-table:: abs Y12 at 12 GHz (mS)
   :header-rows: 1

   * - corner
     - schematic, one cascode instance
     - schematic, one device per finger
     - extracted
   * - tt
     - 1.56
     - 0.124
     - 0.222
   * - ss
     - 1.52
     - 0.118
     - 0.218
   * - ff
     - 1.62
     - 0.131
     - 0.226

The runs show the following:

- ss is the lowest gm, as the plan expects, with abs Y21 at 7 GHz of
  75.1 mS against 78.8 mS at tt. The supply was not varied here, because
  the cascode gate is held at a fixed 2.0 V. The supply corners (2.97 and
  3.63 V) come with the replica bias and the cell extraction of the tool.
- The cascode node stays between 0.71 and 0.86 V, inside the cell's own
  rows of 0.5 to 1.5 V.
- Re Y21 at 1 GHz agrees between the views within 2.1%, and abs Y21 at
  7 GHz within 3.8%, the schematic being higher. The schematic holds no
  wiring, so its input capacitance is 9% below the extracted cell's and
  its gate loss 19% below. With the extracted netlist's capacitance
  between nets added to it, the schematic comes within 3.2% of the
  extracted Y11 (see the comparison of the views below).
- Re Y22 at 7 GHz is positive at every corner, 0.28 to 0.32 mS on the
  extracted cell and 0.46 to 0.55 mS on the schematic, lowest at ff on
  both. The extracted capacitance between nets alone brings the
  schematic's from 0.51 to 0.42 mS at tt (cell figures script at
  826daa9).
- The extracted cell's abs Y12 at 12 GHz is 1.8 times the schematic's.
  The extracted netlist holds 6.8 fF between D and mid, and the drain's
  largest capacitance is 172 fF to VG2, which has 89 fF to mid. With the
  capacitance between nets added, the schematic gives 0.154 mS at tt, and
  the wiring resistance makes up the rest. The extracted cell gives
  0.163 mS with every wiring resistor at 1 mohm, 0.167 mS with those of
  VG2 alone at 1 mohm and 0.208 mS with those of VSS alone. The wiring of
  D, mid, G and the gate net moves it by 1.6% at most (all at tt, cell
  figures script at 826daa9). Most of the step from 0.154 to 0.222 mS is
  therefore the resistance of the VG2 net, which lets the shield between
  the drain and the cascode node move off AC ground. The single cascode
  instance gives 1.56 mS for another reason, its 35 ohm of gate
  resistance.
- The extracted cell loads the gate line with about 0.1 Np per section at
  7 GHz, far above the 0.0005 Np that the plan's design review (DR4) gave
  for the bare device with rfmode = 0. Of the 99 mNp at tt, the rsil
  accounts for about 23 mNp by hand (omega^2 C in^2 R Z0 / 2 with 384 fF
  and 3.19 ohm) and the wiring resistance for 20 mNp (the extracted cell
  with every wiring resistor set to 1 mohm gives 79 mNp, cell figures
  script at 826daa9). Most of the wiring's share is on G and the gate
  net, whose wiring alone at 1 mohm gives 84 and 89 mNp. The rest comes
  from the devices. The sizing tool must take this loss from the
  extracted netlist.

Comparison of the views
~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_cell_views.py`` runs ``benches/cell_views.sp`` at tt on the
schematic netlist and on the netlist of ``signoff extract``, with ideal
sources on G, D and VG2 and the gate voltage set for 15 mA. It compares
Y11, Y12 and Y21 at 1, 7 and 12 GHz, and the impedance from the cascode
gate (VG2, with the decoupling capacitor taken out of both netlists) to
VSS at 7 GHz. The schematic holds no wiring, so the test adds the
extracted netlist's capacitance between nets, lumped per pair of nets, to
the schematic. What is left is the wiring resistance. The test prints
only the misses, so the figures below come from the cell figures script
at 826daa9, which runs the test's own netlist changes and comparison on
the same netlists:

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - one device per finger
     - one cascode instance (kept copy)
   * - Y11 at 1, 7, 12 GHz, complex difference
     - 10%
     - 0.9, 1.1, 3.2%
     - 4.8, 25, 34%
   * - Y21 at 1, 7, 12 GHz, complex difference
     - 10%
     - 1.8, 0.5, 3.2%
     - 1.9, 9.4, 30%
   * - abs Y12 at 1, 7, 12 GHz
     - 40%
     - -0.7, -16, -30%
     - +63, +479, +653%
   * - cascode gate at 7 GHz, complex difference
     - 20%
     - 4.6%
     - 20.6%

The Y12 bound is wide because the VG2 and VSS wiring resistance raises
abs Y12 at 12 GHz by 36% in the extracted cell (0.163 mS with every wiring
resistor at 1 mohm against 0.222 mS, cell bench at tt from the cell
figures script at 826daa9). The Y11 and Y21 bound lies above the largest
difference of the per-finger schematic. The single instance misses it on
Y11 at 7 and 12 GHz and on Y21 at 12 GHz, but its Y21 at 7 GHz is inside
it. The kept copy of the single-instance schematic
(``tests/cases/gain_cell_single_instance.sch``) fails the test on Y11,
Y21, Y12 and the cascode gate. Its cascode gate misses the bound by only
0.6 points, and the test that refuses the kept copy requires that miss
as well as the one on Y12.

The test also holds Re Y22 at 7 GHz of the extracted netlist above zero.
This is the cell bench's figure, taken here from ideal sources at the
ports, and it is 0.297 mS at tt (cell figures script at 826daa9).

Gate resistance of the cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cascode's 80 fingers of 5 um are contacted at the top only, one Cont
a finger. By hand:

- poly: 7.0 ohm/sq (salicided gate poly, process specification,
  Section 2.7) x 5 / 0.45 / 3 = 25.9 ohm a finger
- contact: 15 ohm (RCM1NPLY, Section 2.14)
- 80 fingers in parallel: (25.9 + 15) / 80 = 0.51 ohm

The kit's card gives the following. The figures are the ``rg`` that
ngspice's ``show`` gives for each instance at the tt bias of
``benches/cell_views.sp`` (cell figures script at 826daa9). For an instance
of ng fingers ngspice shows ng times the resistance at its gate, so the
script divides by ng.

.. list-table::
   :header-rows: 1

   * - netlist
     - cascode gate resistance
   * - schematic, one 80-finger instance (kept copy)
     - 35.3 ohm (rgo = 35 ohm once, the sheet term divided by 80)
   * - schematic, 80 single-finger instances
     - 55.8 ohm each, 0.70 ohm in all
   * - extracted, 80 devices as Magic writes them
     - 0.70 ohm in the devices, with the VG2 wiring in series

The card's sheet term (20 ohm/sq) takes each finger as contacted at both
ends, and its fixed rgo adds 0.44 ohm over 80 instances, so it gives
0.70 ohm where the hand count for this layout gives 0.51 ohm. The
common-source device has no fixed term at rfmode = 0. Its gate resistance
is 0.50 ohm as one 80-finger instance and as 80 single-finger ones (the
same script), so the split changes only its pre-layout estimate.

The rsil was given to the cell in DR3 to damp an input conductance that
went negative from 5 to 7 GHz. With the cascode one device per finger the
conductance stays positive with the rsil shorted: Re Y11 at 7 GHz is 2.19,
2.25 and 2.14 mS at tt, ss and ff on the schematic, and 3.29, 3.33 and
3.26 mS on the extracted cell, against -1.13, -0.95 and -1.28 mS for the
single-instance schematic (``benches/cell_views.sp`` on the netlists with
the rsil replaced by 1 mohm, cell figures script at 826daa9). The negative
conductance was therefore the single instance's gate resistance, and the
rsil no longer has that job. Whether K of the whole amplifier still needs
it, with the extracted abs Y12 of 0.22 mS at 12 GHz, is for a K solve of
the amplifier with this cell in the network solution (see the note on the
amplifier network), which these notes do not give yet. The rsil stays in
the cell until then.

Hand calculation at tt
~~~~~~~~~~~~~~~~~~~~~~

These are hand calculations. Their bias is that of the extracted tt run
above (Id = 15 mA, Vgs = 0.748 V, cascode node 0.784 V, VG2 = 2.0 V,
``signoff sim`` at 826daa9).

gm of the common-source device, from the square law:

- Vth = 0.50 V (process specification, Section 2.1, VTN10x013 at
  W x L = 10 x 0.13 um), lowered by DIBL of 50 mV/V over Vds from 0.1 to
  0.78 V to 0.466 V. Vov = 0.282 V.
- gm = 2 Id / Vov = 106 mS.
- The bench gives Re Y21 = 86.0 mS at 1 GHz, so hand / bench = 1.24. The
  square law reads high at L = 0.13 um because of velocity saturation, and
  the cell's Y21 is lowered further by the source and gate resistances.
  The model's own gm of the device is 94.0 mS (the sum of ngspice's
  ``show`` over the 80 devices at the schematic's tt bias, cell figures
  script at 55dc79b).

Input capacitance:

- Cox = 3.9 e0 / toxo = 15.4 fF/um^2, with toxo = 2.24 nm from the kit's
  sg13_lv_nmos card (the process specification, Section 2.16, gives
  2.45 nm for TGOXNW, measured by Cox extrapolation).
- The overlap length is the card's lov, 29.4 nm less 9 nm where
  pre_layout = 0, as in the extracted netlist, so 20.4 nm. Cov = W lov
  Cox = 62.9 fF on each side.
- Intrinsic Cgs in saturation = 2/3 W (L - 2 lov) Cox = 183 fF, so
  Cgs = 246 fF and Cgd = Cov = 62.9 fF.
- The cascode's gm sets the Miller factor. VTNHV10x045 is 0.70 V (Section
  2.4), lowered by 15 mV/V of DIBL at Vds = 3.3 - 0.784 = 2.52 V to
  0.662 V, so Vov2 = 2.0 - 0.784 - 0.662 = 0.554 V and
  gm2 = 2 Id / Vov2 = 54 mS. The gain from gate to cascode node is
  gm1 / gm2 = 1.96.
- C in = Cgs + Cgd (1 + gm1 / gm2) = 246 + 62.9 x 2.96 = 432 fF.
- The bench gives 416 fF at 1 GHz, so hand / bench = 1.04.

Both figures are within 25% of the bench, so a factor of 2 in either
would show.

Gate finger resistance
~~~~~~~~~~~~~~~~~~~~~~

The bench's ``finger_resistance_ohm`` is a hand estimate for the
common-source device. Each finger of 2.5 um is contacted at one end, so it
adds one third of its poly resistance, and one Cont:

- poly: 7.0 ohm/sq (the salicided gate poly of process specification,
  Section 2.7) x 2.5 / 0.13 / 3 = 44.9 ohm
- contact: 15 ohm (RCM1NPLY, Section 2.14)
- 80 fingers in parallel: (44.9 + 15) / 80 = 0.75 ohm

The rsil of 3.19 ohm is damping for stability (DR3). It does not stand for
the finger resistance, which silicon adds on top. With the 0.75 ohm in
series the gate-line loss at 7 GHz rises by 5.0 to 5.3 mNp per section
on the extracted cell and by 4.3 to 4.6 mNp on the schematic (the last
column of both tables above). The amplifier's S21, S11 and noise
rows must hold with it added, and K without it.

Replica bias
------------

Both gate biases come from IBIAS through a cascoded replica. Fingers of the
cell's cascode, diode-connected, stand on fingers of its common-source
device, also diode-connected. Every finger has the cell's width and length,
and the record's ``[cell.replica]`` table gives the counts. IBIAS enters at
the top, so the top node is VG2 and the middle node is VG1:

.. list-table::
   :header-rows: 1

   * - device
     - size
     - drain, gate, source
   * - sg13_hv_nmos
     - 8 fingers of 5 um, L = 0.45 um
     - VG2, VG2, VG1
   * - sg13_lv_nmos
     - 8 fingers of 2.5 um, L = 0.13 um
     - VG1, VG1, VSS

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - VG2
     - IBIAS in, and the cascode gate bias of every gain cell
   * - VG1
     - the common-source gate bias of every gain cell
   * - VSS
     - ground and the guard ring

Each cell's common-source gates take VG1 (through the gate line's
termination) and its cascode gates take VG2. A cell finger then has the
replica's gate voltage and, because its cascode runs at the replica's
current density, a cascode node at VG2 - Vgs2 = VG1, the same drain
voltage as the replica's common-source device. So every cell finger
carries the current of one replica finger, and IBIAS is the density times
the replica's common-source fingers (15 mA / 80 x 8 = 1.5 mA), whatever the
number of cells. The record is refused with fewer than 8 fingers of either
device, or with a ratio of cascode to common-source fingers other than the
cell's, because the replica's cascode must run at the cell's density as
well. VG2 does not follow VDD. It has no source other than IBIAS, so it
should fall when IBIAS is absent (DR2), and the startup bench that is to
show it is pending.

The replica has eight fingers of each device, not one, because of
mismatch. All four cells follow the one replica, so its mismatch moves them
together. With one finger of each device the cell current had a sigma of
3.7% at ff and 3.63 V, and four cells at 18.5 mA passed the 80 mA supply
row in about 8% of parts (Design review, AR3).

The schematic (``xschem/replica_bias.sch``, written from the record) holds
each transistor as an instance vector of one single-finger device per
finger with pre_layout = 0, as the gain cell's does, because Magic extracts
one device per gate stripe.

Replica layout
~~~~~~~~~~~~~~

``layout/replica_bias.tcl`` draws the replica from the record with the
kit's generators, as the gain cell's script does. The common-source row
lies at the bottom with its gate contacts below it, and the cascode row
above it with its gate contacts at the top:

- A VG1 bus of Metal1 and Metal2 between the rows takes the common-source
  drains and the cascode sources.
- The common-source drains also run down in Metal1 to the row's gate rail,
  and the cascode drains up to the VG2 rail of Metal1 and Metal2, so each
  row is diode-connected within itself.
- The common-source sources reach a Metal3 VSS plane through Via2, and the
  plane joins the ptap guard ring, whose band carries Metal1 to Metal3.

The ports are labelled in metal in the top cell, VG2 and VG1 on the Metal2
of the rail and the bus, and VSS on the ring's Metal1. The cell is 12.94 by
16.97 um. In ``signoff run signoff/twa.toml --only drc,lvs,pex,spec -v``
at 95ae79a, drc has no violation, lvs matches 16 devices and 3 ports, and
pex finds 14.95 fF and 171 resistors of wiring. The layout check
(``make layouts``) traces the ring to the VSS label in metal as it does
the gain cell's, and requires the record's 8 and 8 gates inside it at the
cell's finger size.

Replica bench
~~~~~~~~~~~~~

``benches/bias_op.sp`` runs one gain cell on the replica. IBIAS (1.5 mA)
flows from VDD into VG2, the cell's gate is on VG1, its cascode gate on VG2
and its drain on VDD. The bench prints the operating point:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``id_ma``
     - the gain cell's drain current
   * - ``vmid_v``
     - the gain cell's cascode node
   * - ``vg1_v``, ``vg2_v``
     - the replica's two nodes
   * - ``ibias_ma``
     - IBIAS, the density times the replica's common-source fingers

Four stretch rows take ``id_ma`` and ``vmid_v`` at tt, ss and ff and at
2.97, 3.3 and 3.63 V, each with one bound, and goals hold the worst case of
each. The drain current must lie within 5% of the record's 15 mA (14.25 to
15.75 mA), and the cascode node within the gain cell's own 0.5 to 1.5 V.
The figures below are ``signoff sim signoff/twa.toml bias_op --corner
tt,ss,ff --at vdd=2.97,3.3,3.63 --samples 0`` at 95ae79a, on the extracted
netlists and with ``--schematic``. The schematic's drain current, VG1 and
VG2 equal those of the schematic set (``make cells`` at 95ae79a), which
runs the same circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - Id, extracted (mA)
     - Id, schematic (mA)
     - cascode node (V)
     - VG1 (V)
     - VG2 (V)
   * - tt
     - 2.97
     - 15.071
     - 15.104
     - 0.773
     - 0.749
     - 1.998
   * - tt
     - 3.3
     - 15.108
     - 15.142
     - 0.780
     - 0.749
     - 1.998
   * - tt
     - 3.63
     - 15.161
     - 15.196
     - 0.787
     - 0.749
     - 1.998
   * - ss
     - 2.97
     - 15.047
     - 15.079
     - 0.825
     - 0.805
     - 2.146
   * - ss
     - 3.3
     - 15.081
     - 15.112
     - 0.832
     - 0.805
     - 2.146
   * - ss
     - 3.63
     - 15.126
     - 15.159
     - 0.840
     - 0.805
     - 2.146
   * - ff
     - 2.97
     - 15.095
     - 15.129
     - 0.719
     - 0.692
     - 1.848
   * - ff
     - 3.3
     - 15.136
     - 15.172
     - 0.726
     - 0.692
     - 1.848
   * - ff
     - 3.63
     - 15.197
     - 15.234
     - 0.733
     - 0.692
     - 1.848

The cascode node and the VG columns are the extracted netlists'. The runs
show the following:

- The drain current lies between 15.05 and 15.20 mA on the extracted
  netlists, 0.3 to 1.3% above the record's 15 mA, lowest at ss and 2.97 V
  and highest at ff and 3.63 V. The supply moves it by about 0.1 mA from
  2.97 to 3.63 V, because the cell's drain follows VDD while the replica's
  nodes do not.
- The cascode node lies between 0.719 V (ff, 2.97 V) and 0.840 V (ss,
  3.63 V). It stays 24 to 41 mV above VG1.
- The extracted netlists give 0.21 to 0.24% less drain current than the
  schematic at every corner and supply.

Mismatch of the cell current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row ``bias_current_mismatch`` runs the bench in 30 fixed-seed
mismatch samples at ff and 3.63 V and gives sigma over mean of ``id_ma``.
It runs at ff and 3.63 V only, where the design review measured the
single-finger replica and where the cell draws the most current against
the 80 mA supply row. The row has no bound and records the figure, since
the record check already refuses a replica of fewer than 8 fingers.

In the signoff run above (95ae79a) the row gives 1.26% on the extracted
netlists, against the single finger's 3.7%. With the same seeds,
``signoff sim`` puts the 30 samples between 14.77 and 15.48 mA. The table
below adds two more draws of
samples (``--seed 1`` and ``--seed 2``) of ``signoff sim signoff/twa.toml
bias_op --corner ff --at vdd=3.63 --samples 30`` at 95ae79a, on the
extracted netlists and with ``--schematic``. The row of one finger is the
same command with ``--schematic`` on a replica of one finger of each
device. For it, ``build/netlist/replica_bias.spice`` was cut to ``XM1[0]``
and ``XM2[0]``, and the replica's common-source fingers in
``build/record/twa_record.param`` set to 1, so that IBIAS is 0.1875 mA. The
record check refuses such a replica, so no committed file holds it.

.. list-table:: Sigma over mean of the cell current at ff and 3.63 V, 30 samples
   :header-rows: 1

   * - replica
     - netlists
     - default seeds
     - seed 1
     - seed 2
   * - one finger of each device
     - schematic
     - 4.65%
     - 3.44%
     - 3.88%
   * - 8 fingers of each device
     - schematic
     - 1.38%
     - 1.50%
     - 1.59%
   * - 8 fingers of each device
     - extracted
     - 1.26%
     - 1.62%
     - 1.54%

Eight fingers take the sigma from 3.4 to 4.7% down to 1.3 to 1.6%, in line
with the design review's estimate of about 1.3%. Seed for seed, the
schematic's sigma falls by a factor of 2.3 to 3.4, around the square root
of 8 (2.8). The three draws of 30 samples differ by up to 0.36 points at
8 fingers and 1.2 points at one finger. With one finger the samples of the
default seeds reach 13.97 to 17.04 mA at 15 mA.

Small-signal values per corner and supply
-----------------------------------------

``leopard-ladder cell --extract`` runs the cell on its replica bias at tt,
ss and ff and at 2.97, 3.3 and 3.63 V, with the corners' resistor and
capacitor sections as signoff uses them (res_wcs and cap_wcs at ss, res_bcs
and cap_bcs at ff). Each case is one ngspice run in its own folder, with .sp
from 0.1 to 20 GHz in 0.1 GHz steps. The runs go on a fixed pool of threads,
one per core at most (``--jobs``), and each ngspice run has one thread. The
bias tee and DC blocks of the bench are ideal (1 H and 1 uF). ``make cells``
writes two sets of Touchstone files, each with a summary:

.. list-table::
   :header-rows: 1

   * - set
     - netlists of the gain cell and the replica
     - densities (mA per finger)
     - files
     - used by
   * - schematic
     - ``build/netlist/gain_cell.spice`` and
       ``build/netlist/replica_bias.spice`` (``make netlists``)
     - 0.1875
     - ``tests/cases/cell/``
     - the comparison of the tool with ngspice on the pre-layout netlist
   * - extracted
     - ``build/extracted/gain_cell.spice`` and
       ``build/extracted/replica_bias.spice`` (``signoff extract
       signoff/twa.toml gain_cell`` and ``replica_bias``)
     - 0.15, 0.1875, 0.225
     - ``tests/cases/cell_extracted/``
     - the network solve and the sizing search

The schematic set is written by ``leopard-ladder cell --extract`` and the
extracted set by ``leopard-ladder cell --extract --netlist extracted``, which
runs the extracted gain cell on the extracted replica. The header of each
file names the command that wrote it and the sizing record, and in the
extracted set both netlists as well. ``make cells`` deletes a set's old
files before it writes the new ones.

The density is the drain current per common-source finger. The record's is
15 mA over 80 fingers, 0.1875 mA, and the extracted set adds 0.8 and 1.2
times that (0.15 and 0.225 mA), so that the sizing search can move the
drain current and the finger count apart. IBIAS into the replica is the
density times the replica's 8 common-source fingers (1.5 mA at the record's
density), and a run is refused when its drain current is more than 5% away
from the density times the record's 80 fingers. The summary of the
schematic set gives its one density as ``density_ma``, IBIAS as
``bias_current_ma`` and the replica's common-source fingers as
``replica_fingers``. The summary of the extracted set gives each case's
``density_ma``, the record's density as ``record_density_ma``, the
replica's fingers and both netlists.

The cascode node is the op voltage at the drain or source of the first
sg13_hv_nmos in the netlist that sits on a node named mid or mid__*. In
the schematic this is the net mid. Magic splits that net into one node per
device terminal and wire piece, and the extracted set takes
``mid__a_758_1980t16``, the terminal of the first cascode finger that Magic
writes. The extraction fails when the netlist has no such node.

Density interpolation
~~~~~~~~~~~~~~~~~~~~~

The network solve and the sizing search take a case through
``cell.case_data(folder, corner, vdd, density_ma)``, which returns the
frequencies, Y, the bias figures and the files it read. In a set of three
densities every Y entry (real and imaginary part) at every frequency, and
every bias figure of the summary, is taken on the quadratic in density
through the three cases. At one of the three densities this gives that
case's values exactly. A density outside the three is refused, because
nothing is extrapolated. A set of one density, such as the schematic set,
gives that density only. A folder with two densities at a corner and
supply, or with cases on differing frequency grids, is refused, and a
missing or garbled summary or Touchstone file fails with the file named.
The command prints the same, for example
``leopard-ladder cell --netlist extracted --corner tt --vdd 3.3 --density 0.21``
(without ``--density`` it prints the record's density).

``tests/test_cell_density.py`` holds the interpolation at a fourth density,
0.21 mA at tt and 3.3 V, against a fresh ngspice run there on the extracted
netlist. Each of Y11, Y21, Y12 and Y22 at 1, 7 and 12 GHz must lie within
6e-4 of the run's, relative. Under the square law gm goes as the root of
the current, and the quadratic through the three densities misses that root
by 1.7e-4 at 0.21 mA, so the bound allows 3.5 times that curvature error.
``.venv/bin/python tools/cell_density_figures.py`` at 95ae79a, which uses
the test's own functions, printed the following relative differences from
the run (largest and smallest of the 12 values):

.. list-table::
   :header-rows: 1

   * - Y at 0.21 mA from
     - largest
     - smallest
     - values past 6e-4
   * - the quadratic through 0.15, 0.1875 and 0.225 mA
     - 3.3e-4 (Y21, 12 GHz)
     - 2.1e-5 (Y22, 7 GHz)
     - 0 of 12
   * - the nearest density (0.225 mA)
     - 4.8e-2 (Y21, 12 GHz)
     - 2.4e-3 (Y22, 7 GHz)
     - 12 of 12
   * - the line through 0.15 and 0.1875 mA
     - 1.0e-2 (Y21, 12 GHz)
     - 4.2e-4 (Y22, 7 GHz)
     - 10 of 12
   * - the quadratic at a density 20% low (0.168 mA)
     - 1.5e-1 (Y21, 12 GHz)
     - 7.3e-3 (Y22, 7 GHz)
     - 12 of 12
   * - the line through 0.1875 and 0.225 mA
     - 2.2e-3 (Y21, 12 GHz)
     - 8.0e-5 (Y22, 7 GHz)
     - 3 of 12

The test also requires each of the first three wrong rules in the table to
miss the bound. The interpolated drain current is 16.9060 mA against
16.9059 mA from the run. The same script timed one run of the bench alone
at tt and 3.3 V, which took 1.1 s on the extracted netlists and 0.7 s on
the schematic's. The test runs two extracted cases side by side. One is
the fourth density, and the other is the record's density, which the test
holds to the committed file within 0.1% as the schematic set's test does.

Extracted set
~~~~~~~~~~~~~

``make cells`` wrote the extracted set on the work that became 95ae79a,
with the gain cell and the replica both as ``signoff extract`` gives them.
``make cells`` at 95ae79a, after a fresh extraction of both cells, wrote the
same summary, and Touchstone files whose Y differs from the committed ones
by at most 1.6e-10, relative. signoff extract does not write the same
netlist twice from one layout, because the numbering of some of D's
terminal nodes changes from run to run, so the extracted set is reproduced
within the test's 0.1%, but not always byte for byte. The cascode node is
``mid__a_758_1980t16``, as at 826daa9. Over the 27
extracted cases the drain current lies between 0.2% and 1.6% above the
density times 80 fingers. At 3.3 V the extracted set gives the following
(Cgs and abs gm at 1 GHz as in the schematic set's table below, from the
summary as the cell figures script at 95ae79a prints it):

.. list-table::
   :header-rows: 1

   * - case
     - density (mA)
     - Id (mA)
     - VG1 (V)
     - cascode node (V)
     - Cgs (fF)
     - abs gm 1 GHz (mS)
     - abs gm 7 GHz (mS)
     - Re Y11 7 GHz (mS)
     - Re Y22 7 GHz (mS)
   * - tt 3.3
     - 0.15
     - 12.11
     - 0.716
     - 0.747
     - 422.4
     - 76.0
     - 66.9
     - 4.23
     - 0.96
   * - tt 3.3
     - 0.1875
     - 15.11
     - 0.749
     - 0.778
     - 428.9
     - 85.8
     - 76.9
     - 4.21
     - 1.00
   * - tt 3.3
     - 0.225
     - 18.10
     - 0.778
     - 0.806
     - 434.2
     - 94.3
     - 85.4
     - 4.19
     - 1.04
   * - ss 3.3
     - 0.15
     - 12.08
     - 0.771
     - 0.798
     - 418.1
     - 74.6
     - 65.2
     - 4.27
     - 0.92
   * - ss 3.3
     - 0.1875
     - 15.08
     - 0.805
     - 0.831
     - 423.9
     - 83.3
     - 74.1
     - 4.24
     - 0.95
   * - ss 3.3
     - 0.225
     - 18.07
     - 0.835
     - 0.860
     - 428.6
     - 90.7
     - 81.5
     - 4.22
     - 0.97
   * - ff 3.3
     - 0.15
     - 12.13
     - 0.659
     - 0.693
     - 429.4
     - 77.2
     - 68.4
     - 4.25
     - 1.02
   * - ff 3.3
     - 0.1875
     - 15.14
     - 0.692
     - 0.724
     - 435.8
     - 87.5
     - 78.8
     - 4.21
     - 1.07
   * - ff 3.3
     - 0.225
     - 18.14
     - 0.720
     - 0.751
     - 441.2
     - 96.5
     - 87.9
     - 4.18
     - 1.12

The extracted set shows the following:

- At the record's density and at tt and 3.3 V, abs gm at 7 GHz is 76.9 mS,
  4% below the schematic set's 80.2 mS, and Cgs at 1 GHz is 429 fF against
  396 fF. ss at 2.97 V is again the lowest abs gm at 7 GHz (73.9 mS).
- Re Y22 is positive over the whole sweep in all 27 cases. It is least at
  0.1 GHz, 0.156 mS at ss, 2.97 V and 0.15 mA, against 0.115 mS for the
  schematic set at ss and 2.97 V (cell figures script at 95ae79a). On the
  single-finger replica these were 0.31 and 0.18 mS (the same script at
  826daa9).
- Re Y22 at 7 GHz is 1.00 mS at tt, 3.3 V and the record's density, and
  the cell bench gives 0.30 mS on the same netlist (see Results). The set
  runs the cell on the replica, while the bench holds VG2 with an ideal
  source. Held by 1 F on the replica, VG2 gives 0.298 mS (cell figures
  script at 95ae79a), so the difference is the cascode gate's movement,
  which the section Layout explains.

Schematic set
~~~~~~~~~~~~~

``make cells`` at 95ae79a wrote the schematic set equal byte for byte to
the committed one and printed the table below (Cgs, Cds and Cgd at 1 GHz,
with Cgd = -Im Y12 / w and Cgs and Cds the rest of Im Y11 and Im Y22):

.. list-table::
   :header-rows: 1

   * - case
     - Id (mA)
     - VG1 (V)
     - VG2 (V)
     - cascode node (V)
     - Cgs (fF)
     - Cds (fF)
     - Cgd (fF)
     - abs gm 1 GHz (mS)
     - abs gm 7 GHz (mS)
     - Re Y11 7 GHz (mS)
   * - tt 2.97
     - 15.10
     - 0.747
     - 1.993
     - 0.769
     - 395.8
     - 183.3
     - 4.40
     - 87.4
     - 80.0
     - 3.43
   * - tt 3.3
     - 15.14
     - 0.747
     - 1.993
     - 0.776
     - 395.9
     - 177.4
     - 4.28
     - 87.6
     - 80.2
     - 3.43
   * - tt 3.63
     - 15.20
     - 0.747
     - 1.993
     - 0.783
     - 396.0
     - 172.0
     - 4.18
     - 88.0
     - 80.6
     - 3.43
   * - ss 2.97
     - 15.08
     - 0.802
     - 2.142
     - 0.821
     - 390.3
     - 189.3
     - 4.17
     - 84.9
     - 77.0
     - 3.48
   * - ss 3.3
     - 15.11
     - 0.802
     - 2.142
     - 0.828
     - 390.4
     - 183.5
     - 4.05
     - 85.0
     - 77.2
     - 3.48
   * - ss 3.63
     - 15.16
     - 0.802
     - 2.142
     - 0.835
     - 390.5
     - 178.1
     - 3.96
     - 85.3
     - 77.5
     - 3.48
   * - ff 2.97
     - 15.13
     - 0.689
     - 1.844
     - 0.715
     - 403.4
     - 177.3
     - 4.68
     - 89.2
     - 82.2
     - 3.42
   * - ff 3.3
     - 15.17
     - 0.689
     - 1.844
     - 0.721
     - 403.6
     - 171.4
     - 4.54
     - 89.5
     - 82.4
     - 3.41
   * - ff 3.63
     - 15.23
     - 0.689
     - 1.844
     - 0.728
     - 403.7
     - 166.0
     - 4.43
     - 89.9
     - 82.8
     - 3.41

The schematic set shows the following:

- The replica holds the drain current at 15.08 to 15.23 mA over the nine
  cases, within 1.6% of the record's 15 mA.
- ss at 2.97 V is the worst case for the gain, as DR1 expected: abs gm at
  7 GHz is 77.0 mS, 4% below tt at 3.3 V. It is not the worst case for the
  cascode node. The replica raises VG2 to 2.14 V at ss, so the node sits
  highest there (0.82 to 0.84 V), and it is lowest at ff and 2.97 V
  (0.714 V). The supply moves it by about 7 mV for 0.33 V.
- Cgd from Y12 is only 4 to 5 fF, because the cascode screens the drain.
  The common-source device's own Cgd, times the Miller factor, is part of
  Cgs here.
- Re Y11 is slightly negative from 0.1 to 0.5 GHz at tt and 3.3 V, least
  at 0.3 GHz (-11.0 uS, with -4.3 uS at 0.1 GHz). It turns positive when
  VG2 is held at AC ground (+0.70 uS at 0.1 GHz), so it comes from the
  impedance at the cascode gate (the cap_cmim and the replica). The figures
  at 0.1 and 0.3 GHz are from the cell figures script at 95ae79a, which
  runs the case as the cell command does, and the span from the set's file
  of tt at 3.3 V. On the single-finger replica it was negative below about
  0.2 GHz only (-2.4 uS at 0.1 GHz, the same script at 55dc79b). The
  network solution takes the full Y and so sees it.

``tests/test_cell.py`` runs tt at 3.3 V again on the schematic netlist and
holds every Y entry to the schematic set's file within 0.1%. It also checks
the .sp result against .ac with a small-signal source at the same bias, and
gm and the input capacitance against the hand calculation above with the
oxide thickness and overlap read from the kit's card. The test prints none of these
figures, so the cell figures script at 95ae79a prints them with the
test's own functions: .sp and .ac agree within 3.4e-8 at 1, 7 and 12 GHz,
against 1% allowed, and the hand figures are 108.0 mS against 87.2 mS and
433.8 fF against 395.9 fF, both within the test's 30%.

The gate resistance (DR4) is checked on the schematic netlist with the
rsil shorted. The kit's card (rfmode = 0) gives the common-source device
its rint term only, 0.501 ohm over 80 fingers by hand. With the cascode node held at AC ground,
Re(1/Y11) at 7 GHz is 0.502 ohm. With the cascode in place it is 9.3 ohm
(both from the same script at 95ae79a), because the cascode node lags the gate and
the current through the common-source device's Cgd gains a part in phase
with the gate voltage.
That share is about 18 times the gate resistance, and no hand figure of it
is close enough to leave Rg. That comparison is kept as a listed miss (a
strict xfail, ``test_gate_resistance_of_cell_as_it_stands``), and a
separate test holds the cascode's share between 5 and 15 ohm. The
simulation has no non-quasi-static part, because the PSP card at
rfmode = 0 is quasi-static.

Line spiral
-----------

The line spiral is a square 3-turn coil, 10 um wide at 2.0 um space in
119.5 um outer size, over a patterned ground shield of Metal1 strips on
VSS. Its geometry is picked by the spiral sizing (``leopard-ladder
spirals``, targets in ``sizing/spirals.toml``, see the note on the spiral
model), which writes it into the sizing record: the coil of best Q at
5 GHz for 1.08 nH within 2%, 120 um outer size and a self-resonance above
16 GHz, with 2 to 8 turns, 4 to 16 um width and 2.0 to 4.0 um space (71
coils met every bound in ``leopard-ladder spirals`` at b6d0b74, and again
with 2 to 8 turns at 6c3f2c9). The first
cut was 8 um wide at 2.5 um space in 110 um.

Each turn is a TopMetal2 ring, open at the middle of its bottom side, and
the openings are 14 um wide and in one column. A TopMetal1 jumper of the
coil width steps from the right end of each ring to the left end of the
next ring in, with a TopVia2 array of 25 cuts under both ends. The inner
end leaves on a TopMetal2 lead down through the openings, 2.0 um clear of
the ring ends on both sides. The jumpers descend one pitch apart about the
coil's axis (at -6 and +6 um), so that they never touch. The shield's
strips stop where one would be shorter than it is wide, because such a
stub lies along the current (the layout check found two of them under
each side at this size before the generator was changed).

The kit's LVS deck counts the separate TopMetal2 pieces inside IND as
turns, so it reads this form as ``inductor w=10u s=2u d=51.5u nr_r=3``,
which is the schematic's call, and lvs of the line spiral passes with the
sizes compared.

Its lumped model in ``models/spiral.lib`` is written by ``leopard-ladder
spiral-model`` from the kit's layer stack and the record, with the
reasoning of its hand calculation kept in its header. The series
resistance follows the drawn path: rings, exit lead, jumpers and the four
via arrays, with each square corner counted as 0.56 square. The TopMetal2
and TopMetal1 sheet resistances follow the kit's resistor corner, at their
maximum at ss and their minimum at ff.

The skin effect's ladder in the model is held to the conductor's internal
inductance (see the note on the spiral model, section Skin ladder). On
both coils the bound holds the ladder, which then adds at most pi f Lx of
resistance at f, so part of the skin effect's loss is left out of the
model's R at 7 GHz and of every Q below. The model's figures at typical
metal, for the first cut and for the sized coil, are those that
``.venv/bin/python tools/spiral_figures.py`` at 55dc79b prints (called the
spiral figures script below). R at 7 GHz is that of the series branch, and
Q is that of the one port with the shield's end at LA:

.. list-table::
   :header-rows: 1

   * - figure
     - 8 / 2.5 / 110 um
     - 10 / 2.0 / 119.5 um
   * - L, modified Wheeler (nH)
     - 1.080
     - 1.081
   * - L, current sheet (nH)
     - 1.068
     - 1.070
   * - R, DC (ohm)
     - 1.62
     - 1.31
   * - R, 7 GHz (ohm)
     - 2.72
     - 2.47
   * - Q, 5 GHz, with the shield
     - 14.05
     - 15.78
   * - C to the shield (fF)
     - 32.2
     - 42.6
   * - C across the coil (fF)
     - 3.24
     - 5.13

The sized coil's runs are ``signoff sim signoff/twa.toml spiral_sp
--corner tt,ss,ff`` at b6d0b74 on the project's own extracted netlist as
it was then (the coil's model as a pi section plus Magic's capacitance from
the coil and jumpers to the shield, 41.0 fF in all, at its pins). The
coil's model is now a ladder, and the own netlist writes Magic's 41.0 fF at
the ladder's nodes (Spiral model note, section Ladder of sections). On it
the same bench gives 1.0799 nH at 1 GHz, 2.4573, 2.7993 and 2.1153 ohm at
7 GHz and a Q at 5 GHz of 15.902, 13.627 and 19.088 at tt, ss and ff
(``signoff sim signoff/twa.toml spiral_sp --corner tt,ss,ff`` at 64d0614).
The tool's ladder with Magic's capacitance gives the same figures to the
digits printed (``tools/ladder_figures.py`` at d01d73f). ``signoff`` runs
only the record's coil, so the first cut's column comes from the spiral
figures script at 55dc79b. It draws and extracts the first cut's coil with
the spiral model test's helper (31.0 fF to the shield) and runs ``benches/spiral_sp.sp`` on it with the same model
file and resistor corners. On the sized coil the script gives the signoff
figures to the six digits that signoff prints.

.. list-table::
   :header-rows: 1

   * - corner
     - L, 1 GHz (nH)
     - R, 1 GHz (ohm)
     - R, 7 GHz (ohm)
     - Q, 5 GHz
     - Q, 5 GHz, first cut
   * - tt
     - 1.080
     - 1.35
     - 2.52
     - 15.80
     - 14.05
   * - ss
     - 1.080
     - 1.69
     - 2.87
     - 13.54
     - 11.95
   * - ff
     - 1.080
     - 1.00
     - 2.17
     - 18.97
     - 17.06

The sized coil's Q at 5 GHz is 11 to 13% above the first cut's at every
corner, for 32% more capacitance to the shield in Magic's extraction
(20.5 fF at each end instead of 15.5 fF), which adds to each line's shunt
capacitance. Before the ladder was bounded the gap was 20 to 22% (the
figures of this note at 7f66626), because the ladder then added the skin
effect's whole dR, which is larger on the narrower first cut. The R at
7 GHz and Q of both coils are therefore optimistic by the skin loss that
the ladder leaves out, and the spread of R at 7 GHz across the corners
now comes from the DC resistance alone.

The tests hold the model's inductance to the second closed form (current
sheet) within 3%, its DC resistance at the three resistor corners to the
hand count within 1%, and Magic's capacitance to the shield to the
model's (see the note on the spiral model).

The coil is extracted as one device, so its own metal is never simulated.
The coil check (``leopard-ladder coils``) traces the drawn coil from LA to
LB through every jumper, refuses a hole or a second contact that would
short a turn, counts the rings and the jumpers and requires each jumper to
join exactly two adjacent rings, and refuses a TopVia2 under the exit
lead. It compares turns, width, space, outer size and opening with the
sizing record, and fails a difference of 0.010 um or more. Its tests move
the record's outer size and inner diameter, and widen or notch a drawn
turn where the check measures it, by 0.009, 0.010 and 0.011 um, and notch
a turn or a jumper elsewhere by 0.009 and 0.010 um. Only the 0.009 um
cases pass. It also counts the drawn path's squares and TopVia2 cuts and
gives the DC resistance (1.324 ohm for the built coil in ``make coils`` at
b6d0b74), which a test holds to the model's within 5%.
The check runs in CI on the built coil, and the faults
``coil_via_removed``, ``coil_bridged_turn`` and ``coil_merged_jumpers``
show that it catches an open coil, a bridged coil and merged jumpers.
