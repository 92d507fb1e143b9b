Design review
=============

The plan of the amplifier was reviewed once before any design work, and a
second set of cases was later found by reading the plan and the
specification. Each finding is listed below with its failing case, the fix
that the plan took, and the test or run of this project that covers it. A
row whose covering test or run is not built yet says so, and the part
stays on the pending list (``signoff/pending``) until it is.

The figures of the failing cases in the first review and in the review of
the coil form are those of the plan's design review (Design review of the
TWA plan). They came from its hand calculations, small ngspice runs of the
plan's cell, a lumped network solve and a Magic extraction of four
fingers, and no command of this project makes them. SR4's 20 to 40% is an
estimate from reading, written at a3a6093, and no run made it either.
Every other figure names the command and the commit that made it. Two
scripts print most of them, ``.venv/bin/python tools/cell_figures.py``
(the cell figures script) and ``.venv/bin/python tools/spiral_figures.py``
(the spiral figures script), both run at 55dc79b.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - DR1
     - high
     - A cascode gate bias taken from a resistor divider follows VDD. At ss
       and 2.97 V it falls to 1.80 V, the cascode node sits at 0.32 V and
       S21 at 7 GHz drops by 1.2 dB.
     - The cascode gate bias comes from a cascoded replica fed by IBIAS.
       Cell values are taken per corner and per supply, and ss at 2.97 V
       is the named worst case.
     - The replica bias is laid out, and the cell extraction
       (``leopard-ladder cell --extract``) runs the cell on it at tt, ss
       and ff and at 2.97, 3.3 and 3.63 V (see the note on the cells). In
       ``make cells`` at 95ae79a, whose schematic set equals the committed one, the
       cascode node at ss and 2.97 V is at 0.821 V, not 0.32 V,
       and ss at 2.97 V is the worst case for abs gm at 7 GHz (77.0 mS, 4%
       below tt at 3.3 V). The lowest cascode node is at ff and 2.97 V
       (0.714 V). On the extracted netlists the replica's bench
       (``bias_op``) puts the cascode node at 0.825 V at ss and 2.97 V
       (``signoff sim`` at 95ae79a), and its rows hold it at every corner
       and supply in each signoff run.
       ``tests/test_cell.py`` re-runs one case against the committed
       files. The sp bench at ss and 2.97 V (the locked rows) is pending.
   * - DR2
     - high
     - With VDD up and IBIAS absent, a divider holds the cascode gate while
       the common-source gate is at 0 V, and the cascode node floats to
       1.62 V at 3.63 V, above the 1.5 V that the thin-oxide device allows.
     - The cascode gate bias collapses when IBIAS is absent.
     - Not built yet. The startup bench with IBIAS at zero at ff and
       3.63 V, with a goal on the thin-oxide Vds, is pending.
   * - DR3
     - high
     - At ff and 3.63 V the network solve gives K = 0.77 near 11.8 GHz and
       a transient keeps oscillating. The cell's input conductance is
       negative from 5 to 7 GHz and Y12 reaches 1 mS near 12 GHz.
     - A real rsil gate resistor of a few ohm in each cell, and K at ff and
       3.63 V from 0.1 to 20 GHz as a constraint of the sizing search.
     - The gain cell contains the rsil resistor, 3.19 ohm at the typical
       resistor corner (ngspice on the resistor alone, cell figures
       script). The negative input conductance came from the schematic's
       single cascode instance (CR2 below). With the cascode one device
       per finger, Re Y11 at 7 GHz stays positive at tt, ss and ff with
       the rsil shorted, 2.14 to 3.22 mS on the schematic and on the
       extracted cell (cell figures script). The rsil stays until K is
       re-solved. The k_min rows and the startup bench are not built
       yet.
   * - DR4
     - medium
     - With rfmode = 0 the kit's lv device has about 0.5 ohm of gate
       resistance at 40 fingers, and with rfmode = 1 a fixed 40 ohm. The
       closed-form S21 at 7 GHz moves from 16 to 10 dB with the switch.
     - rfmode = 0, with the finger resistance estimated by hand from the
       finger layout.
     - The cell netlists use the kit's default rfmode = 0. The hand
       estimate of the finger resistance for the layout (0.75 ohm for the
       common-source device) is in the note on the cells and is printed by
       the cell bench (``signoff sim`` at b6d0b74). ``tests/test_cell.py``
       shorts the rsil (SR2) and holds the card's gate resistance by hand
       (0.501 ohm) to Re(1/Y11) at 7 GHz with the cascode node at AC
       ground (0.502 ohm). With the cascode in place, Re(1/Y11) is
       9.4 ohm, mostly the cascode's effect through the common-source Cgd,
       so that comparison is kept as a listed miss and the cascode's share
       is held between 5 and 15 ohm. The test prints none of these
       figures. The cell figures script prints them with the test's own
       functions.
   * - DR5
     - high
     - Stage 3 at half width costs only 0.56 to 0.93 dB of S21, inside the
       margin of the design. If the schematic is drawn by hand and the
       fault goes into the sizing record, LVS catches a size mismatch in
       place of the electrical fault.
     - One source of sizes writes both the schematic and the layout, and a
       goal holds each stage's current to 0.8 to 1.2 of the mean of the
       four.
     - The sizing record writes the gain cell's schematic through a
       generator and is read by its Magic script, and the record tests hold
       the xschem netlist to it. The stage 3 fault and the current-balance
       goal are not built yet.
   * - DR6
     - high
     - The drain termination at half value reflects only -9.5 dB, and with
       a feed sized with margin S22 with the fault still passes the -6 dB
       row. LVS does not compare resistor bodies.
     - A goal on the highest S22 from 2 to 7 GHz, where the feed does not
       mask the termination, and a feed with real margin at 1 GHz.
     - Not built yet.
   * - DR7
     - medium
     - The kit checks the wide-line space TM2.bR only outside the IND
       marker, so a spiral drawn at 3 to 5 um space with one gap cut to
       2.5 um passes DRC.
     - The spacing fault cuts one gap below 2.0 um, so TM2.b fails. The
       spirals are drawn at 2.0 um space or more by choice.
     - The line spiral is drawn at the record's space of 2.0 um, which the
       spiral sizing picked as the best Q, and the record and the sizing
       refuse a space below 2.0 um (tested at 1.99 and 2.0 um). The
       fault ``tm2_spacing`` narrows one gap of the line spiral to 1.9 um
       and must fail drc of the line spiral in every ``signoff run``.
   * - DR8
     - medium
     - A shield with its via to VSS missing passes every check, and a ptap
       ring with its Metal1 strap cut still reaches VSS through the
       substrate.
     - The own layout check traces each shield and ring to the VSS label
       in metal, with counts from the sizing record.
     - ``leopard-ladder layouts`` (``make layouts``, part of ``make
       test``) traces each shield and ring with KLayout's netlist
       extraction from Metal1 up, so that a path through the substrate or
       a well does not count. It checks the shield's coverage of the coil
       and the direction of its strips under each side, and the ring's
       diffusion, contacts and closed Metal1 band, with the strip count
       and ring from the sizing record. The ring's diffusion must be at
       least 0.30 um wide everywhere (one contact row) and its Metal1 band
       at least 0.25 um (one Via1 row), from the kit's layout rules for
       Cont and Via1. Every device of the record's cell must lie inside
       the ring in the record's count, and a W or L that differs from the
       record's by 0.005 um (the drawing grid) or more fails.
       ``tests/test_layout_check.py`` removes the shield, floats it, turns
       its strips, removes the ring, cuts its strap, and garbles or drops
       the GDS, and each fails. It narrows the ring's diffusion to 0.300
       and 0.299 um and its band to 0.250 and 0.249 um on each side, and
       moves each device's W and L in the record by 0.004 and 0.005 um.
       Only 0.300 um, 0.250 um and 0.004 um pass. A finger count off by
       one, a device moved out of the ring, a missing device layer and a
       garbled or missing device in the record each fail. The faults
       ``shield_removed`` and ``guard_ring_removed`` make the check fail
       in every ``signoff run``. The feed spiral is not drawn yet.
   * - DR9
     - high
     - The CI budget summed to 37 minutes before faults, the faults re-ran
       DRC and LVS with extraction, and several steps had no line.
     - Every step is timed on the real cells, faults run two at a time and
       rebuild only what they touch, and 10 minutes are kept spare.
     - The README's verification section holds the step timings for the
       gain cell and the line spiral, from two runs of ``.ci/run`` on 8
       and on 2 cores, with an estimate for the whole amplifier. The
       estimate is not a measurement.
   * - DR10
     - low
     - A P1dB of 14 dBm needs about 19 mA per cell, which breaks the 80 mA
       row at ff and 3.63 V with a plain diode replica. The drains sit at
       2.92 to 3.01 V, not 3.2 V.
     - Cascoded replica, corrected headroom figures, and the 14 dBm stretch
       row recorded as in conflict with the 80 mA row.
     - Not built yet. The pcomp bench is pending.
   * - DR11
     - medium
     - At tt and 3.3 V with 14 dBm out the drain peaks at 4.43 V, and
       0.33 V higher at 3.63 V, while the hv device is given for a 3.3 V
       supply.
     - Benches report the peak Vds, Vgs and Vgd of both device types, with
       goals on the thin-oxide Vds and the hv Vgd.
     - Not built yet for the large-signal benches. The gain cell bench
       reports the cascode node, which is the thin-oxide device's Vds at
       bias.

Second review
-------------

These cases were found by reading the plan and the specification. Each was
then checked with the shortest run that would show it, where one exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - run
     - outcome
   * - SR1
     - An open or shorted coil passes DRC, LVS, extraction and every row,
       because the spiral is extracted as a device and simulated from its
       model, and the own layout check looks only at shields and rings.
     - The faults ``coil_via_removed`` and ``coil_bridged_turn`` in every
       ``signoff run``.
     - Fixed for the line spiral, whose coil is now drawn one TopMetal2
       ring per turn. The kit's LVS deck reads turns, width, space and
       inner size from that form, and lvs compares them with the
       schematic. The deck merges TopMetal2 and TopMetal1 and counts only
       TopMetal2, so the vias, bridges and jumpers are the coil check's
       part (``leopard-ladder coils``). It traces the drawn coil from LA to
       LB through every jumper, refuses a hole or a second TopVia2 contact
       that shorts a turn, counts the rings and the jumpers, and compares
       turns, width, space, outer size and opening with the sizing record.
       It fails a difference of 0.010 um or more from the record, which
       its tests show with cases at 0.009, 0.010 and 0.011 um. It runs in
       CI on the built coil, and both faults make it fail. The feed spiral
       is not drawn yet, and the own layout check's pending row says that
       the coil check must run on it too.
   * - SR2
     - The rsil gate resistor is said to stand for the finger resistance,
       which silicon adds again. The planned comparison of the hand
       estimate with Re Y11 agrees exactly when the finger resistance has
       been left out, because Re Y11 contains the rsil.
     - The cell bench at tt, ss and ff (``signoff sim signoff/twa.toml
       cell_sp --corner tt,ss,ff`` at b6d0b74, see the note on the
       cells). The estimated 0.75 ohm of finger resistance in series at
       the gate adds 5.7 to 6.1 mNp per section to the gate-line loss at
       7 GHz.
     - The rsil is treated as damping only. The finger resistance is
       estimated apart, and the S21, S11 and noise rows must also hold
       with it added in series at each gate, while K is held without it.
       The amplifier benches that do so are pending.
   * - SR3
     - The spiral resistance had no process corner, so the ss and ff rows
       would run with typical metal.
     - The spiral bench at tt, ss and ff gives 2.52, 2.87 and 2.17 ohm
       at 7 GHz for the sized coil (``signoff sim signoff/twa.toml
       spiral_sp --corner tt,ss,ff`` at b6d0b74, see the note on the
       cells), and a tool test holds the ratios of the model's DC
       resistance across the resistor corners to those of the
       specification's TopMetal2 sheet resistance. Before the skin ladder
       was held to the conductor's internal inductance (f9c7b6d), this
       row gave 3.35, 3.92 and 2.73 ohm from the same bench (the figures
       of this note at 7f66626).
     - Fixed in the spiral model, which takes the TopMetal2 sheet
       resistance at its maximum in the kit's worst-case resistor corner
       and at its minimum in the best case. The skin ladder is now held
       by the internal inductance at every corner, so it adds the same
       resistance at each, and the spread at 7 GHz comes from the DC
       resistance alone. The part of the skin loss that the ladder leaves
       out (see the note on the spiral model, section Skin ladder) is in
       no corner, so the figures at 7 GHz are low by that part at
       each.
   * - SR4
     - No simulation contains the mutual inductance between gate and drain
       coils, which can raise the reverse feedback near 12 GHz by 20 to
       40% and so move K below 1.
     - The tool's network solution with the line coils placed in two rows
       (see the note on the amplifier network). The filament sum over the
       drawn ring form gives -18.6 pH (k = -0.019) between neighbours in a
       row at 160 um pitch and +1.2 pH between facing coils 300 um apart.
       In the floorplan test case the couplings move S21 by at most
       0.155 dB and lower abs(S12) by 0.35 to 0.72 dB from 1 to 10 GHz.
       ``tests/test_network_figures.py`` holds these figures as printed
       here, and ``.venv/bin/python -m pytest -q
       tests/test_network_figures.py`` passes at b6d0b74.
     - Built in the network solution, which takes couplings as signed
       pairs or from a floorplan of the drawn coil geometry and winding
       sense, and is checked with them against ngspice. The amplifier is
       not drawn, so its real placement, the feed's coupling and the sp
       and startup benches with the couplings are still pending. K of our
       own cell with the couplings is not solved until the cell values per
       corner are extracted.

Review of the coil form and the cascode gate resistance
-------------------------------------------------------

These cases concern two later changes of the plan: the coil drawn as one
TopMetal2 ring per turn with TopMetal1 jumpers, so that the kit's LVS deck
reads its turns, and the cascode's gate resistance in the two views of the
gain cell.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - CR1
     - high
     - With every jumper's descent in the same column, a square-cornered
       jumper stepped one pitch per ring overlaps the next one by 8 um.
       The two merge and short ring 2 end to end (about 0.48 nH left of
       1.08 nH). DRC merges the shapes, the deck counts only TopMetal2,
       the coil stays one DC net, and the model keeps 1.08 nH. A stray
       TopVia2 where the exit lead crosses a jumper is missed the same
       way.
     - The descents are one pitch apart about the coil's axis (12 um for
       the sized coil), which leaves the coil's space (2.0 um) of
       TopMetal1 between neighbouring jumpers. From 5 turns on the ring ends
       move out over the descents, so the jumpers on one ring stay a space
       apart, and the generator draws 2 to 8 turns.
       The coil check counts turns - 1 TopMetal1 pieces, requires each to
       join exactly two adjacent rings, and refuses a TopVia2 under the
       exit lead.
     - The fault ``coil_merged_jumpers`` (every descent on the axis) in
       every ``signoff run``, which passes drc and lvs and fails the coil
       check. The coil check tests ``test_merged_jumpers_fail``,
       ``test_skipped_ring_fails`` and
       ``test_topvia2_under_the_exit_lead_fails``.
   * - CR2
     - medium
     - Magic writes one sg13_hv_nmos per gate stripe, so the signed-off
       netlist has 80 devices of 5 um and about 0.7 ohm at the cascode
       gate, against 35.3 ohm for the schematic's single 80-finger instance,
       because the kit's hv card adds its gate resistance once per
       instance. LVS merges parallel fingers, so no check held the views
       together, and the pre-layout K and S12 were judged on a circuit that
       neither signoff nor silicon has.
     - The schematic netlists both transistors as Magic extracts them, one
       single-finger device per finger with pre_layout = 0, as xschem
       instance vectors written from the record. Both netlists hold 162
       device instances, and lvs of ``signoff run signoff/twa.toml`` still
       passes (run at 55dc79b, whose cells and benches are those of
       b6d0b74). The rsil is judged against this netlist (see the note on
       the cells).
     - ``tests/test_cell_views.py`` compares Y11, Y12 and Y21 at 1, 7 and
       12 GHz and the cascode gate impedance at 7 GHz of the schematic and
       the ``signoff extract`` netlist at tt, and fails on the kept copy of
       the single-instance schematic. The cell bench at tt, ss and ff gives
       abs Y12 at 12 GHz of 0.12 to 0.13 mS on the schematic and 0.75 mS
       extracted (``signoff sim`` at b6d0b74), and 1.52 to 1.62 mS on the
       kept single-instance schematic (cell figures script). The layout
       revised in step 1 gives 0.22 to 0.23 mS extracted (Cells, section
       Results). The network
       solve of the amplifier with the cell's data at every corner and
       supply is in the Amplifier network note, section The amplifier with
       the cell's data.
   * - CR3
     - low
     - The spiral model assumed one underpass and two TopVia2 arrays. The
       ring form has 2 (turns - 1) via arrays, turns - 1 jumpers and a
       TopMetal2 exit lead, about 1.72 ohm at DC for the first cut of the
       line coil against 1.54 ohm in the model, counting corners as whole
       squares.
     - The model's series branch follows the drawn path (rings, exit lead,
       jumpers and their vias, corners at 0.56 square), 1.62 ohm at DC for
       the first cut and 1.31 ohm for the sized coil (spiral figures
       script). The coil check counts the drawn path's squares on each
       layer and its TopVia2 cuts (1.64 ohm for the first cut with the
       leads to the IND edge, which
       ``test_first_cut_resistance_matches_the_hand_figures`` holds within
       0.005 ohm and which passes at b6d0b74).
     - ``test_model_resistance_follows_drawn_path`` holds the model's DC
       resistance to the count within 5%, and within 1% once the leads
       that the model leaves out are taken off, at 3 turns on the built
       coil and at 2, 4, 5 and 7 turns on coils drawn in the test.

Review of the amplifier's build plan
------------------------------------

These cases come from a review of the plan's steps from the two cells to
the signed-off amplifier. The amplifier is built in eight steps: (1) the
gain cell's layout revised and the cell data taken from the extracted
cell, (2) the feed spiral and the remaining leaf cells, (3) the sizing
search, (4) the amplifier's schematic and sp bench, (5) the whole layout
through signoff, (6) ground and tap inductance with the block's faults,
(7) the large-signal benches, and (8) the views, the 500-sample Monte
Carlo and the crossing runs. The figures of the failing cases are the
review's, and no command of this project makes them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - AR1
     - high
     - A solid VSS plane under a line coil screens it. Its image takes the
       coil from 1.081 nH to about 0.53 nH with the plane at Metal5, and to
       0.65 nH at Metal1, so Z0 falls from 50 ohm to 35 or 39 ohm. The
       coil's model ignores what lies below it and RC extraction gives no
       inductance, so no check would see it.
     - The VSS plane runs around and between the coils and under the
       cells, and never enters an IND marker. Inside a marker only the
       slotted Metal1 shield and the coil's own TopMetal1 jumpers may lie
       below the coil, and the own layout check refuses anything else.
     - Step 5, with the whole layout: a layout check test that adds a
       Metal5 sheet under a coil in a copy and expects the failure. Not
       built yet. The amplifier's layout is on the pending list.
   * - AR2
     - medium
     - The output budget left out the drain line's own DC drop. The drain
       coils carry 4, 3, 2 and 1 times the cell current, so tap 1 sits
       10 R I below the output (0.24 V at 18.5 mA and 1.31 ohm). The
       largest output at tt and 3.3 V is then about 1.36 V peak
       (12.6 dBm), and at ss, 2.97 V and the highest metal resistance about
       8.4 dBm.
     - The sizing search budgets every tap's headroom with the line's DC
       drop. The 14 dBm row needs a lower knee and smaller drops (a wider
       feed and wider drain coils near the output, a lower cascode node).
       Where it can't be met it stays printed as unmet with this analysis.
     - Step 3: the search's headroom test against a hand sum at one
       candidate. Step 7: pcomp at tt and at ff and 3.63 V. Neither is
       built yet. Both are on the pending list (sizing:search,
       bench:pcomp).
   * - AR3
     - medium
     - All four cells follow one single-finger replica, so its mismatch
       moves them together. At ff and 3.63 V, with IBIAS set for 18.5 mA,
       the cell current had a sigma of 3.7% over 59 seeds, and about 8%
       of parts drew more than 80 mA for the four cells.
     - The replica has at least 8 fingers of each device (a sigma of about
       1.3%), the search keeps the supply current at or below 80 mA with
       three sigma of mismatch added, and the supply current is a figure
       of the 30-sample mismatch run.
     - Step 2 is built at 95ae79a, with 8 fingers of each device in the
       record, the replica's layout and its bench (``bias_op``), whose
       30-sample mismatch row gives a cell current sigma of 1.26% at ff and
       3.63 V (``signoff run signoff/twa.toml --only drc,lvs,pex,spec -v``,
       see the note on the cells). Step 8, the 30-sample mismatch row of the supply current, is
       not built yet.
   * - AR4
     - medium
     - The search had the drain current and the finger count both free,
       but scaled Y at one current per finger (0.1875 mA, the only density
       with data). 18.5 mA on 80 fingers is 23% above it, and reaching it
       at that density takes 99 fingers while the line coil stays fixed.
     - The cell data are taken at three densities per finger at every
       corner and supply and interpolated in density, and the line coil is
       re-sized with the cell.
     - Step 1 (this part is built): ``make cells`` writes the
       extracted cell's set at 0.15, 0.1875 and 0.225 mA per finger, nine
       cases each, and ``leopard-ladder cell --density`` and
       ``cell.case_data`` interpolate on the quadratic through the three.
       ``tests/test_cell_density.py`` holds the interpolation at 0.21 mA,
       at tt and 3.3 V, to a run there within 6e-4 of each Y entry. The
       largest difference is 3.26e-4 (Y21 at 12 GHz), against 4.77e-2 for
       the nearest density and 1.01e-2 for the line through the two lower
       densities (``.venv/bin/python tools/cell_density_figures.py`` at
       95ae79a). Step 3: the search's scaling check at the pick, Y21 and
       Y11 at 7 GHz within 5% of a run at the chosen size. Not built yet.
   * - AR5
     - low
     - The class-A output was written as N Idc Z0 / 4, which gives 0.75 V
       (7.5 dBm) at 15 mA, 6 dB below the plan's own 1.50 V. A search that
       ranks by it prints outputs 6 dB low.
     - N Idc Z0 / 2.
     - Step 3: the search's output-estimate test against a hand figure.
       Not built yet.

Review of the leaf cells
------------------------

These cases come from a review of the feed, the replica, the terminations
and the DC blocks, read with the network solve on the extracted cell, and
from a second review of the plan's changes that followed it. The figures of
the failing cases are the review's, and no command of this project makes
them. The rows of the decoupling cell and the replica's dummies (LR1, LR4,
PR1 and PR4) belong to the next repair and are not listed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - LR2
     - medium
     - The feed is one pi section. A segmented calculation puts its
       self-resonance at 5.8 to 6.3 GHz (pi section 4.96 GHz) and its
       impedance at 8 GHz at -j400 to -j630 ohm (-j286 ohm), so the worst
       S22 moves from -8.08 to -7.41 dB at ss and 2.97 V. It also shows a
       series resonance at 15 to 18 GHz that no pi section holds.
     - Every coil is a ladder of 8 sections of equal metal length, coupled
       by their mutual inductance, with the shield capacitance, the
       jumpers' crossings and the side walls between turns along the
       winding (Spiral model note, section Ladder of sections).
     - ``test_ladder_against_segmented_calculation`` holds the ladder to
       our own segmented calculation (252 pieces for the feed) within 5%
       in self-resonance and 20% in abs(Z) at 8 GHz. The feed's ladder
       gives 5.94 GHz and 21.7 - j494.1 ohm, the segmented calculation
       5.99 GHz and 23.0 - j509.3 ohm, and the ladder's series resonance
       lies at 16.5 GHz (13.6 ohm). The worst S22 of the extracted cell
       set is -7.45 dB with the ladders and -7.86 dB with pi sections, both
       with the passives at their corners (``tools/ladder_figures.py`` at
       158085d).
   * - LR3
     - medium
     - The cases held 50 ohm and 10 pF at every corner and the coils at
       typical metal, while signoff's ss and ff take the passives at their
       worst and best case. The extracted terminations span 46.9 to
       56.5 ohm.
     - The tool's nine cases take rppd and cap_cmim from the kit's corner
       files, and the coils at their metal corners, as signoff's corners
       do (ss at worst case, ff at best case). rsil is inside the cell
       data, whose runs load the same corners.
     - ``tests/test_passives.py`` holds the gate termination at ss to
       286 x 3.39 / 19.006 + 70 / 19 = 54.70 ohm from the kit's sheet
       resistance (1.1 times 260 ohm per square), and the caps to 1.1 and
       0.9 times typical. ``test_nine_cases_take_the_coils_at_their_metal_corners``
       holds the coils' ladders at maximum metal at ss and minimum at ff.
       The nine-case tables of the Amplifier network note are run again.
   * - PR2
     - high
     - Magic's extraction put each coil's capacitance to the shield at its
       two pins (92 fF at each end of the feed), so the signed-off netlist
       held the pi section whatever the model said, or the capacitance
       twice if the ladder added its own.
     - The ladder carries the capacitance. The own extraction calls the
       coil with cshield=0 and writes Magic's total at the ladder's nodes
       in the model's proportions, so it is held once and signoff takes
       the netlist (Spiral model note, section Extraction).
     - signoff's pex and coil benches at tt, ss and ff.
       ``test_signed_off_netlist_against_the_ladder`` holds each netlist to
       the tool's ladder with Magic's total within 1e-3; Magic's total at
       the feed's pins misses by 248%.
   * - PR3
     - medium
     - The filament sums give 8.60 nH for the feed against 9.12 nH by
       modified Wheeler (0.979 against 1.081 nH for the line coil). A
       ladder built from them alone is 7% off the pi section at 1 GHz and
       fails the feed's goals.
     - The filament sums only share out the closed-form total.
     - ``test_inductance_is_the_closed_form_shared_by_the_filament_sums``,
       and ``test_ladder_against_pi_at_1ghz`` within 2% (1.4% for the feed,
       59.10 against 59.96 ohm). The feed's bench on the ladder reads
       9.052 nH at 1 GHz by -1 / Y12, under its goal of 9.1 nH, because the
       capacitance along the winding lowers -1 / Y12. The goal's row stays
       open in ``signoff/pending``, for the sizing search.
   * - PR5
     - low
     - The plan quoted the terminations as 51.7 to 56.5 ohm, tt to ss
       only. ff gives 46.9 ohm (drain) and 47.3 ohm (gate).
     - 46.9 to 56.5 ohm, about 9% either side of tt.
     - The corner test of LR3. The tool's corner values are the schematic
       figures, 45.42 to 54.70 ohm for the gate termination, and the
       extracted cells lie about 2 ohm above them from wiring
       (Terminations and DC blocks note).
