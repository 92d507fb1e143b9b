# leopard-ladder

leopard-ladder sizes CMOS traveling wave (distributed) power amplifiers from closed-form line equations, and proves the method on a four-stage cascode amplifier in ihp-sg13g2, a 1 to 8 GHz transmit driver. This first release holds the two central cells of the amplifier, its DC feed spiral and the replica bias of its gain cells, drawn, extracted and signed off, and the first sizing record that all of their views follow.

| cell | what it is | views |
|---|---|---|
| `gain_cell` | one cascode stage: sg13_lv_nmos common source, sg13_hv_nmos cascode with a VG2 shield between its drain and source strips, rsil gate resistor, cap_cmim on the cascode gate, ptap guard ring | xschem schematic (generated from the record), Magic script |
| `line_spiral` | one TopMetal2 line spiral of about 1.1 nH with a patterned Metal1 ground shield | Magic script, lumped model in `models/spiral.lib`, own extracted netlist |
| `feed_spiral` | the self-resonant DC feed, a 6-turn TopMetal2 spiral of about 9.1 nH in the line spiral's ring form, with its patterned shield | Magic script, the same lumped model, own extracted netlist |
| `replica_bias` | cascoded replica bias: 8 fingers of each of the gain cell's transistors at the cell's finger size, both diode-connected, with IBIAS into the cascode gate node, inside its own ptap guard ring | xschem schematic (generated from the record), Magic script |
| `gate_termination` | the gate line's 50 ohm rppd termination into the gate bias node VG1, with its 10 pF cap_cmim to VSS, in a ptap ring | xschem schematic (generated from the record), Magic script |
| `drain_termination` | the drain line's 50 ohm rppd termination in series with its 10 pF cap_cmim to VSS, in a ptap ring | xschem schematic (generated from the record), Magic script |
| `dc_block_in` | the 10 pF cap_cmim input DC block from RFIN to the gate line | xschem schematic (generated from the record), Magic script |
| `dc_block_out` | the 10 pF cap_cmim output DC block from the drain line to RFOUT | xschem schematic (generated from the record), Magic script |

The sizing tool so far holds the line model (alpha, beta and the image impedances of a lossy gate or drain line section, and the closed-form gain of N stages), the nodal solution of the whole lumped amplifier with the couplings between its coils, the match weighting, the feed split and the optimum stage count, the gain cell's small-signal values from ngspice at each corner and supply (from the extracted netlist also at three drain current densities, interpolated between them), the spiral model from the kit's layer stack with the spiral sizing, each coil as a ladder of eight coupled sections with its capacitance along the winding, and the terminations and DC blocks at the kit's resistor and capacitor corners. Each has a note in `doc/`: Line model, Amplifier network, Cells and Spiral model.

Device sizes and spiral geometry live in one place, the sizing record `sizing/twa.record.toml`, whose line and feed coils are written by the spiral sizing. `leopard-ladder views` writes the schematics `xschem/gain_cell.sch` and `xschem/replica_bias.sch` and the Tcl sizes that the Magic scripts read, so one change reaches both views.

## Set-up and use

Two commands set everything up on a fresh machine of the project's kind (the EDA tools and the kit are part of the machine):

```
make        # Python environment, views, netlists and layouts from source, under build/
make test   # the tool's tests, then signoff run signoff/twa.toml on what make built
```

`.ci/run` installs the Debian packages that the flow uses and then runs both.

`make` installs the tool into the Python environment `.venv` (numpy, scipy, scikit-rf and sympy from PyPI, pinned in `requirements.txt`), so its command line is `.venv/bin/leopard-ladder`, and `.venv/bin/leopard-ladder --help` lists every command:

```
.venv/bin/leopard-ladder line FILE        # alpha, beta and the N-stage gain of a line file
.venv/bin/leopard-ladder network FILE     # S parameters, K, the feed split and the worst of each band; --touchstone OUT.s2p
.venv/bin/leopard-ladder network FILE --cells tests/cases/cell   # the worst of each band at every corner and supply
.venv/bin/leopard-ladder stages FILE      # weighted gain of 1 to 10 stages and the best count; --plot OUT.png
.venv/bin/leopard-ladder cell --corner ss --vdd 2.97   # the gain cell's small-signal values from tests/cases/cell/ (schematic)
.venv/bin/leopard-ladder cell --netlist extracted --corner ss --vdd 2.97 --density 0.21   # the same from tests/cases/cell_extracted/, interpolated in density
.venv/bin/leopard-ladder spirals --record sizing/twa.record.toml   # size the line and feed spirals, write both coils
.venv/bin/leopard-ladder stack            # rewrite sizing/stack.toml from the kit's ITF file and process specification
.venv/bin/leopard-ladder spiral-model     # rewrite models/spiral.lib from the stack and the record
.venv/bin/leopard-ladder coils GDS ...    # the drawn coil against the sizing record (make coils)
.venv/bin/leopard-ladder layouts GDS ...  # shields and guard rings traced to VSS in metal (make layouts)
make cells                                # run the cell on its replica bias at 3 corners and 3 supplies, rewriting tests/cases/cell/ (schematic netlists, 0.1875 mA per finger) and tests/cases/cell_extracted/ (extracted netlists of both cells, 0.15, 0.1875 and 0.225 mA per finger)
make bench                                # speed against scikit-rf and ngspice, not run in CI
```

A line file is the TOML description of a gate and a drain line, and of the whole amplifier for `network` and `stages`. Its tables are listed in the notes Line model and Amplifier network, section Command line. `tests/fixtures/carls_table2_vgs055.toml` is a line file with the published 180 nm values of the traveling wave paper (Table 2). `stack`, `spirals` and `spiral-model` write a committed file only when its text changes, so an unchanged run does not make `make` rebuild the views and layouts.

The schematics open in xschem with the kit's rcfile, which needs PDK_ROOT and PDK:

```
cd xschem
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 xschem --rcfile /opt/pdk/ihp-sg13g2/libs.tech/xschem/xschemrc gain_cell.sch
```

The committed schematics are written by `leopard-ladder views` from the sizing record, so a change of size goes into the record, not into the schematic.

`make bench` compares the network solve of a four-stage amplifier at 1,001 points with ngspice .sp on the same netlist in two ways, and prints its figures before its verdicts. In three runs of `make bench` at e997028 on this project's machine (8 cores), the tool's solve took 3.2 to 3.7 ms against 10.4 to 10.7 ms of ngspice's own analysis time, so the solve is 2.9 to 3.4 times as fast as ngspice's analysis. As whole processes, the `network` command took 0.23 to 0.24 s against 20 ms for `ngspice -b`, so the tool takes 11 to 12 times as long, most of it Python's start and the imports of numpy and scikit-rf. The two answers differ by at most 3.8e-8 dB. The aim of a tool 100 times as fast as ngspice is met in neither comparison. The Amplifier network note (section Speed) gives the figures from before the solve by elimination and the profile.

## Tools

The project needs `signoff`, the sign-off command of the machine, and runs it whole as `signoff run signoff/twa.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints and which must be empty before a release.

Other tools used as installed: Magic, xschem, ngspice, netgen and KLayout, with the ihp-sg13g2 kit under `$PDK_ROOT`, and pdftotext (Debian's poppler-utils) for the process specification.

## Verification

The Design review note lists the findings of the plan's reviews and what covers each, and the Cells note gives the figures of the gain cell and the replica bias from their benches, with the hand calculations and the replica's mismatch run. The Terminations and DC blocks note gives their sizes from the kit's figures, the choice of the resistors' width and their impedance at the three corners. The Line model note states the line model and its checks against scikit-rf, a nodal solution and hand calculations, the Amplifier network note the amplifier network and its check against ngspice, and the Spiral model note the spiral model, the ring form that both spirals are drawn in, the feed's bench beside the model, and their checks. Each figure in them names the command and the commit that made it.

### Time of each step

The figures below come from two runs of `.ci/run` at 7ea984e in fresh clones of main with an empty HOME, on this project's machine (8 cores, 24 GiB). One run had all 8 cores, and the other was held to cores 0 and 1 with `taskset -c 0,1`, which stands in for a machine of 2 cores. signoff runs its groups side by side, so the whole run takes less than their sum. The eight cells are the gain cell, the replica bias, the line and feed spirals, both terminations and both DC blocks.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| installs (apt: nothing to install; pip into .venv) | 32 | 31 |
| views, netlists and layouts from source | 6 | 7 |
| the tool's tests (pytest, with the cell runs, the ngspice checks, the kit's LVS deck on drawn coils and the nine-case runs with the coils as ladders) | 109 | 145 |
| signoff drc | 8 | 18 |
| signoff lvs | 4 | 26 |
| signoff pex | 4 | 29 |
| signoff spec (cell, replica, coil and termination benches at tt, ss and ff, 30 mismatch samples of the replica) | 9 | 42 |
| signoff faults (eight, each rebuilding what it touches) | 36 | 61 |
| `make test` (the tool's tests, coil check, layout check and the whole signoff run) | 163 | 257 |
| `.ci/run`, whole | 201 | 295 |

The tool's tests took 75 s and 67 s at 46d871d. Most of the rise is the nine-case runs of the four-stage case with its coils as ladders, whose network of 267 unknowns goes to LAPACK's batched solve.

On a machine that lacks make, patch or poppler-utils, `.ci/run` first runs `apt-get update`, whose time is not in the table.

### Estimate for the whole amplifier

The estimate scales the figures of the cells on 2 cores by the content of the block (four gain cells, ten line spirals, the feed spiral, the replica bias, two terminations and two DC blocks). It is not measured, and the benches of the amplifier are not written yet. Its basis column gives the two-cell figures at 215b503, before the other six cells were drawn.

| step | plan's budget (min) | estimate (min) | basis |
|---|---|---|---|
| installs | 3 | 1 | 32 s above, plus apt-get on a new machine |
| tool tests and own layout check | 4 | 2 | the tool's tests take 43 s on 2 cores today, most of it the runs of the gain cell |
| layouts, netlists and views | 3 | 1 | 2 s for two cells and the replica bias |
| drc | 6 | 3 | 12 s for two cells, times 11 for the block's spirals |
| lvs and extraction | 4 | 2 | 14 s for two cells, times 4 for the gain cells |
| sp, noise and startup, 30 mismatch samples | 10 | 6 | 1.9 s for one extracted cell bench run; about 10 s for an amplifier sp run, 9 corner and supply runs of each bench and 30 samples; the startup transient is not estimated |
| pcomp at tt and at ff 3.63 V | 6 | not estimated | no transient bench has been run |
| faults, two at a time | 14 | 8 | eleven faults, eight of them written, most of them a layout rebuild, lvs and one bench run; the line model's fault runs only the tool's tests |

The sum of the estimated steps is about 23 minutes on 2 cores, before the transient benches. The figures are to be replaced by measured ones as each bench is written.
