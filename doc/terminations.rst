Terminations and DC blocks
==========================

The gate line ends at its far end in the gate termination, an rppd
resistor into the gate bias node VG1, which a cap_cmim holds at RF ground.
The drain line ends at its reverse end in the drain termination, an rppd
resistor in series with a cap_cmim to VSS, so that the supply on the drain
line sees no DC path. The input and output are coupled through cap_cmim DC
blocks. Each is a cell of its own, with an xschem template filled from the
sizing record and a Magic script that reads the record's Tcl.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - ports
     - nominal
   * - ``gate_termination``
     - rppd from G to VG1, cap_cmim from VG1 to VSS
     - G, VG1, VSS
     - 50 ohm, 10 pF
   * - ``drain_termination``
     - rppd from D to its tail, cap_cmim from the tail to VSS
     - D, VSS
     - 50 ohm, 10 pF
   * - ``dc_block_in``
     - cap_cmim, top plates on G, bottom plates on RFIN
     - RFIN, G
     - 10 pF
   * - ``dc_block_out``
     - cap_cmim, top plates on D, bottom plates on RFOUT
     - RFOUT, D
     - 10 pF

The values are those of the network files (``tests/cases/amplifier_*.toml``),
written into the record by hand as a first cut, until the sizing search
picks them.

Sizes
-----

The record holds each device's nominal value next to its geometry
(``[termination.gate]``, ``[termination.drain]``, ``[block.input]`` and
``[block.output]``). The geometry was worked out by hand from the typical
figures of the SG13G2 Process Specification:

- rppd (Section 2.8): sheet resistance RSRPPD = 260 ohm/sq, line width
  delta DWRPPD = 6 nm, metal-to-body resistance RCRPPD = 35 ohm um at each
  head, so R = 260 L / (W + 0.006) + 2 x 35 / W.
- MIM capacitor (Section 2.12): CMIMA = 1.5 fF/um2 and CMIMP = 40 aF/um, so
  one plate has C = 1.5 W L + 0.04 x 2 (W + L) fF.

The kit's model cards hold the same figures (``rsh_rppd``, ``rzspec`` and
``weff`` of the rppd card, ``cap_carea`` and the cmim_core CJSW), which
``tests/test_terminations.py`` reads.

.. list-table::
   :header-rows: 1

   * - record table
     - geometry
     - hand value
   * - termination.gate.resistor
     - W = 19 um, L = 3.39 um, bar 0
     - 46.38 + 3.68 = 50.06 ohm
   * - termination.drain.resistor
     - W = 35 um, L = 6.46 um, bar 0
     - 47.98 + 2.00 = 49.98 ohm
   * - every return cap and DC block
     - 2 plates of 57.7 x 57.7 um
     - 2 x 5.003 = 10.006 pF

A MIM plate may not exceed 5625 um2 (MIM.g of the layout rules), so 10 pF
takes two plates in parallel. The Magic generator draws them stacked in y,
with the top plates joined in TopMetal1 and the bottom plates in Metal5.
The record's check refuses a plate above MIM.g, a side under MIM.a, an rppd
under Rppd.a or Rppd.e, and any rppd with bar other than 0 (the
generator's contact bars fail CntB.h1). The tests hold each geometry to
its nominal value within 5% by the formulas above, which a factor of 2 in
any dimension misses by far.

Current-carrying width
~~~~~~~~~~~~~~~~~~~~~~

The drain termination takes the reverse waves of the four stages. At low
frequency they add in phase, so at full class-A swing the resistor carries
up to 4 x 15 mA / 2 = 30 mA peak. The gate termination takes at most the
input wave, 16 mA peak at 8 dBm, the input of a 14 dBm output at 1 dB
compression with 7 dB of small-signal gain. The record holds these peaks
as ``peak_current_ma``.

The width is chosen so that the peak stays within the kit's DC ratings,
which leaves margin for RF, where the heating follows the RMS current. Two
ratings apply:

- the body, 1.2 mA per um (IMRPPD, process specification Section 2.8);
- the one contact row at each head (bar 0), 0.3 mA a contact (JMAXCNT,
  Section 2.15) at a pitch of 0.34 um (Cnt.a plus Cnt.b), which is
  0.88 mA per um.

The contacts set the width, 30 mA x 0.34 / 0.3 = 34 um for the drain
termination and 16 mA x 0.34 / 0.3 = 18.1 um for the gate termination,
which were rounded up to 35 and 19 um. The record's check refuses a width
below the larger of the two needs, and a test counts the contacts of each
head in the built layout (103 and 56) against the peak current.

Layout
------

``layout/passives.tcl`` holds both floor plans, and each cell's script
calls one with its record table and port names.

In a termination the resistor lies left of the plates, its length along y.
Each head's Metal1 and Metal2 strip is widened into a Metal2 landing 4 um
tall across the resistor's width, with via arrays up to TopMetal2 at the
line end and up to TopMetal1 at the other end. The TopMetal1 runs right
onto the top plates, and in the gate termination also to VG1 at the top
edge, 3 um wide because the bias node carries no current. A ptap ring with
a Metal1 to Metal5 band closes the cell. The bottom plates join the band's
right side in Metal5, so the return current reaches VSS beside the plates.
The ring ties the substrate, which is the rppd's third terminal in the
kit's LVS deck. The DC blocks have no ring, because a cap_cmim has no
substrate terminal. signoff ties the substrate node of their extracted
netlist to ground.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - pins
   * - ``gate_termination``
     - 91.9 x 127.0
     - G on TopMetal2 at the bottom edge (19 um wide), VG1 on TopMetal1 at
       the top edge, VSS on the Metal5 band at the bottom right corner
   * - ``drain_termination``
     - 107.9 x 127.0
     - D on TopMetal2 at the bottom edge (35 um wide), VSS as above
   * - ``dc_block_in``, ``dc_block_out``
     - 71.5 x 119.0
     - the pad (RFIN, RFOUT) on TopMetal2 along the left edge, the line
       (G, D) on TopMetal2 along the right edge

The bottom plates face the pad, so their larger capacitance to the
substrate loads the pad rather than the line.

Magic writes no EXTBlock for rppd, which the kit's LVS deck needs to find
the resistor, so ``layout/extblock.py`` adds it to the terminations' GDS
over the resistor's poly by 0.18 um (Rppd.d), as the kit's PCell draws it.

``make layouts`` checks the new cells as well. In each termination it
traces the ring to the VSS label in metal and measures the rppd body and
both MIM plates against the record, and in each DC block it measures the
plates against the record.

Impedance
---------

``benches/termination_sp.sp`` feeds 1 A of AC current into each
termination's line end, with VG1 and the drain supply brought in through
1 mH, and prints the real and imaginary part of the impedance at 1 and
8 GHz. It drives each DC block at the pad side with the line side shorted
and prints the series reactance at 1 GHz. The stretch rows of
``signoff/twa.toml`` record every figure at tt, ss and ff, whose resistor
corners are res_typ, res_wcs and res_bcs and whose capacitor corners are
cap_typ, cap_wcs and cap_bcs.

The figures below are those of ``make test`` at a548d20 (its ``signoff run
signoff/twa.toml``, on the extracted netlists) and of ``signoff sim
signoff/twa.toml termination_sp --corner CORNER --schematic`` at the same
commit. In ohm:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - tt, schematic
   * - gate, Re Z, 1 GHz
     - 51.98
     - 56.62
     - 47.34
     - 50.03
   * - gate, Im Z, 1 GHz
     - -16.06
     - -14.68
     - -17.76
     - -15.95
   * - gate, Re Z, 8 GHz
     - 51.90
     - 56.51
     - 47.28
     - 50.03
   * - gate, Im Z, 8 GHz
     - -4.01
     - -4.22
     - -3.88
     - -2.48
   * - drain, Re Z, 1 GHz
     - 51.71
     - 56.51
     - 46.91
     - 49.87
   * - drain, Im Z, 1 GHz
     - -16.28
     - -14.96
     - -17.93
     - -16.05
   * - drain, Re Z, 8 GHz
     - 51.40
     - 56.11
     - 46.68
     - 49.83
   * - drain, Im Z, 8 GHz
     - -5.96
     - -6.55
     - -5.47
     - -3.50
   * - input block, X, 1 GHz
     - -15.87
     - -14.43
     - -17.62
     - -15.91
   * - output block, X, 1 GHz
     - -15.87
     - -14.43
     - -17.62
     - -15.91

Against the nominal 50 ohm, the real part of the extracted gate
termination is 4.0% high at tt, 13.2% high at ss and 5.3% low at ff, and
that of the drain termination 3.4% high, 13.0% high and 6.2% low. The rppd
corners thus move the gate termination by 8.9% and the drain termination
by 9.3% either way from tt. On the schematic they move by 9.3% and 9.6%,
which are the hand values at the corners' sheet resistance (286 and
234 ohm/sq give 54.70 and 45.42 ohm for the gate termination against
54.67 and 45.39 ohm simulated). The end resistance is the same at every
corner, so each move is a little under the 10% of the sheet, and least
for the narrower gate resistor, whose ends are the larger part of it.

At tt the schematic gives the hand values within 0.3%. The extracted
netlist is 1.95 ohm above it for the gate termination and 1.84 ohm for the
drain termination. That difference holds the wiring resistance between
the pins and the resistor, less the 2 x 4.5 ohm um / W (0.47 and 0.26 ohm)
that the kit's card takes off the end resistance when Magic marks the
resistor postsim = 1.

The imaginary part at 1 GHz is the return capacitor's, -15.9 ohm for
10 pF. It moves as 1 / C with the capacitor corner (10% more capacitance
at ss, 10% less at ff), from -8.6% at ss to +10.6% at ff for the gate
termination. With it a termination reflects |Gamma| = 0.16 at 1 GHz at
tt. At 8 GHz the capacitor gives -2.0 ohm, and the rest is the
capacitance of the resistor and its wiring to ground, which is larger for
the wider drain resistor. The DC blocks' reactance is that of 10.03 pF at
tt, and moves with the capacitor corner in the same way.
