# leopard-ladder

leopard-ladder sizes CMOS traveling wave (distributed) power amplifiers from closed-form line equations, and proves the method on a four-stage cascode amplifier in ihp-sg13g2, a 1 to 8 GHz transmit driver. This first release holds the two central cells of the amplifier, drawn, extracted and signed off, and the first sizing record that both of their views follow.

| cell | what it is | views |
|---|---|---|
| `gain_cell` | one cascode stage: sg13_lv_nmos common source, sg13_hv_nmos cascode, rsil gate resistor, cap_cmim on the cascode gate, ptap guard ring | xschem schematic (generated from the record), Magic script |
| `line_spiral` | one TopMetal2 line spiral of about 1.1 nH with a patterned Metal1 ground shield | Magic script, lumped model in `models/spiral.lib` |

Device sizes and spiral geometry live in one place, the sizing record `sizing/twa.record.toml`. `leopard-ladder views` writes the schematic `xschem/gain_cell.sch` and the Tcl sizes that the Magic scripts read, so one change reaches both views.

## Set-up and use

Two commands set everything up on a fresh machine of the project's kind (the EDA tools and the kit are part of the machine):

```
make        # Python environment, views, netlists and layouts from source, under build/
make test   # the tool's tests, then signoff run signoff/twa.toml on what make built
```

`.ci/run` installs the Debian packages that the flow uses and then runs both.

## Tools

The project needs `signoff`, the sign-off command of the machine, and runs it whole as `signoff run signoff/twa.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints and which must be empty before a release.

Other tools used as installed: Magic, xschem, ngspice, netgen and KLayout, with the ihp-sg13g2 kit under `$PDK_ROOT`.

## Verification

See `doc/design_review.rst` for the findings of the plan's reviews and what covers each, and `doc/cells.rst` for the gain cell's small-signal figures.
