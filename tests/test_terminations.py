import math
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from leopard_ladder import layout_check, ngspice, record

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "sizing" / "twa.record.toml"
BENCH = ROOT / "benches" / "termination_sp.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
MODELS = KIT / "ngspice" / "models"
TERMINATIONS = {"gate_termination": "termination.gate", "drain_termination": "termination.drain"}
BLOCKS = {"dc_block_in": "block.input", "dc_block_out": "block.output"}
CAPACITORS = ("termination.gate.return_cap", "termination.drain.return_cap", "block.input", "block.output")

# KIT FIGURES
# Typical values of the SG13G2 Process Specification Rev. 1.2, Section 2.8
# (Rppd: RSRPPD, DWRPPD and RCRPPD) and Section 2.12 (MIM Capacitor: CMIMA
# and CMIMP). The kit's model cards hold the same figures, which
# test_kit_models_hold_the_figures reads.
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_DELTA_UM = 0.006
RPPD_END_OHM_UM = 35.0                  # metal to body, at each head
MIM_AREA_FF_PER_UM2 = 1.5
MIM_PERIMETER_FF_PER_UM = 0.040
CONTACT_CURRENT_MA = 0.3                # JMAXCNT, Section 2.15

# The hand values are held to 5% of the nominal, which a geometry off by a
# factor of 2 in any dimension misses by far.
HAND_BOUND = 0.05


# HELPERS
def hand_ohm(table: dict) -> float:
    width = table["width_um"]
    return RPPD_SHEET_OHM * table["length_um"] / (width + RPPD_WIDTH_DELTA_UM) + 2 * RPPD_END_OHM_UM / width


def hand_pf(table: dict) -> float:
    width, length = table["width_um"], table["length_um"]
    plate = MIM_AREA_FF_PER_UM2 * width * length + MIM_PERIMETER_FF_PER_UM * 2 * (width + length)
    return table["plates"] * plate / 1000.0


def hand_misses(loaded: dict) -> list[str]:
    misses = []
    for key in TERMINATIONS.values():
        table = record.table_at(loaded, f"{key}.resistor")
        if abs(hand_ohm(table) / table["ohm"] - 1) > HAND_BOUND:
            misses.append(f"{key}.resistor: {hand_ohm(table):.2f} ohm against {table['ohm']} ohm")
    for key in CAPACITORS:
        table = record.table_at(loaded, key)
        if abs(hand_pf(table) / table["pf"] - 1) > HAND_BOUND:
            misses.append(f"{key}: {hand_pf(table):.3f} pF against {table['pf']} pF")
    return misses


@pytest.fixture
def sizing():
    return record.load(RECORD)


def edited(tmp_path: Path, header: str, old: str, new: str) -> Path:
    """The sizing record with one line of one table changed."""
    text = RECORD.read_text()
    start = text.index(f"[{header}]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    section = text[start:end]
    assert section.count(old) == 1, (header, old)
    path = tmp_path / "record.toml"
    path.write_text(text[:start] + section.replace(old, new) + text[end:])
    return path


def built(cell: str) -> Path:
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make layout first")
    return path


# HAND CALCULATION
def test_geometry_gives_the_nominal_values(sizing):
    assert hand_misses(sizing) == []
    gate = sizing["termination"]["gate"]["resistor"]
    assert hand_ohm(gate) == pytest.approx(260 * 3.39 / 19.006 + 70 / 19, rel=1e-12)
    assert hand_pf(sizing["block"]["input"]) == pytest.approx(2 * (1.5 * 57.7 ** 2 + 0.04 * 4 * 57.7) / 1000)


@pytest.mark.parametrize("header, old, new, words", [
    ("termination.gate.resistor", "length_um = 3.39", "length_um = 6.78", "termination.gate.resistor"),
    ("termination.drain.resistor", "width_um = 35.0", "width_um = 70.0", "termination.drain.resistor"),
    ("termination.drain.return_cap", "plates = 2", "plates = 1", "termination.drain.return_cap"),
    ("block.output", "width_um = 57.7", "width_um = 28.85", "block.output"),
])
def test_hand_calculation_catches_a_factor_of_two(tmp_path, header, old, new, words):
    misses = hand_misses(record.load(edited(tmp_path, header, old, new)))
    assert len(misses) == 1 and misses[0].startswith(words), misses


def test_kit_models_hold_the_figures():
    corners = (MODELS / "cornerRES.lib").read_text()
    typical = re.search(r"^\.LIB res_typ\n(.*?)^\.ENDL", corners, re.M | re.S)
    assert typical is not None, "cornerRES.lib has no res_typ section"
    assert float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", typical.group(1)).group(1)) == RPPD_SHEET_OHM

    card = (MODELS / "resistors_mod.lib").read_text()
    rppd = card[card.index(".subckt rppd"):]
    rppd = rppd[:rppd.index(".ends")]
    assert float(re.search(r"rzspec=([0-9.e-]+)", rppd).group(1)) * 1e6 == pytest.approx(RPPD_END_OHM_UM)
    assert float(re.search(r"weff=w\+([0-9.e-]+)", rppd).group(1)) * 1e6 == pytest.approx(RPPD_WIDTH_DELTA_UM)

    caps = (MODELS / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\n(.*?)^\.ENDL", caps, re.M | re.S)
    assert typical is not None, "cornerCAP.lib has no cap_typ section"
    assert float(re.search(r"cap_carea\s*=\s*([0-9.Ee-]+)", typical.group(1)).group(1)) * 1e15 == \
        pytest.approx(MIM_AREA_FF_PER_UM2)
    model = re.search(r"\.model cmim_core C \((.*?)\)", (MODELS / "capacitors_mod.lib").read_text())
    assert model is not None, "capacitors_mod.lib has no cmim_core card"
    assert float(re.search(r"CJSW=([0-9.Ee-]+)", model.group(1)).group(1)) * 1e15 == \
        pytest.approx(MIM_PERIMETER_FF_PER_UM)


# RECORD CHECKS
# The drain termination's 30 mA needs 30 / 0.3 x 0.34 = 34.0 um of contacts
# at its heads and 30 / 1.2 = 25 um of body, so the contacts set its width.
@pytest.mark.parametrize("width, passes", [("34.0", True), ("33.99", False)])
def test_drain_width_limit(tmp_path, width, passes):
    path = edited(tmp_path, "termination.drain.resistor", "width_um = 35.0", f"width_um = {width}")
    if passes:
        record.load(path)
    else:
        with pytest.raises(record.RecordError, match=r"termination\.drain\.resistor\.width_um: 33\.99 um is below "
                                                     r"the 34\.000 um .* in the heads \(JMAXCNT\)"):
            record.load(path)


# With contacts rated at 10 mA, the body's 1.2 mA/um binds instead.
@pytest.mark.parametrize("width, passes", [("25.0", True), ("24.99", False)])
def test_body_rule_binds_where_the_contacts_carry_more(tmp_path, monkeypatch, width, passes):
    monkeypatch.setattr(record, "CONTACT_CURRENT_MA", 10.0)
    path = edited(tmp_path, "termination.drain.resistor", "width_um = 35.0", f"width_um = {width}")
    if passes:
        record.load(path)
    else:
        with pytest.raises(record.RecordError, match=r"below the 25\.000 um .* in the body \(IMRPPD\)"):
            record.load(path)


@pytest.mark.parametrize("header, old, new, message", [
    ("termination.gate.resistor", "bar = 0 ", "bar = 1 ", "termination.gate.resistor.bar: must be 0"),
    ("termination.gate.resistor", "bar = 0 ", "bar = 2 ", "termination.gate.resistor.bar: must be one of 0, 1"),
    ("termination.gate.resistor", "bar = 0 ", "bar = 0.0 ", "termination.gate.resistor.bar: must be one of 0, 1"),
    ("termination.gate.resistor", "bar = 0 ", "bar = false ", "termination.gate.resistor.bar: must be one of 0, 1"),
    ("termination.gate.resistor", "peak_current_ma = 16.0", "peak_current_ma = 17.0",
     "termination.gate.resistor.width_um: 19.0 um is below the 19.267 um"),
    ("termination.gate.resistor", "length_um = 3.39", "length_um = 0.49",
     "termination.gate.resistor.length_um: below the rppd length"),
    ("termination.gate.resistor", 'device = "rppd"', 'device = "rsil"',
     "termination.gate.resistor.device: must be rppd, not rsil"),
    ("termination.gate.resistor", "ohm = 50.0", 'ohm = "fifty"', "termination.gate.resistor.ohm: must be a number"),
    ("termination.drain.return_cap", "plates = 2", "plates = 0", "termination.drain.return_cap.plates: must be a whole"),
    ("termination.drain.return_cap", "pf = 10.0\n", "", "termination.drain.return_cap.pf: missing field"),
    ("block.input", 'device = "cap_cmim"', 'device = "cap_rfcmim"', "block.input.device: must be cap_cmim"),
    ("block.output", "length_um = 57.7", "length_um = 1.13", "block.output.length_um: below the MIM width"),
])
def test_bad_termination_record_fails(tmp_path, header, old, new, message):
    with pytest.raises(record.RecordError, match=re.escape(message)):
        record.load(edited(tmp_path, header, old, new))


# MIM.g allows 5625 um2 a plate, 75 x 75 um.
@pytest.mark.parametrize("length, passes", [("75.0", True), ("75.01", False)])
def test_plate_area_limit(tmp_path, length, passes):
    text = RECORD.read_text()
    start = text.index("[block.input]\n")
    section = text[start:text.index("\n[", start)]
    changed = section.replace("width_um = 57.7", "width_um = 75.0").replace("length_um = 57.7", f"length_um = {length}")
    path = tmp_path / "record.toml"
    path.write_text(text.replace(section, changed))
    if passes:
        record.load(path)
    else:
        with pytest.raises(record.RecordError, match=r"block\.input: a plate of 5625\.8 um2 is above the 5625 um2"):
            record.load(path)


def test_record_without_the_blocks_fails(tmp_path):
    text = RECORD.read_text()
    path = tmp_path / "record.toml"
    path.write_text(text[:text.index("[block.input]")])
    with pytest.raises(record.RecordError, match="^block: missing field$"):
        record.load(path)


# VIEWS
def schematic_devices(cell: str) -> dict[str, list[str]]:
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlists first")
    return {fields[0]: fields[1:] for fields in map(str.split, path.read_text().splitlines())
            if fields and fields[0].startswith("X")}


def sizes(fields: list[str]) -> dict[str, str]:
    return dict(field.split("=", 1) for field in fields if "=" in field)


@pytest.mark.parametrize("cell, line, bias", [("gate_termination", "G", "VG1"), ("drain_termination", "D", "tail")])
def test_termination_schematic_follows_record(sizing, cell, line, bias):
    tables = record.table_at(sizing, TERMINATIONS[cell])
    devices = schematic_devices(cell)
    assert devices["XR1"][:4] == [line, bias, "VSS", "rppd"]
    assert sizes(devices["XR1"]) == {"w": f"{tables['resistor']['width_um']:g}e-6",
                                     "l": f"{tables['resistor']['length_um']:g}e-6", "m": "1", "b": "0"}
    assert devices["XC1"][:3] == [bias, "VSS", "cap_cmim"]
    assert sizes(devices["XC1"])["m"] == str(tables["return_cap"]["plates"])


@pytest.mark.parametrize("cell, pad, line", [("dc_block_in", "RFIN", "G"), ("dc_block_out", "RFOUT", "D")])
def test_block_schematic_puts_the_top_plate_on_the_line(sizing, cell, pad, line):
    table = record.table_at(sizing, BLOCKS[cell])
    devices = schematic_devices(cell)
    assert devices["XC1"][:3] == [line, pad, "cap_cmim"]
    assert sizes(devices["XC1"]) == {"w": f"{table['width_um']:g}e-6", "l": f"{table['length_um']:g}e-6",
                                     "m": str(table["plates"])}


def test_generated_schematics_say_so():
    for cell in list(TERMINATIONS) + list(BLOCKS):
        assert "Generated by leopard-ladder views" in (ROOT / "xschem" / f"{cell}.sch").read_text(), cell


# LAYOUT CHECK
@pytest.mark.parametrize("cell", list(TERMINATIONS) + list(BLOCKS))
def test_built_cells_pass_the_layout_check(sizing, cell):
    result = layout_check.check(built(cell), sizing, cell)
    assert result.failures == []
    key = layout_check.PASSIVES[cell]
    if cell in TERMINATIONS:
        assert f"around 1 body of {key}.resistor, 2 MIM plates of {key}.return_cap," in result.summary
    else:
        assert result.summary.startswith(f"{cell}: 2 MIM plates of {key}, each 57.700 by 57.700 um")


def change_record(sizing: dict, path: str, **fields) -> dict:
    changed = record.load(RECORD)
    record.table_at(changed, path).update(fields)
    return changed


@pytest.mark.parametrize("cell, path, field", [
    ("drain_termination", "termination.drain.resistor", "length_um"),
    ("gate_termination", "termination.gate.resistor", "width_um"),
    ("gate_termination", "termination.gate.return_cap", "width_um"),
    ("dc_block_out", "block.output", "length_um"),
])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(0.004, True), (0.005, False)])
def test_drawn_size_against_the_record(sizing, cell, path, field, sign, step, passes):
    value = record.table_at(sizing, path)[field] + sign * step
    failures = layout_check.check(built(cell), change_record(sizing, path, **{field: value}), cell).failures
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and f"of the record's {path} (" in failures[0] and "off the record's" in failures[0]


@pytest.mark.parametrize("cell, path", [("dc_block_in", "block.input"), ("gate_termination", "termination.gate.return_cap")])
@pytest.mark.parametrize("plates", [1, 3])
def test_plate_count_against_the_record(sizing, cell, path, plates):
    failures = layout_check.check(built(cell), change_record(sizing, path, plates=plates), cell).failures
    bound = "the cell" if cell in BLOCKS else "the guard ring"
    assert failures == [f"{cell}: 2 MIM plates of the record's {path} (cap_cmim) inside {bound}, the record gives {plates}"]


def edited_gds(cell: str, work: Path, layer: tuple[int, int]) -> Path:
    layout = db.Layout()
    layout.read(str(built(cell)))
    layout.delete_layer(layout.find_layer(*layer))
    path = work / f"{cell}.gds"
    layout.write(str(path))
    return path


def test_termination_without_extblock_has_no_rppd(sizing, tmp_path):
    failures = layout_check.check(edited_gds("drain_termination", tmp_path, layout_check.EXTBLOCK), sizing,
                                  "drain_termination").failures
    assert failures == ["drain_termination: no body of the record's termination.drain.resistor (rppd) is drawn"]


def test_termination_without_ring_fails(sizing, tmp_path):
    failures = layout_check.check(edited_gds("gate_termination", tmp_path, layout_check.PSD), sizing,
                                  "gate_termination").failures
    assert len(failures) == 1 and failures[0].startswith("gate_termination: has no closed guard ring"), failures


def test_block_without_plates_fails(sizing, tmp_path):
    failures = layout_check.check(edited_gds("dc_block_in", tmp_path, layout_check.MIM), sizing, "dc_block_in").failures
    assert failures == ["dc_block_in: no MIM plate of the record's block.input (cap_cmim) is drawn"]


@pytest.mark.parametrize("cell, path", [("dc_block_out", "block"), ("drain_termination", "termination")])
def test_record_without_the_table_fails(sizing, cell, path):
    changed = record.load(RECORD)
    del changed[path]
    with pytest.raises(layout_check.LayoutCheckError, match=rf"sizing record has no \[{path}\.\w+\] table"):
        layout_check.check(built(cell), changed, cell)


@pytest.mark.parametrize("field, value", [("plates", "two"), ("plates", 0), ("plates", 2.0), ("width_um", None)])
def test_garbled_plate_record_fails(sizing, field, value):
    changed = change_record(sizing, "block.input", **{field: value})
    if value is None:
        del record.table_at(changed, "block.input")[field]
    with pytest.raises(layout_check.LayoutCheckError, match=rf"block\.input\.{field} is .*, not "):
        layout_check.check(built("dc_block_in"), changed, "dc_block_in")


def test_block_of_another_device_fails(sizing):
    with pytest.raises(layout_check.LayoutCheckError, match="block.output.device is 'rppd', not 'cap_cmim'"):
        layout_check.check(built("dc_block_out"), change_record(sizing, "block.output", device="rppd"), "dc_block_out")


# CONTACTS AT THE HEADS
# Each head's one contact row must carry the record's peak current at the
# kit's 0.3 mA a contact.
@pytest.mark.parametrize("cell", list(TERMINATIONS))
def test_head_contacts_carry_the_peak_current(sizing, cell):
    layout = db.Layout()
    layout.read(str(built(cell)))
    top = layout.cell(cell)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    body, heads = layout_check._drawn(layout, top, "rppd")
    assert body.count() == 1 and heads.count() == 2
    peak = record.table_at(sizing, TERMINATIONS[cell])["resistor"]["peak_current_ma"]
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*layout_check.CONT)))
    for head in heads.each():
        count = contacts.inside(db.Region(head)).count()
        assert count * CONTACT_CURRENT_MA >= peak, f"{cell}: {count} contacts for {peak} mA"


# BENCH ON THE SCHEMATIC
# The bench on the schematic netlists at res_typ and cap_typ must give the
# hand calculation: the resistance within 1% and the reactance of the
# capacitors within 2%.
def bench_figures(work: Path) -> dict[str, float]:
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in list(TERMINATIONS) + list(BLOCKS)]
    for path in netlists:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlists first")
    header = [f".lib {MODELS / library} {section}" for library, section in
              (("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))]
    deck = "\n".join(["* terminations at tt", *header, ".temp 27", ".param vdd=3.3",
                      *(f".include {path}" for path in netlists), BENCH.read_text().split("\n", 1)[1]])
    run = ngspice.run(deck, work / "run", timeout_s=120, spiceinit=KIT / "ngspice" / ".spiceinit",
                      pdk="ihp-sg13g2", pdk_root=KIT.parent.parent)
    return parse_figures(run.output)


FIGURES = ("gate_re_1ghz_ohm", "gate_im_1ghz_ohm", "gate_re_8ghz_ohm", "gate_im_8ghz_ohm", "drain_re_1ghz_ohm",
           "drain_im_1ghz_ohm", "drain_re_8ghz_ohm", "drain_im_8ghz_ohm", "in_x_1ghz_ohm", "out_x_1ghz_ohm")


def parse_figures(output: str) -> dict[str, float]:
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-0-9.eE+]+)$", output, re.M)}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return found


def bench_misses(figures: dict[str, float], loaded: dict) -> list[str]:
    misses = []
    omega = 2 * math.pi * 1e9
    for short, key in (("gate", "termination.gate"), ("drain", "termination.drain")):
        ohm = hand_ohm(record.table_at(loaded, f"{key}.resistor"))
        reactance = -1 / (omega * hand_pf(record.table_at(loaded, f"{key}.return_cap")) * 1e-12)
        if abs(figures[f"{short}_re_1ghz_ohm"] / ohm - 1) > 0.01:
            misses.append(f"{short} termination: {figures[f'{short}_re_1ghz_ohm']} ohm against {ohm:.3f} ohm")
        if abs(figures[f"{short}_im_1ghz_ohm"] / reactance - 1) > 0.02:
            misses.append(f"{short} termination: {figures[f'{short}_im_1ghz_ohm']} ohm against {reactance:.3f} ohm")
    for short, key in (("in", "block.input"), ("out", "block.output")):
        reactance = -1 / (omega * hand_pf(record.table_at(loaded, key)) * 1e-12)
        if abs(figures[f"{short}_x_1ghz_ohm"] / reactance - 1) > 0.02:
            misses.append(f"{key}: {figures[f'{short}_x_1ghz_ohm']} ohm against {reactance:.3f} ohm")
    return misses


def test_bench_on_the_schematic_gives_the_hand_values(sizing, tmp_path):
    figures = bench_figures(tmp_path)
    assert bench_misses(figures, sizing) == []


def test_bench_bound_catches_a_resistor_off_by_two_percent(sizing):
    figures = {name: 0.0 for name in FIGURES}
    omega = 2 * math.pi * 1e9
    for short, key in (("gate", "termination.gate"), ("drain", "termination.drain")):
        figures[f"{short}_re_1ghz_ohm"] = hand_ohm(record.table_at(sizing, f"{key}.resistor"))
        figures[f"{short}_im_1ghz_ohm"] = -1 / (omega * hand_pf(record.table_at(sizing, f"{key}.return_cap")) * 1e-12)
    for short, key in (("in", "block.input"), ("out", "block.output")):
        figures[f"{short}_x_1ghz_ohm"] = -1 / (omega * hand_pf(record.table_at(sizing, key)) * 1e-12)
    assert bench_misses(figures, sizing) == []
    figures["drain_re_1ghz_ohm"] *= 1.02
    figures["out_x_1ghz_ohm"] *= 0.97
    misses = bench_misses(figures, sizing)
    assert len(misses) == 2 and misses[0].startswith("drain termination") and misses[1].startswith("block.output")


def test_bench_output_without_a_figure_fails():
    output = "\n".join(f"{name} = 1.0" for name in FIGURES if name != "in_x_1ghz_ohm")
    with pytest.raises(ValueError, match="the bench printed no in_x_1ghz_ohm"):
        parse_figures(output)
    with pytest.raises(ValueError, match="printed no gate_re_1ghz_ohm"):
        parse_figures(output.replace("gate_re_1ghz_ohm = 1.0", "gate_re_1ghz_ohm = nan"))


# EXTBLOCK
def test_extblock_covers_the_rppd_poly(sizing):
    for cell in TERMINATIONS:
        layout = db.Layout()
        layout.read(str(built(cell)))
        top = layout.cell(cell)
        body, heads = layout_check._drawn(layout, top, "rppd")
        poly = (body + heads).merged()
        extblock = db.Region(top.begin_shapes_rec(layout.layer(*layout_check.EXTBLOCK))).merged()
        enclosure = int(round(0.18 / layout.dbu))
        assert (poly.sized(enclosure) - extblock).is_empty(), cell
        assert (extblock - poly.sized(enclosure)).is_empty(), cell


def test_extblock_script_refuses_a_gds_without_rppd(tmp_path):
    import shutil
    import subprocess

    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    path = tmp_path / "dc_block_in.gds"
    path.write_bytes(built("dc_block_in").read_bytes())
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "extblock.py"), "-rd", f"gds={path}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "has no rppd body" in result.stderr
    assert path.read_bytes() == built("dc_block_in").read_bytes()
