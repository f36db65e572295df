"""Parts of the kit that benches copy into their decks at run time."""

import os
import re
from pathlib import Path

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cell_library():
    """Path of the kit's standard cell netlist."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIBRARY


def inverter(error=RuntimeError):
    """The kit's inv_1, copied at run time, since kit files are never committed. A missing
    library or cell raises `error`, the caller's own exception class."""
    path = cell_library()
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"cannot read the standard cell netlist: {failure}") from None
    match = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", text, re.M | re.S)
    if not match:
        raise error(f"{path}: sky130_fd_sc_hd__inv_1 not found")
    return match.group(0)
