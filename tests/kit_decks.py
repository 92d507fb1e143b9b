import os
import re
from pathlib import Path

import pytest

from leopard_ladder import ngspice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def figures(deck: str, folder: Path, names: tuple[str, ...], timeout_s: float = 60.0) -> dict[str, float]:
    """Each 'name = number' line that a deck on the kit's models prints, every name exactly once."""
    try:
        run = ngspice.run(deck, folder, timeout_s=timeout_s, spiceinit=KIT / "libs.tech" / "ngspice" / ".spiceinit",
                          pdk="ihp-sg13g2", pdk_root=KIT.parent)
    except ngspice.SpiceError as error:
        pytest.fail(f"ngspice run in {folder} failed: {error}")
    pattern = rf"^({'|'.join(map(re.escape, names))}) = ([-+0-9.eE]+)$"
    found = re.findall(pattern, run.output, re.M)
    values = dict(found)
    if len(found) != len(names) or len(values) != len(names):
        pytest.fail(f"ngspice run in {folder} printed {sorted(name for name, _ in found)}, not each of "
                    f"{', '.join(names)} once:\n{run.output[-2000:]}")
    return {name: float(value) for name, value in values.items()}
