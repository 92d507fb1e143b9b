"""The kit's layer stack, read from its ITF file, its process specification and its resistor and capacitor
corners."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import textfile

KIT = "ihp-sg13g2"
ITF = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")
SPECIFICATION = Path("libs.doc/doc/SG13G2_os_process_spec.pdf")
RESISTOR_CORNERS = Path("libs.tech/ngspice/models/cornerRES.lib")
CAPACITOR_CORNERS = Path("libs.tech/ngspice/models/cornerCAP.lib")

# The rows read from the process specification, by section and row name
SHEET_SECTION = "2.13"
VIA_SECTION = "2.14"
SHEET_ROWS = {
    "TopMetal2": "TopMetal2 Sheet Resistance",
    "TopMetal1": "TopMetal1 Sheet Resistance",
}
SUBSTRATE_ROW = "Substrate Resistivity"
VIA_ROWS = {"TopVia2": "TopMetal2 - TopMetal1"}

REQUIRED_CONDUCTORS = ("TopMetal2", "TopMetal1", "Metal1")
REQUIRED_VIAS = ("TopVia2",)
CORNERS = ("res_typ", "res_wcs", "res_bcs")
CAP_CORNERS = ("cap_typ", "cap_wcs", "cap_bcs")
RESISTOR_PARAMETERS = ("rsh_rsil", "rsh_rppd")
CAPACITOR_PARAMETERS = ("cap_carea", "cap_cpara")

# pdftotext writes the specification's ohm sign from the Symbol font as a
# private-use character, so that one counts as an ohm sign too.
OHM = ("\u03a9", "\u2126", "\uf057")
DASHES = str.maketrans({"\u2013": "-", "\u2014": "-", "\u2212": "-"})


class StackError(ValueError):
    """A kit file that is missing or that the stack can't be read from."""


# STACK
@dataclass(frozen=True)
class Spread:
    minimum: float
    typical: float
    maximum: float


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness_um: float
    permittivity: float
    bottom_um: float                    # above the substrate


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness_um: float
    sheet_ohm: float                    # ITF, typical
    min_width_um: float
    min_space_um: float
    bottom_um: float
    sheet: Spread | None = None         # ohm, process specification

    @property
    def top_um(self) -> float:
        return self.bottom_um + self.thickness_um


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area_um2: float
    resistance_ohm: float               # ITF, per cut
    resistance: Spread | None = None    # ohm per cut, process specification


@dataclass(frozen=True)
class Stack:
    kit: str
    dielectrics: tuple[Dielectric, ...]   # from the top down
    conductors: tuple[Conductor, ...]     # from the top down
    vias: tuple[Via, ...]
    substrate_ohm_cm: Spread
    rsh_rsil: dict[str, float]            # ohm per square at each resistor corner
    rsh_rppd: dict[str, float]            # ohm per square at each resistor corner
    cap_carea: dict[str, float]           # fF per um2 of MIM plate at each capacitor corner
    cap_cpara: dict[str, float]           # factor at each capacitor corner
    specification: str                    # the process specification's title
    sources: tuple[str, ...] = field(default=(), compare=False)

    def conductor(self, name: str) -> Conductor:
        for conductor in self.conductors:
            if conductor.name == name:
                return conductor
        raise StackError(f"stack: no conductor {name}")

    def via(self, name: str) -> Via:
        for via in self.vias:
            if via.name == name:
                return via
        raise StackError(f"stack: no via {name}")

    def between(self, upper: float, lower: float) -> list[tuple[Dielectric, float]]:
        """The dielectrics between two heights, each with the thickness that lies between them."""
        if upper <= lower:
            raise StackError(f"stack: {upper} um is not above {lower} um")
        pieces = []
        for dielectric in self.dielectrics:
            top = dielectric.bottom_um + dielectric.thickness_um
            part = min(top, upper) - max(dielectric.bottom_um, lower)
            if part > 1e-9:
                pieces.append((dielectric, round(part, 6)))
        return pieces

    def plate_distance(self, upper: float, lower: float) -> float:
        """um, sum of t / er between two heights, so that C = e0 A / distance."""
        return sum(part / dielectric.permittivity for dielectric, part in self.between(upper, lower))

    def below(self, name: str, under: str | None = None) -> float:
        """The plate distance from a conductor's bottom to another's top, or to the substrate."""
        lower = 0.0 if under is None else self.conductor(under).top_um
        return self.plate_distance(self.conductor(name).bottom_um, lower)


# ITF
ITF_STATEMENT = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}\s*$")
ITF_FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")
ITF_KEYS = {
    "DIELECTRIC": ("THICKNESS", "ER"),
    "CONDUCTOR": ("THICKNESS", "RPSQ", "WMIN", "SMIN"),
    "VIA": ("FROM", "TO", "AREA", "RPV"),
}


def _positive(where: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StackError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StackError(f"{where}: {text} must be a finite number above zero")
    return value


def parse_itf(text: str, where: str) -> tuple[tuple[Dielectric, ...], tuple[Conductor, ...], tuple[Via, ...]]:
    """The dielectrics, conductors and vias of an ITF file.

    The layers are listed from the top down. A conductor sits on the
    dielectric listed after it, so its bottom is that dielectric's top.
    """
    layers = []
    vias = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or re.match(r"^TECHNOLOGY\s*=\s*\S+$", line):
            continue
        match = ITF_STATEMENT.match(line)
        if match is None:
            raise StackError(f"{where}, line {number}: not a DIELECTRIC, CONDUCTOR or VIA statement: {line!r}")
        kind, name, body = match.groups()
        fields = dict(ITF_FIELD.findall(body))
        for key in ITF_KEYS[kind]:
            if key not in fields:
                raise StackError(f"{where}, line {number}: {kind} {name} has no {key}")
        at = f"{where}, line {number}, {name}"
        if kind == "VIA":
            vias.append((at, name, fields))
        else:
            layers.append((at, kind, name, fields))

    if not any(kind == "DIELECTRIC" for _, kind, _, _ in layers):
        raise StackError(f"{where}: no DIELECTRIC statement")
    if layers[-1][1] != "DIELECTRIC":
        raise StackError(f"{where}: the last layer, {layers[-1][2]}, is not a dielectric, so nothing carries it")

    # heights from the bottom up
    dielectrics: list[Dielectric] = []
    conductors: list[Conductor] = []
    height = 0.0
    for at, kind, name, fields in reversed(layers):
        thickness = _positive(f"{at}, THICKNESS", fields["THICKNESS"])
        if kind == "DIELECTRIC":
            permittivity = _positive(f"{at}, ER", fields["ER"])
            if permittivity < 1:
                raise StackError(f"{at}, ER: {permittivity} is below 1")
            dielectrics.append(Dielectric(name, thickness, permittivity, round(height, 6)))
            height += thickness
        else:
            conductors.append(Conductor(name, thickness, _positive(f"{at}, RPSQ", fields["RPSQ"]),
                                        _positive(f"{at}, WMIN", fields["WMIN"]),
                                        _positive(f"{at}, SMIN", fields["SMIN"]), round(height, 6)))
    for conductor in conductors:
        if conductor.top_um > height + 1e-9:
            raise StackError(f"{where}: {conductor.name} reaches above the top of the stack")

    names = [conductor.name for conductor in conductors]
    for name in REQUIRED_CONDUCTORS:
        if name not in names:
            raise StackError(f"{where}: no CONDUCTOR {name}")
    if len(set(names)) != len(names):
        raise StackError(f"{where}: a conductor is listed twice")

    parsed_vias = []
    for at, name, fields in vias:
        for key in ("FROM", "TO"):
            if fields[key] not in names:
                raise StackError(f"{at}, {key}: {fields[key]} is not a conductor of the stack")
        parsed_vias.append(Via(name, fields["FROM"], fields["TO"], _positive(f"{at}, AREA", fields["AREA"]),
                               _positive(f"{at}, RPV", fields["RPV"])))
    for name in REQUIRED_VIAS:
        if name not in [via.name for via in parsed_vias]:
            raise StackError(f"{where}: no VIA {name}")
    return tuple(reversed(dielectrics)), tuple(reversed(conductors)), tuple(parsed_vias)


# PROCESS SPECIFICATION
ROW = re.compile(r"^(?P<left>.*?)\s+(?P<name>[A-Z][A-Z0-9]{2,})\s+(?P<unit>\S+)\s+(?P<low>-?\d+(?:\.\d+)?)\s+"
                 r"(?P<mid>-?\d+(?:\.\d+)?)\s+(?P<high>-?\d+(?:\.\d+)?)(?:\s|$)")


@dataclass(frozen=True)
class Row:
    label: str
    name: str
    unit: str
    values: Spread


def specification_text(pdf: Path) -> str:
    """The specification as text, from pdftotext -layout."""
    program = shutil.which("pdftotext")
    if program is None:
        raise StackError("pdftotext is not on PATH; it comes with Debian's poppler-utils")
    if not pdf.is_file():
        raise StackError(f"{pdf}: the process specification is missing")
    result = subprocess.run([program, "-layout", "-enc", "UTF-8", str(pdf), "-"], capture_output=True,
                            timeout=60)
    if result.returncode != 0:
        message = result.stderr.decode("utf-8", "replace").strip().splitlines()
        raise StackError(f"{pdf}: pdftotext can't read it ({message[0] if message else 'no message'})")
    text = result.stdout.decode("utf-8", "replace")
    if not text.strip():
        raise StackError(f"{pdf}: pdftotext found no text in it")
    return text


def specification_title(text: str, where: str) -> str:
    match = re.search(r"^\s*(\S+ Process Specification Rev\. \S+)\s*$", text, re.M)
    if match is None:
        raise StackError(f"{where}: no 'Process Specification Rev.' title line")
    return match.group(1)


def section(text: str, number: str, where: str) -> tuple[str, list[str]]:
    """The title and lines of a numbered section, without the contents page's entry."""
    lines = text.splitlines()
    heading = re.compile(rf"^\s*{re.escape(number)}\s+(\S.*?)\s*$")
    starts = [i for i, line in enumerate(lines) if heading.match(line) and "...." not in line]
    if not starts:
        raise StackError(f"{where}: no Section {number}")
    start = starts[-1]
    title = heading.match(lines[start]).group(1)
    following = re.compile(r"^\s*\d+\.\d+\s+[A-Z]")
    end = next((i for i in range(start + 1, len(lines)) if following.match(lines[i])), len(lines))
    return title, lines[start + 1:end]


def table_rows(lines: list[str], where: str) -> dict[str, Row]:
    """The rows of a section's table by their row names (the Parameter column).

    A row name that pdftotext wraps is put together from the lines just
    above and below the row's numbers.
    """
    if not any(re.match(r"^\s*Parameter\s+Name\s+Unit\s+Min\b.*\bMax\b", line) for line in lines):
        raise StackError(f"{where}: no table (a header line of Parameter, Name, Unit, Min and Max)")
    matches = [ROW.match(line) for line in lines]
    rows: dict[str, Row] = {}
    for i, match in enumerate(matches):
        if match is None:
            continue
        label = match.group("left").strip()
        if not label:
            column = match.start("name")
            parts = []
            for j in (i - 1, i + 1):
                if 0 <= j < len(lines) and matches[j] is None:
                    head = lines[j][:column].strip()
                    if head and not lines[j][column:].strip():
                        parts.append(head)
            label = " ".join(parts)
        label = re.sub(r"-\s+(?=[a-z])", "", label)
        label = re.sub(r"\s+", " ", label.translate(DASHES))
        values = Spread(*(float(match.group(key)) for key in ("low", "mid", "high")))
        if not values.minimum <= values.typical <= values.maximum:
            raise StackError(f"{where}, {label or match.group('name')}: {values.minimum}, {values.typical} "
                             f"and {values.maximum} are not in the order Min, Target, Max")
        if label in rows:
            raise StackError(f"{where}: two rows are named {label!r}")
        rows[label] = Row(label, match.group("name"), match.group("unit"), values)
    return rows


def _row(rows: dict[str, Row], label: str, where: str) -> Row:
    if label not in rows:
        raise StackError(f"{where}: no row {label!r}")
    return rows[label]


def _ohm_unit(row: Row, prefix: str, suffix: str, where: str) -> None:
    unit = row.unit
    if not (unit.startswith(prefix) and unit.endswith(suffix) and unit[len(prefix):len(unit) - len(suffix)] in OHM):
        raise StackError(f"{where}, {row.label}: unit {unit!r} is not {prefix}ohm{suffix}")


def parse_specification(text: str, where: str) -> dict[str, object]:
    """The sheet resistances, the substrate resistivity and the via resistances."""
    title = specification_title(text, where)
    sheet_title, sheet_lines = section(text, SHEET_SECTION, where)
    sheet_where = f"{where}, Section {SHEET_SECTION}"
    sheet_rows = table_rows(sheet_lines, sheet_where)
    via_title, via_lines = section(text, VIA_SECTION, where)
    via_where = f"{where}, Section {VIA_SECTION}"
    via_rows = table_rows(via_lines, via_where)

    sheets = {}
    for conductor, label in SHEET_ROWS.items():
        row = _row(sheet_rows, label, sheet_where)
        _ohm_unit(row, "m", "", sheet_where)
        sheets[conductor] = Spread(*(round(value * 1e-3, 12) for value in (row.values.minimum, row.values.typical,
                                                                             row.values.maximum)))
    substrate = _row(sheet_rows, SUBSTRATE_ROW, sheet_where)
    _ohm_unit(substrate, "", "cm", sheet_where)
    vias = {}
    for via, label in VIA_ROWS.items():
        row = _row(via_rows, label, via_where)
        _ohm_unit(row, "", "/VIA", via_where)
        vias[via] = row.values
    return {
        "title": title,
        "sections": {SHEET_SECTION: sheet_title, VIA_SECTION: via_title},
        "sheets": sheets,
        "substrate": substrate.values,
        "vias": vias,
    }


# RESISTOR AND CAPACITOR CORNERS
PLAIN_NUMBER = re.compile(r"[0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?|\.[0-9]+(?:[eE][+-]?[0-9]+)?")


def _product(where: str, text: str) -> float:
    """A plain number, or a product of plain numbers such as 0.9*1.5E-15."""
    factors = [factor.strip() for factor in text.split("*")]
    if not all(PLAIN_NUMBER.fullmatch(factor) for factor in factors):
        raise StackError(f"{where}: {text!r} is not a number or a product of plain numbers")
    value = math.prod(float(factor) for factor in factors)
    return _positive(where, repr(value))


def _ordered(values: dict[str, float], corners: tuple[str, ...], parameter: str, where: str) -> dict[str, float]:
    """The values, which must be lowest at the best case and highest at the worst (corners typical, worst, best)."""
    typical, worst, best = corners
    if not values[best] < values[typical] < values[worst]:
        raise StackError(f"{where}: {parameter} is not lowest at {best} and highest at {worst}")
    return values


def parse_corners(text: str, where: str, corners: tuple[str, ...] = CORNERS,
                  parameters: tuple[str, ...] = RESISTOR_PARAMETERS) -> dict[str, dict[str, float]]:
    """Each parameter in each corner's section of a kit corner library, by parameter and corner.

    The sections are in the order typical, worst and best, and every
    parameter must be lowest at the best case and highest at the worst.
    """
    values: dict[str, dict[str, float]] = {parameter: {} for parameter in parameters}
    for corner in corners:
        match = re.search(rf"^\s*\.lib\s+{corner}\s*$(.*?)^\s*\.endl\b", text, re.M | re.S | re.I)
        if match is None:
            raise StackError(f"{where}: no section {corner}")
        for parameter in parameters:
            found = re.findall(rf"^\s*\.param\s+{parameter}\s*=\s*(.*?)\s*$", match.group(1), re.M | re.I)
            if len(found) != 1:
                raise StackError(f"{where}, {corner}: {len(found)} settings of {parameter}, not one")
            values[parameter][corner] = _product(f"{where}, {corner}, {parameter}", found[0])
    for parameter, value in values.items():
        _ordered(value, corners, parameter, where)
    return values


# READING THE KIT
def kit_root(pdk_root: str | Path | None = None, kit: str = KIT) -> Path:
    root = Path(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / kit
    if not folder.is_dir():
        raise StackError(f"kit {kit}: {folder} is not on this machine (PDK_ROOT is {root})")
    return folder


def _read_text(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise StackError(f"{path}: {what} is missing") from None
    except OSError as error:
        raise StackError(f"{path}: can't read {what} ({error.strerror})") from None


def read(pdk_root: str | Path | None = None, kit: str = KIT) -> Stack:
    folder = kit_root(pdk_root, kit)
    itf_text = _read_text(folder / ITF, "the ITF file")
    dielectrics, conductors, vias = parse_itf(itf_text, str(folder / ITF))
    technology = re.search(r"^\s*TECHNOLOGY\s*=\s*(\S+)", itf_text, re.M)
    specification = parse_specification(specification_text(folder / SPECIFICATION), str(folder / SPECIFICATION))
    resistors = parse_corners(_read_text(folder / RESISTOR_CORNERS, "the resistor corner library"),
                              str(folder / RESISTOR_CORNERS))
    capacitors = parse_corners(_read_text(folder / CAPACITOR_CORNERS, "the capacitor corner library"),
                               str(folder / CAPACITOR_CORNERS), CAP_CORNERS, CAPACITOR_PARAMETERS)
    area = {corner: round(value * 1e15, 9) for corner, value in capacitors["cap_carea"].items()}

    conductors = tuple(Conductor(c.name, c.thickness_um, c.sheet_ohm, c.min_width_um, c.min_space_um, c.bottom_um,
                                 specification["sheets"].get(c.name)) for c in conductors)
    vias = tuple(Via(v.name, v.lower, v.upper, v.area_um2, v.resistance_ohm, specification["vias"].get(v.name))
                 for v in vias)
    sections = specification["sections"]
    sources = (
        f"The kit's typical ITF stack (TECHNOLOGY = {technology.group(1) if technology else 'not given'}), "
        f"{ITF} under PDK_ROOT/{kit}",
        f"{specification['title']}, Section {SHEET_SECTION} ({sections[SHEET_SECTION]}) and Section "
        f"{VIA_SECTION} ({sections[VIA_SECTION]}), {SPECIFICATION} under PDK_ROOT/{kit}",
        f"The kit's ngspice resistor corners ({', '.join(CORNERS)}), {RESISTOR_CORNERS} under PDK_ROOT/{kit}",
        f"The kit's ngspice capacitor corners ({', '.join(CAP_CORNERS)}), {CAPACITOR_CORNERS} under PDK_ROOT/{kit}",
    )
    return Stack(kit, dielectrics, conductors, vias, specification["substrate"], resistors["rsh_rsil"],
                 resistors["rsh_rppd"], area, capacitors["cap_cpara"], specification["title"], sources)


# STACK FILE
def _number(value: float) -> str:
    text = repr(round(float(value), 9))
    return text


def _spread(prefix: str, spread: Spread) -> list[str]:
    return [f"{prefix}_minimum = {_number(spread.minimum)}", f"{prefix}_typical = {_number(spread.typical)}",
            f"{prefix}_maximum = {_number(spread.maximum)}"]


def render(stack: Stack) -> str:
    lines = ["# Generated by leopard-ladder stack from the kit's files below. Do not edit.", "#"]
    lines += [f"# {source}" for source in stack.sources]
    lines += ["", f'kit = "{stack.kit}"', f'specification = "{stack.specification}"', ""]

    lines += ["[substrate]", *_spread("resistivity_ohm_cm", stack.substrate_ohm_cm), ""]
    for name, values in (("rsh_rsil", stack.rsh_rsil), ("rsh_rppd", stack.rsh_rppd)):
        lines += [f"[{name}]"] + [f"{corner} = {_number(value)}" for corner, value in values.items()] + [""]
    lines.append("# fF per um2, the kit's cap_carea in F per um2 times 1e15")
    lines += ["[cap_carea]"] + [f"{corner} = {_number(value)}" for corner, value in stack.cap_carea.items()] + [""]
    lines.append("# scales the extracted parasitic capacitors (cparasitic), not the cap_cmim perimeter")
    lines += ["[cap_cpara]"] + [f"{corner} = {_number(value)}" for corner, value in stack.cap_cpara.items()] + [""]

    lines.append("# from the top down, heights above the substrate")
    for dielectric in stack.dielectrics:
        lines += ["[[dielectric]]", f'name = "{dielectric.name}"', f"thickness_um = {_number(dielectric.thickness_um)}",
                  f"permittivity = {_number(dielectric.permittivity)}", f"bottom_um = {_number(dielectric.bottom_um)}",
                  ""]
    for conductor in stack.conductors:
        lines += ["[[conductor]]", f'name = "{conductor.name}"', f"thickness_um = {_number(conductor.thickness_um)}",
                  f"bottom_um = {_number(conductor.bottom_um)}", f"sheet_ohm = {_number(conductor.sheet_ohm)}",
                  f"min_width_um = {_number(conductor.min_width_um)}",
                  f"min_space_um = {_number(conductor.min_space_um)}"]
        if conductor.sheet is not None:
            lines += _spread("sheet_ohm", conductor.sheet)
        lines.append("")
    for via in stack.vias:
        lines += ["[[via]]", f'name = "{via.name}"', f'lower = "{via.lower}"', f'upper = "{via.upper}"',
                  f"area_um2 = {_number(via.area_um2)}", f"resistance_ohm = {_number(via.resistance_ohm)}"]
        if via.resistance is not None:
            lines += _spread("resistance_ohm", via.resistance)
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def _field(table: dict, key: str, where: str, kind: type = float):
    if key not in table:
        raise StackError(f"{where}: no {key}")
    value = table[key]
    if kind is str:
        if not isinstance(value, str) or not value:
            raise StackError(f"{where}.{key}: must be a non-empty string")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StackError(f"{where}.{key}: {value!r} is not a finite number")
    if value < 0 or (value == 0 and key != "bottom_um"):
        raise StackError(f"{where}.{key}: {value} must be above zero")
    return float(value)


def _load_spread(table: dict, prefix: str, where: str) -> Spread | None:
    keys = [f"{prefix}_{end}" for end in ("minimum", "typical", "maximum")]
    present = [key in table for key in keys]
    if not any(present):
        return None
    spread = Spread(*(_field(table, key, where) for key in keys))
    if not spread.minimum <= spread.typical <= spread.maximum:
        raise StackError(f"{where}.{prefix}: the minimum, typical and maximum are not in order")
    return spread


def load(path: str | Path) -> Stack:
    """A stack from the file that render wrote."""
    path = Path(path)
    text = textfile.read(path, StackError, "the stack file")
    data = textfile.parse_toml(text, path, StackError, "the stack file")
    where = str(path)
    for key in ("kit", "specification", "substrate", *RESISTOR_PARAMETERS, *CAPACITOR_PARAMETERS, "dielectric",
                "conductor", "via"):
        if key not in data:
            raise StackError(f"{where}: no {key}")

    substrate = _load_spread(data["substrate"], "resistivity_ohm_cm", f"{where}: substrate")
    if substrate is None:
        raise StackError(f"{where}: substrate has no resistivity")
    corners = {}
    for names, parameters in ((CORNERS, RESISTOR_PARAMETERS), (CAP_CORNERS, CAPACITOR_PARAMETERS)):
        for parameter in parameters:
            values = {corner: _field(data[parameter], corner, f"{where}: {parameter}") for corner in names}
            corners[parameter] = _ordered(values, names, parameter, where)
    dielectrics = tuple(
        Dielectric(_field(table, "name", f"{where}: dielectric {i + 1}", str),
                   _field(table, "thickness_um", f"{where}: dielectric {i + 1}"),
                   _field(table, "permittivity", f"{where}: dielectric {i + 1}"),
                   _field(table, "bottom_um", f"{where}: dielectric {i + 1}"))
        for i, table in enumerate(data["dielectric"]))
    conductors = []
    for table in data["conductor"]:
        name = _field(table, "name", f"{where}: conductor", str)
        at = f"{where}: conductor {name}"
        conductors.append(Conductor(name, _field(table, "thickness_um", at), _field(table, "sheet_ohm", at),
                                    _field(table, "min_width_um", at), _field(table, "min_space_um", at),
                                    _field(table, "bottom_um", at), _load_spread(table, "sheet_ohm", at)))
    vias = []
    for table in data["via"]:
        name = _field(table, "name", f"{where}: via", str)
        at = f"{where}: via {name}"
        vias.append(Via(name, _field(table, "lower", at, str), _field(table, "upper", at, str),
                        _field(table, "area_um2", at), _field(table, "resistance_ohm", at),
                        _load_spread(table, "resistance_ohm", at)))
    sources = tuple(line[2:] for line in text.splitlines()[2:] if line.startswith("# ") and "PDK_ROOT" in line)
    stack = Stack(_field(data, "kit", where, str), dielectrics, tuple(conductors), tuple(vias), substrate,
                  corners["rsh_rsil"], corners["rsh_rppd"], corners["cap_carea"], corners["cap_cpara"],
                  _field(data, "specification", where, str), sources)
    for name in REQUIRED_CONDUCTORS:
        stack.conductor(name)
    for name in REQUIRED_VIAS:
        stack.via(name)
    for name in SHEET_ROWS:
        if stack.conductor(name).sheet is None:
            raise StackError(f"{where}: conductor {name} has no sheet resistance spread")
    return stack


def command(pdk_root: str | None, kit: str, output: str) -> str:
    stack = read(pdk_root, kit)
    written = textfile.write(output, render(stack))
    return (f"{output}: {len(stack.dielectrics)} dielectrics, {len(stack.conductors)} conductors, "
            f"{len(stack.vias)} vias{'' if written else ', unchanged'}\n")
