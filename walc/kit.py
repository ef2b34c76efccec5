# ------------------------------------------------------------------------
# kit.py  IHP SG13G2 kit paths and facts read from them
# ------------------------------------------------------------------------

import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(name=KIT):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported, WALC is drawn for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' is not installed under PDK_ROOT")
    return root


def magicrc(name=KIT):
    path = kit_root(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic startup file {path.name} not found in {path.parent}")
    return path


def stdcell_lef(name=KIT):
    return kit_root(name) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


# ------------------------------------------------------------------------
# LEF reading
# ------------------------------------------------------------------------

def macro_text(lef_path, macro):
    path = Path(lef_path)
    if not path.is_file():
        raise KitError(f"LEF {path.name} not found")
    text = path.read_text(errors="replace")
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$",
                      text, re.S | re.M)
    if not match:
        raise KitError(f"macro {macro} not found in {path.name}")
    return match.group(1)


def rail_width(lef_path, macro="sg13g2_buf_1", pin="VSS"):
    """Height of the rail rectangle of a supply pin that spans the whole cell."""
    body = macro_text(lef_path, macro)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise KitError(f"macro {macro} has no SIZE")
    width = float(size.group(1))
    pin_match = re.search(rf"^\s*PIN {pin}\s*$(.*?)^\s*END {pin}\s*$", body, re.S | re.M)
    if not pin_match:
        raise KitError(f"macro {macro} has no pin {pin}")
    rects = re.findall(r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;",
                       pin_match.group(1))
    rails = [tuple(map(float, r)) for r in rects]
    rails = [r for r in rails if abs(r[0]) < 1e-6 and abs(r[2] - width) < 1e-6]
    if len(rails) != 1:
        raise KitError(f"pin {pin} of {macro} has {len(rails)} full-width rails, expected 1")
    x0, y0, x1, y1 = rails[0]
    return round(y1 - y0, 4)


def site_size(lef_path, site="CoreSite"):
    path = Path(lef_path)
    if not path.is_file():
        raise KitError(f"LEF {path.name} not found")
    text = path.read_text(errors="replace")
    match = re.search(rf"^SITE\s+{site}\s*$(.*?)^END\s+{site}\s*$", text, re.S | re.M)
    if not match:
        raise KitError(f"site {site} not found in {path.name}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1))
    if not size:
        raise KitError(f"site {site} has no SIZE")
    return float(size.group(1)), float(size.group(2))
