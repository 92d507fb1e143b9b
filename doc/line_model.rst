Line model
==========

The sizing tool treats each line of the amplifier as a chain of equal
lumped sections. A section is one period of the line: half a spiral, the
node where a cell taps the line, and half a spiral. Its series branch is
the spiral's Ls and Rs, and its shunt branch holds everything at the node:

.. list-table::
   :header-rows: 1

   * - line
     - shunt branch at the node
   * - gate
     - Cgs and Ggs of the cell, and the spiral's two substrate ends
   * - drain
     - Cds and Gds of the cell, the padding capacitor Cx, and the spiral's
       two substrate ends

Each substrate end is the oxide capacitance in series with the substrate's
C and R in parallel, the inductor elements of the traveling wave paper's
Table 2. Every value
may be a scalar or an array with one value per frequency point, so the
cell's values from ngspice can be used as they come. Ggs and Gds may be
negative, because a cell's input conductance can be.

Propagation
-----------

The propagation constant per section follows from

.. code-block:: none

   cosh(gamma) = 1 + Z Y / 2,      gamma = alpha + j beta

with Z the series and Y the shunt branch. Of the two roots, the tool takes
the forward wave's, whose beta lies in [0, pi]. On a passive line this root
has alpha >= 0, and above the cutoff of a lossless section it has alpha > 0
and beta = pi. A line with enough negative shunt conductance gets alpha < 0,
a growing wave. The image impedances come from the same root, so their sign
follows it:

.. code-block:: none

   Z_pi = Z / sinh(gamma)                  seen at a shunt end (Y/2 first)
   Z_T  = Z (1 + Z Y / 4) / sinh(gamma)    seen at a series end (Z/2 first)

For the lossless section of 1 nH and 0.4 pF at 5 GHz a hand calculation
gives beta = 2 asin(omega sqrt(LC) / 2) = 0.63914 rad, alpha = 0,
Z_T = 47.5 ohm and Z_pi = 52.7 ohm, and the test holds the code to those
values. The code gives 0.63914 rad, 0, 47.47 ohm and 52.67 ohm
(``.venv/bin/python tools/line_model_figures.py`` at 55dc79b, called the
line model figures script below).

Small-loss terms
----------------

For the design it helps to know which part of alpha comes from the spiral
and which from the node. ``leopard_ladder/derive.py`` derives the first
order of gamma in R and G with sympy, by implicit differentiation of the
line equation above at the lossless root, and splits it:

.. code-block:: none

   alpha ~ Rs / (2 Z_T0) + G Z_pi0 / 2
   Z_T0  = sqrt(L/C) sqrt(1 - omega^2 L C / 4)
   Z_pi0 = sqrt(L/C) / sqrt(1 - omega^2 L C / 4)

with Z_T0 and Z_pi0 those of the section without its losses.
``leopard-ladder line --loss-terms`` prints both terms for each line, and
``tests/test_small_loss.py`` holds them to the exact alpha. The relative
error falls by four for each halving of R alone or G alone, because the
second-order term of gamma is then imaginary. Near the cutoff the limit
fails: with Rs = 0.5 ohm it lies 36% above the exact alpha at 0.999 of the
cutoff (line model figures script at 55dc79b, and the test holds it
between 30 and 40%). The tool therefore refuses the terms at or above the
cutoff of the lossless section, and they should be read only well below
it.

N-stage gain
------------

The closed-form gain is for N stages between image-terminated lines. Each
line is N sections, the gate is driven at its first section and the output
is taken at the drain line's last section, and both ends of both lines are
terminated in the line's Z_T. The cell at tap k draws gm V_g,k from drain
tap k, where gm is the cell's Y21 and may be complex. Since every tap of a
drain line sees Z_pi in each direction, the voltage at the drain port is

.. code-block:: none

   V_out / V_in = -gm h_g (Z_pi,d / 2) h_d  sum_k exp(-(k - 1) gamma_g - (N - k) gamma_d)

   sum_k ... = (exp(-N gamma_g) - exp(-N gamma_d)) / (exp(-gamma_g) - exp(-gamma_d))

where h_g is the transfer from the gate port to the first tap and h_d the
transfer from the last tap to the drain port, each through half a spiral.
The gain is the power into the drain port's termination over the power into
the gate line, ``|V_out / V_in|^2 Re(1/Z_T,d) / Re(1/Z_T,g)``. With equal
beta and real image impedances it reduces to the familiar form

.. code-block:: none

   G = |gm|^2 Z_pi,g Z_pi,d / 4 * sinh^2(N (alpha_d - alpha_g) / 2) / sinh^2((alpha_d - alpha_g) / 2) * exp(-N (alpha_g + alpha_d))

The traveling wave paper's own gain equation is Section II, Eq. 12, but
the text copy of the paper in the reference set lacks Eq. 1 to 12 (its
Section II jumps from the first paragraph to Eq. 13). The form above was
therefore derived from the network it describes, and it is checked against
a nodal solution of that network, not against the paper's equation.

Note that the stage sum is symmetric in gamma_g and gamma_d. Exchanging the
two whole lines moves the gain only through the port halves and the image
impedances, by 0.02 to 0.28 dB for the test lines from 0.1 to 12 GHz
(line model figures script at 55dc79b). The unequal-line test therefore
compares the gain with the nodal solution to 1e-9, which sees that
difference many times over.

The gate line takes no power above its cutoff when it is lossless, and the
gain is then refused with the frequency named. Near the cutoff the closed
forms also lose accuracy against the real amplifier, whose end spirals are
whole, not halves. The network solution of the whole amplifier (see the
note on the amplifier network) is the tool's S-parameter answer, and these
closed forms are the design equations checked against it.

Checks
------

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - test
   * - alpha, beta and Z_T of a section
     - the same T section built from scikit-rf's resistor, inductor,
       capacitor and shunt networks, four sections cascaded, alpha and beta
       from the eigenvalues of the cascade's ABCD matrix, 240 points from
       0.1 to 12 GHz, to 1e-7
     - ``test_alpha_beta_match_scikit_rf_cascade``,
       ``test_per_frequency_values_match_scikit_rf``
   * - beta and alpha at one point
     - hand calculation, 1 nH and 0.4 pF at 5 GHz
     - ``test_lossless_hand_point``
   * - N-stage gain
     - a nodal solution of the same unilateral network with its own element
       formulas and image terminations, for 1, 2, 4 and 7 stages, to 1e-9
     - ``test_unequal_lines_gain_matches_nodal_solution``
   * - gain at one point
     - hand calculation, (N gm Z_pi / 2)^2 = 76.43 for four stages of the
       lossless section at 5 GHz with gm = 83 mS, and -8.3 for the voltage
       at 1 MHz (the code gives 76.43 and -8.300, line model figures
       script at 55dc79b)
     - ``test_lossless_equal_lines_hand_point``
   * - small-loss terms
     - the sympy derivation
     - ``tests/test_small_loss.py``

The unequal-line tests run with line A (the lossier, with alpha at least
20% above line B's at every point) as the gate and B as the drain, and then
the other way round. The planted fault ``alpha_g_on_drain`` gives the drain
line the gate line's alpha. It makes those tests fail in every ``signoff
run``.

The paper's values
------------------

Table 2 of the traveling wave paper gives the 180 nm cell and spiral
values. ``tools/table2_fixture.py`` reads them from the paper's text copy
into two line files, one for each bias (``tests/fixtures/``), and the head
of each file says how the ranges were read. The run
``.venv/bin/python -m leopard_ladder.cli line tests/fixtures/carls_table2_vgs055.toml``
prints alpha and beta beside the paper's two statements from Section II.
The comparison is printed for reading only and is not a check. The table
is from that run at b6d0b74, with the ratios taken from its alpha and beta
columns at 1, 5 and 8 GHz:

.. list-table::
   :header-rows: 1

   * - figure, V_gs1 = 0.55 V
     - 1 GHz
     - 5 GHz
     - 8 GHz
     - 10 GHz
     - paper, 10 GHz
   * - alpha_g / alpha_d - 1
     - -0.04
     - +0.48
     - +2.20
     - +1.82
     - +0.20
   * - beta_g / beta_d - 1
     - +0.14
     - +0.19
     - +0.26
     - +0.01
     - +0.14

At 0.50 V the model gives +2.09 and +0.015 at 10 GHz (the same command on
``tests/fixtures/carls_table2_vgs050.toml`` at b6d0b74). With these values
the gate line's lossless cutoff in our section form is 8.3 GHz at 0.50 V
and 8.5 GHz at 0.55 V (Cgs of 1.10 and 1.04 pF read at the cutoff and the
two substrate ends on 1.22 nH, line model figures script at 55dc79b), so
at 10 GHz the model's gate line is past its cutoff. The
paper's statements imply that its gate line still propagates there. The
section equations of the paper are not in the text copy, so we can't say
which difference of form causes this.

Speed
-----

``make bench`` times alpha, beta and the 4-stage gain of a gate and a drain
line over 10,000 points from 0.1 to 20 GHz, against the scikit-rf ABCD
cascade of the same lines in the same run. Each is the best of five runs.
``make bench`` at b6d0b74 on this project's machine (8 cores, shared with
other work) printed 9.8 ms for the tool with the gain, 4.0 ms for alpha
and beta alone, and 169 ms for scikit-rf, which is a ratio of 17 (43 for
the same work). The two agree to 6e-15 in alpha and beta. Two more runs of
``tools/bench_line.py`` at b6d0b74 gave 10.3 and 16.3 ms for the tool and
193 and 214 ms for scikit-rf (ratios of 19 and 13), so the times hold only
to about a factor of 1.7 on a shared machine.

Command line
------------

``.venv/bin/python -m leopard_ladder.cli line FILE`` reads a line file.
The ``leopard-ladder`` entry point of an installed package runs the same.
Each key carries its unit, and a value is a number or a table ``{f_ghz =
[...], value = [...]}`` that is interpolated linearly and must span the
sweep.

.. list-table::
   :header-rows: 1

   * - table
     - keys
   * - ``[frequency]``
     - ``start_ghz``, ``stop_ghz``, ``points``, or ``list_ghz``
   * - ``[gate]``
     - ``ls_nh``, ``rs_ohm``, ``cgs_pf``, ``ggs_ms`` (optional)
   * - ``[drain]``
     - ``ls_nh``, ``rs_ohm``, ``cds_pf``, ``gds_ms`` and ``cx_pf`` (both
       optional)
   * - ``[gate.left]`` and the other ends
     - ``cox_ff``, ``csi_ff``, ``rsi_ohm`` (each end optional)
   * - ``[cell]``
     - ``gm_ms``, ``gm_phase_deg`` (optional), ``stages``
   * - ``[[published.statement]]``
     - ``text``, ``source``, ``figure`` (``alpha_ratio`` or
       ``beta_ratio``), ``frequency_ghz``, ``value``

A zero or negative L or C, a value that is not a finite number, a sweep
that does not increase, a table that does not span the sweep, and a
missing or unknown key each stop the command with a message that names the
key, and a non-zero exit.
