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
* coil as that device. The model itself is of our square spiral, not of the kit's octagonal
* PCell. The coil steps in at one corner and ends one pitch inside the last turn, and a
* TopMetal1 underpass of the coil width crosses nr_r - 1 tracks to bring the inner end out.
* The leads to the IND edge add about 0.03 ohm and 1 fF and are left out. The capacitance of
* the coil and underpass to the shield is not in this model, because the project's extracted
* netlist carries it from Magic's flat extraction of the drawn coil, split half to each end.
* The hand values below are the check on that extraction.
*
* Hand calculation for turns = 3, width = 8, space = 2.5, outer = 110
*   Inductance [1], square K1 = 2.34, K2 = 2.75
*     d_in = 110 - 2*3*8 - 2*2*2.5 = 52 um, d_avg = 81 um, fill = 58/162 = 0.358
*     L = K1 mu0 n^2 d_avg / (1 + K2 fill) = 1.080 nH (current sheet form of [1]: 1.068 nH)
*   Series resistance at DC
*     coil length 4 n d_avg = 972 um on TopMetal2, 121.5 squares
*     underpass n (width + space) = 31.5 um on TopMetal1, 3.94 squares
*     two TopVia2 arrays of 4 x 4 cuts at 1.1 ohm per cut [3, Section 2.14], 0.14 ohm
*     Rdc = 121.5 Rs(TM2) + 3.94 Rs(TM1) + 0.14 = 1.54 ohm typical, 1.98 ohm maximum metal,
*     1.11 ohm minimum metal
*   Skin effect [2]
*     rho = Rs(TM2) t, t = 3.0 um, delta = sqrt(rho / (pi f mu0)) = 1.02 um at 8 GHz (typical)
*     R(f) / Rdc = (t / delta) / (1 - exp(-t / delta)) = 3.10 at 8 GHz, so dR = 2.81 ohm on the coil
*     The ladder Rx || Lx has its corner at fskin = 8 GHz, where it adds Rx / 2, so
*     Rx = 2 dR = 5.6 ohm and Lx = Rx / (2 pi fskin) = 0.11 nH. Lx is taken out of the main
*     inductor, so the low-frequency inductance stays at L. At fskin the inductance has fallen
*     by Lx / 2 (5%), which is the internal inductance that the skin effect removes. Below
*     fskin the ladder's dR grows as f^2, not as sqrt(f), so it reads low (0.33 ohm against
*     1.24 ohm at 2 GHz) and the loss is right only at the top of the band.
*   Oxide capacitance to the shield [2], the shield taken as a plane
*     TopMetal2 bottom to Metal1 top h = 0.50 + 3 * 1.03 + 1.34 + 4.8 = 9.73 um [4]
*     Cox = e0 4.1 * 8 * 972 um^2 / 9.73 um = 29.0 fF, half at each end (fringe field left out)
*   Underpass to coil [2]
*     TopMetal1 top to TopMetal2 bottom 2.8 um [3, Section 2.16], (n - 1) crossings of width^2
*     Cs = e0 4.1 * 2 * 64 um^2 / 2.8 um = 1.66 fF (specification area value 13 aF/um^2)
*   Underpass to shield
*     TopMetal1 bottom to Metal1 top 4.93 um [4], Cu = e0 4.1 * 8 * 31.5 um^2 / 4.93 um = 1.86 fF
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
.param h_tm2_tm1 = 2.8e-6
.param r_cut = 1.1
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
.param length = {4 * turns * d_avg}
.param cuts = {floor((width - 1.0 + 1.06) / 1.96) ** 2}

* SERIES BRANCH
.param l_total = {k1 * mu0 * turns ** 2 * d_avg * 1e-6 / (1 + k2 * fill)}
.param r_coil = {rs_tm2 * length / width}
.param r_dc = {r_coil + rs_tm1 * turns * pitch / width + 2 * r_cut / cuts}
.param delta = {sqrt(rs_tm2 * t_tm2 / (3.14159265 * fskin * mu0))}
.param skin = {(t_tm2 / delta) / (1 - exp(-t_tm2 / delta))}
.param r_skin = {2 * (skin - 1) * r_coil}
.param l_skin = {r_skin / (2 * 3.14159265 * fskin)}

* UNDERPASS TO COIL
.param c_cross = {eox * (turns - 1) * width ** 2 * 1e-12 / h_tm2_tm1}

rdc LA skin_in {r_dc}
rskin skin_in skin_out {r_skin}
lskin skin_in skin_out {l_skin}
lmain skin_out LB {l_total - l_skin}
ccross LA LB {c_cross}
.ends inductor2
