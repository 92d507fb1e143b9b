* Lumped models of the TopMetal2 spirals, over a Metal1 patterned ground shield on VSS.
*
* Sources
*   [1] S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee, "Simple Accurate
*       Expressions for Planar Spiral Inductances", IEEE JSSC, 1999 (modified Wheeler form).
*   [2] C. P. Yue and S. S. Wong, "Physical Modeling of Spiral Inductors on Silicon",
*       IEEE Trans. Electron Devices, 2000 (effective resistance, oxide and underpass capacitance).
*   [3] SG13G2 process specification, Section 2.13 (sheet resistances), Section 2.14 (TopVia2),
*       Section 2.16 (layer thicknesses).
*   [4] The kit's typical ITF stack (sg13g2 technology): every dielectric from Metal1 to
*       TopMetal2 has er = 4.1.
*
* The subcircuit carries the name and parameters of the kit's inductor device (inductor2, with
* w, s, d and nr_r in metres, d the inner diameter), because the kit's LVS deck extracts our
* coil as that device. The model itself is of our square ring form, not of the kit's octagonal
* PCell. Each turn is a TopMetal2 ring open at the middle of its bottom side, the openings
* w + 2s wide and in one column. A TopMetal1 jumper of the coil width under each opening steps
* from the right end of one ring to the left end of the next ring in, with a TopVia2 array under
* both of its ends, and the inner end leaves on a TopMetal2 lead of the coil width down through
* the openings. The descent of jumper k is (k - (nr_r - 2) / 2) pitches from the axis, so
* neighbouring jumpers are one pitch apart. The generator draws 2 to 4 turns, and the model
* holds for those. At 4 turns the outer two descents fall on the landings, so those jumpers
* have one corner instead of two. The path is counted from the coil's outline. The
* straight leads from the outline to the IND edge (lead - 2 um each, 1 square at lead = 10 um)
* are not device parameters and are left out (0.02 ohm). The capacitance of the coil and
* jumpers to the shield is not in this model, because the project's extracted netlist carries
* it from Magic's flat extraction of the drawn coil, split half to each end. The hand values
* below are the check on that extraction.
*
* Hand calculation for nr_r = 3, w = 8, s = 2.5, outer = 110 (pitch p = 10.5)
*   Inductance [1], square K1 = 2.34, K2 = 2.75
*     d_in = 110 - 2*3*8 - 2*2*2.5 = 52 um, d_avg = 81 um, fill = 58/162 = 0.358
*     L = K1 mu0 n^2 d_avg / (1 + K2 fill) = 1.080 nH (current sheet form of [1]: 1.068 nH)
*     The exit lead inside the coil (25 um) crosses the bottom turns at right angles and adds
*     about 0.01 nH of its own, which is left out.
*   Series resistance at DC, along the centreline from the centre of each via landing. A
*   square corner conducts as 0.56 square rather than the 1 square its centreline gives.
*     rings 8 sum(a_k) - (2n - 1) p = 972 - 52.5 = 919.5 um, exit lead (n - 1) p + w/2 = 25 um,
*     outer lead w/2 = 4 um, 948.5 um on TopMetal2 with 4n + 2 = 14 corners, 112.40 squares
*     jumpers 2 p (floor((n - 1)^2 / 4) + 1) + (n - 1) p = 63 um on TopMetal1 with
*     2 (n - 1) = 4 corners, 6.12 squares
*     2 (n - 1) = 4 TopVia2 arrays of 4 x 4 cuts at 1.1 ohm per cut [3, Section 2.14], 0.275 ohm
*     Rdc = 112.40 Rs(TM2) + 6.12 Rs(TM1) + 0.275 = 1.236 + 0.110 + 0.275 = 1.62 ohm typical
*     The via resistance is held at its typical value at every corner, because [3] gives
*     0.5 and 2.2 ohm per cut as limits and not as corners.
*   Skin effect [2]
*     rho = Rs t, TopMetal2 t = 3.0 um, TopMetal1 t = 2.0 um [3, Section 2.16], at 8 GHz
*     delta = sqrt(rho / (pi f mu0)) = 1.02 um and 1.07 um (typical)
*     R(f) / Rdc = (t / delta) / (1 - exp(-t / delta)) = 3.10 on TopMetal2, 2.21 on TopMetal1,
*     so dR = 2.60 + 0.13 = 2.73 ohm at 8 GHz
*     The ladder Rx || Lx has its corner at fskin = 8 GHz, where it adds Rx / 2, so
*     Rx = 2 dR = 5.46 ohm and Lx = Rx / (2 pi fskin) = 0.11 nH. Lx is taken out of the main
*     inductor, so the low-frequency inductance stays at L. At fskin the inductance has fallen
*     by Lx / 2 (5%), which is the internal inductance that the skin effect removes. Below
*     fskin the ladder's dR grows as f^2, not as sqrt(f), so it reads low at the bottom of the
*     band and the loss is right only at the top of it.
*     R(7 GHz) = 1.62 + 5.46 * 0.434 = 3.99 ohm, Q(5 GHz) = 2 pi 5 GHz * 1.049 nH / 3.155 ohm = 10.45
*   Oxide capacitance to the shield [2], the shield taken as a plane
*     TopMetal2 bottom to Metal1 top 0.50 + 3 * 1.03 + 1.34 + 4.8 = 9.73 um [4]
*     TopMetal1 bottom to Metal1 top 4.93 um [4]
*     Inside IND the coil has 7844 um^2 of TopMetal2, of which 506 um^2 lies over the jumpers,
*     and 632 um^2 of TopMetal1
*     Cox = e0 4.1 (7338 um^2 / 9.73 um + 632 um^2 / 4.93 um) = 27.4 + 4.7 = 32.0 fF
*   Jumpers to rings and to the exit lead [2]
*     TopMetal1 top to TopMetal2 bottom 2.8 um [3, Section 2.16]. Each jumper lies under the
*     exit lead over about w p, and its horizontal runs lie under the ends of the rings next to
*     it over w times its descent's distance from the axis. Over all jumpers that is
*     w p ((n - 1) + floor((n - 1)^2 / 4)) = 252 um^2, against 250 um^2 drawn (420 against
*     424 um^2 at 4 turns, but 84 against 148 um^2 at 2 turns, where the one jumper also lies
*     under the inner ring's end).
*     Cs = e0 4.1 * 252 um^2 / 2.8 um = 3.27 fF, put across the whole coil as for an underpass
*
* Corners. The kit's resistor corners set rsh_rsil to 7.0 (res_typ), 7.98 (res_wcs) and
* 6.02 (res_bcs). Both metal spreads of [3, Section 2.13] are symmetric about the target
* (TopMetal2 7.5 / 11 / 14.5 mohm/sq, TopMetal1 15 / 18 / 21 mohm/sq), so one linear map of
* rsh_rsil gives the minimum, typical and maximum metal exactly. Load this file after the
* kit's corner libraries, because rsh_rsil must exist when a spiral is instantiated.

.subckt inductor2 LA LB VSS w=8e-6 s=2.5e-6 d=52e-6 nr_r=3
* the defaults only make the model loadable, and every call gives its own geometry

* CONSTANTS
.param mu0 = 1.25664e-6
.param eox = {8.854e-12 * 4.1}
.param k1 = 2.34
.param k2 = 2.75
.param t_tm2 = 3.0e-6
.param t_tm1 = 2.0e-6
.param h_tm2_tm1 = 2.8e-6
.param r_cut = 1.1
.param corner_squares = 0.56
.param fskin = 8e9

* CORNER
.param corner = {(rsh_rsil - 7.0) / 0.98}
.param rs_tm2 = {11e-3 + 3.5e-3 * corner}
.param rs_tm1 = {18e-3 + 3e-3 * corner}

* GEOMETRY
.param turns = {nr_r}
.param width = {w * 1e6}
.param space = {s * 1e6}
.param d_in = {d * 1e6}
.param outer = {d_in + 2 * turns * width + 2 * (turns - 1) * space}
.param pitch = {width + space}
.param d_avg = {(outer + d_in) / 2}
.param fill = {(outer - d_in) / (outer + d_in)}
.param spread = {floor((turns - 1) ** 2 / 4)}
.param cuts = {floor((width - 1.0 + 1.06) / 1.96) ** 2}

* PATH
.param rings = {4 * turns * d_avg - (2 * turns - 1) * pitch}
.param length_tm2 = {rings + (turns - 1) * pitch + width}
.param length_tm1 = {2 * pitch * (spread + 1) + (turns - 1) * pitch}
.param squares_tm2 = {length_tm2 / width - (1 - corner_squares) * (4 * turns + 2)}
.param bends_tm1 = {turns == 4 ? 2 * (turns - 1) - 2 : 2 * (turns - 1)}
.param squares_tm1 = {length_tm1 / width - (1 - corner_squares) * bends_tm1}

* SERIES BRANCH
.param l_total = {k1 * mu0 * turns ** 2 * d_avg * 1e-6 / (1 + k2 * fill)}
.param r_tm2 = {rs_tm2 * squares_tm2}
.param r_tm1 = {rs_tm1 * squares_tm1}
.param r_dc = {r_tm2 + r_tm1 + 2 * (turns - 1) * r_cut / cuts}
.param delta_tm2 = {sqrt(rs_tm2 * t_tm2 / (3.14159265 * fskin * mu0))}
.param delta_tm1 = {sqrt(rs_tm1 * t_tm1 / (3.14159265 * fskin * mu0))}
.param skin_tm2 = {(t_tm2 / delta_tm2) / (1 - exp(-t_tm2 / delta_tm2))}
.param skin_tm1 = {(t_tm1 / delta_tm1) / (1 - exp(-t_tm1 / delta_tm1))}
.param r_skin = {2 * ((skin_tm2 - 1) * r_tm2 + (skin_tm1 - 1) * r_tm1)}
.param l_skin = {r_skin / (2 * 3.14159265 * fskin)}

* JUMPERS TO RINGS AND EXIT LEAD
.param c_cross = {eox * width * pitch * (turns - 1 + spread) * 1e-12 / h_tm2_tm1}

rdc LA skin_in {r_dc}
rskin skin_in skin_out {r_skin}
lskin skin_in skin_out {l_skin}
lmain skin_out LB {l_total - l_skin}
ccross LA LB {c_cross}
.ends inductor2
