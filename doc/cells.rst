Cells
=====

The amplifier is built from two central cells, the cascode gain cell and the
TopMetal2 line spiral. Their sizes come from the sizing record
(``sizing/twa.record.toml``), which writes the gain cell's schematic and the
Tcl sizes that both Magic scripts read.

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
     - 40 x 40 um, about 2.4 pF
     - RF ground of the cascode gate

The cell is closed by a ptap guard ring on VSS, and its ports (G, D, VG2,
VSS) are labelled in metal in the top cell.

Bench
~~~~~

``benches/cell_sp.sp`` biases the cell at the record's drain current and
prints its small-signal figures at 1 and 7 GHz. The replica bias is not drawn
yet, so the bench finds the gate voltage for 15 mA by bisection in a fixed 40
steps, holds the cascode gate at 2.0 V, feeds the drain from VDD through
1 mH and couples the 50 ohm ports through 1 F. These ideal elements are in
the bench only. The figures are:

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
     - Im Y11 / omega, with the output port on 50 ohm
   * - ``finger_resistance_ohm``
     - hand estimate of the common-source finger resistance (see below)
   * - ``gate_loss_7ghz_mnp``
     - Re Yin Z0 / 2 at 7 GHz, the loss that one cell adds to a 50 ohm
       gate line, in millinepers per section
   * - ``gate_loss_fingers_7ghz_mnp``
     - the same with the finger resistance in series at the gate

Results
~~~~~~~

The runs below are ``signoff sim signoff/twa.toml cell_sp --corner C`` on
the extracted netlist, which is what ``signoff run`` simulates, and the same
with ``--schematic``. All are at 3.3 V and 27 C.

.. list-table:: Extracted cell
   :header-rows: 1

   * - corner
     - Vgs (V)
     - cascode node (V)
     - Re Y21, 1 GHz (mS)
     - abs Y21, 7 GHz (mS)
     - C in, 1 GHz (fF)
     - C in, 7 GHz (fF)
     - gate loss, 7 GHz (mNp)
     - with fingers (mNp)
   * - tt
     - 0.748
     - 0.784
     - 86.0
     - 78.0
     - 418
     - 391
     - 96.7
     - 102.5
   * - ss
     - 0.809
     - 0.710
     - 82.6
     - 74.4
     - 416
     - 386
     - 99.7
     - 105.4
   * - ff
     - 0.684
     - 0.857
     - 88.8
     - 81.0
     - 421
     - 395
     - 94.1
     - 100.2

.. list-table:: Schematic
   :header-rows: 1

   * - corner
     - Vgs (V)
     - cascode node (V)
     - Re Y21, 1 GHz (mS)
     - abs Y21, 7 GHz (mS)
     - C in, 1 GHz (fF)
     - C in, 7 GHz (fF)
     - gate loss, 7 GHz (mNp)
     - with fingers (mNp)
   * - tt
     - 0.745
     - 0.784
     - 87.6
     - 79.9
     - 369
     - 415
     - -3.0
     - 4.7
   * - ss
     - 0.806
     - 0.711
     - 84.1
     - 76.4
     - 366
     - 410
     - 3.8
     - 11.3
   * - ff
     - 0.681
     - 0.857
     - 90.5
     - 82.8
     - 373
     - 421
     - -9.2
     - -1.2

The runs show the following:

- ss is the lowest gm, as the plan expects, with abs Y21 at 7 GHz of
  74.4 mS against 78.0 mS at tt. The supply was not varied here, because
  the cascode gate is held at a fixed 2.0 V. The supply corners (2.97 and
  3.63 V) come with the replica bias and the cell extraction of the tool.
- The cascode node stays between 0.71 and 0.86 V, inside the cell's own
  rows of 0.5 to 1.5 V.
- gm agrees between the views within 2%. The input capacitance at 1 GHz
  is 13% higher in the extracted cell. Its causes were not separated.
- The input conductance at 7 GHz differs in sign. The schematic's cascode
  is one 80-finger instance, and the kit's hv card adds its 35 ohm gate
  resistance once per instance, so the schematic's cascode gate is far
  from an RF ground and the cell's input conductance goes negative. Magic
  writes 80 single-finger devices, about 0.7 ohm in all. Two runs at tt with
  ngspice on edited copies of the bench's netlists, which are not kept in
  the project, show it: the schematic with its cascode as 80 single-finger instances gave
  71 mNp, and the extracted cell with every wire resistance set to 1 mohm
  gave 81 mNp. The schematic is therefore no stand-in for the extracted
  cell above a few GHz until its cascode is netlisted finger by finger.
- The extracted cell loads the gate line with about 0.1 Np per section at
  7 GHz, far above the 0.0005 Np that DR4 found for the bare device with
  rfmode = 0. Of the 97 mNp at tt, the rsil accounts for about 23 mNp by
  hand (omega^2 C in^2 R Z0 / 2 with 391 fF and 3.19 ohm) and the wiring
  resistance for 15 mNp (the run with 1 mohm wires above). The rest comes
  from the devices. The sizing tool must take this loss from the extracted
  netlist, not from the schematic.

Hand calculation at tt
~~~~~~~~~~~~~~~~~~~~~~

The hand figures use the extracted tt run above (Id = 15 mA,
Vgs = 0.748 V, cascode node 0.784 V, VG2 = 2.0 V).

gm of the common-source device, from the square law:

- Vth = 0.50 V (process specification, Section 2.1, VTN10x013 at
  W x L = 10 x 0.13 um), lowered by DIBL of 50 mV/V over Vds from 0.1 to
  0.78 V to 0.466 V. Vov = 0.282 V.
- gm = 2 Id / Vov = 106 mS.
- The bench gives Re Y21 = 86.0 mS at 1 GHz, so hand / bench = 1.24. The
  square law reads high at L = 0.13 um because of velocity saturation, and
  the cell's Y21 is lowered further by the source and gate resistances.
  The model's own gm of the device at this bias is 94.0 mS (ngspice
  ``show`` on the schematic at tt).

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
  2.4), lowered by 15 mV/V of DIBL at Vds = 2.5 V to 0.664 V, so
  Vov2 = 2.0 - 0.784 - 0.664 = 0.552 V and gm2 = 2 Id / Vov2 = 54 mS.
  The gain from gate to cascode node is gm1 / gm2 = 1.96.
- C in = Cgs + Cgd (1 + gm1 / gm2) = 246 + 62.9 x 2.96 = 432 fF.
- The bench gives 418 fF at 1 GHz, so hand / bench = 1.03.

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
series the gate-line loss at 7 GHz rises by about 6 mNp per section at
every corner (the last column above). The amplifier's S21, S11 and noise
rows must hold with it added, and K without it.

Line spiral
-----------

The line spiral is a square 3-turn coil, 8 um wide at 2.5 um space in
110 um outer size, over a patterned ground shield of Metal1 strips on VSS.
Each turn is a TopMetal2 ring, open at the middle of its bottom side, and
the openings are 13 um wide and in one column. A TopMetal1 jumper of the
coil width steps from the right end of each ring to the left end of the
next ring in, with a TopVia2 array of 16 cuts under both ends. The inner
end leaves on a TopMetal2 lead down through the openings, 2.5 um clear of
the ring ends on both sides. The jumpers descend one pitch apart about the
coil's axis (at -5.25 and +5.25 um), so that they never touch.

The kit's LVS deck counts the separate TopMetal2 pieces inside IND as
turns, so it reads this form as ``inductor w=8u s=2.5u d=52u nr_r=3``,
which is the schematic's call, and lvs of the line spiral passes with the
sizes compared. The continuous spiral drawn before had one TopMetal1
underpass and read as 2 turns of 73 um inner size.

Its lumped model in ``models/spiral.lib`` carries the hand calculation
(modified Wheeler inductance, DC and skin resistance, coupling across the
coil) with its sources. The series resistance follows the drawn path:
rings, exit lead, jumpers and the four via arrays, with each square
corner counted as 0.56 square. The TopMetal2 and TopMetal1 sheet
resistances follow the kit's resistor corner, at their maximum at ss and
their minimum at ff.

The hand figures of the old and the new coil at typical metal are below.
Those of the old coil are from the old model's formulas.

.. list-table::
   :header-rows: 1

   * - figure
     - continuous spiral
     - ring form
   * - L, 1 GHz (nH)
     - 1.080
     - 1.080
   * - R, DC (ohm)
     - 1.54
     - 1.62
   * - R, 7 GHz (ohm)
     - 3.98
     - 3.99
   * - Q, 5 GHz
     - 10.55
     - 10.45
   * - C to the shield (fF)
     - 30.9
     - 32.0
   * - C across the coil (fF)
     - 1.66
     - 3.27

The old model counted corners as whole squares. Counted that way the ring
form has 1.72 ohm at DC, 12% more than the old coil, and with corners at
0.56 square the old coil would have had 1.49 ohm. The skin term now covers
the jumpers too (2.21 times their DC resistance at 8 GHz, against 3.10 on
TopMetal2), which gives the same R at 7 GHz on a path with more
resistance at DC.

The runs are ``signoff sim signoff/twa.toml spiral_sp --corner C`` on the
project's own extracted netlist (the coil's model plus Magic's capacitance
from the coil and jumpers to the shield, 31.0 fF in all). The figures of
the continuous spiral are from the same runs before the coil was redrawn.

.. list-table::
   :header-rows: 1

   * - corner
     - L, 1 GHz (nH)
     - R, 1 GHz (ohm)
     - R, 7 GHz (ohm)
     - Q, 5 GHz
     - Q, 5 GHz, continuous spiral
   * - tt
     - 1.079
     - 1.71
     - 4.04
     - 10.25
     - 10.4
   * - ss
     - 1.078
     - 2.13
     - 4.72
     - 8.63
     - 8.6
   * - ff
     - 1.079
     - 1.28
     - 3.30
     - 12.78
     - 13.2

The ring form's Q at 5 GHz is within 3.2% of the continuous spiral's at
every corner. The coil's series resistance costs about Rs / (2 Z0) nepers
a section, so the change is below 0.1 dB of S21 across the line.

The tests hold the model's inductance to the second closed form (current
sheet, 1.068 nH) within 3%, its DC resistance at the three resistor
corners to the hand count within 1%, and Magic's capacitance to the
shield to the hand figure within 15%.

The coil is extracted as one device, so its own metal is never simulated.
The coil check (``leopard-ladder coils``) traces the drawn coil from LA to
LB through every jumper, refuses a hole or a second contact that would
short a turn, counts the rings and the jumpers and requires each jumper to
join exactly two adjacent rings, and refuses a TopVia2 under the exit
lead. It compares turns, width, space, outer size and opening with the
sizing record. It also counts the drawn path's squares and TopVia2 cuts
and gives the DC resistance, which a test holds to the model's within 5%.
The check runs in CI on the built coil, and the faults
``coil_via_removed``, ``coil_bridged_turn`` and ``coil_merged_jumpers``
show that it catches an open coil, a bridged coil and merged jumpers.
