# Decks of the whole core: the self-biased cell, A2 and the supply

import pathlib
import shutil

import core

KIT = pathlib.Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
A2_NETLIST = core.ROOT / "build" / "netlist" / "a2.spice"

# The cell keeps a stable zero state below about 60 C. A pull on the Ip line,
# stepped to zero inside one DC analysis, leaves the cell in its operating
# state at the sweep's last point.
PULL_UA = 1.0
PULL_STEP_UA = 0.25
PULL_SWEEP = f"dc ipull {PULL_UA}u 0 -{PULL_STEP_UA}u"


def head(title, vdd=3.3):
    """Title, includes, supply, outputs, A2 and the pull on the Ip line."""
    return [
        f"* {title}",
        ".include corner.inc",
        ".include core.inc",
        ".include a2.spice",
        f"Vdd vdd 0 {vdd}",
        "Viref iref 0 1",
        "Cvref vref 0 1p",
        "* A2 copies VBE of Q1 across Rn; the pmos line inverts",
        "XA2 rntop q1 inline a2bias vdd 0 a2",
        "Ipull ipline 0 0",
    ]


def write_folder(folder, counts, corner, celsius, netlist=A2_NETLIST, mismatch=False):
    """The core, corner and A2 netlist beside a deck in its own folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.inc").write_text(core.core_text(counts))
    (folder / "corner.inc").write_text(core.corner_text(corner, celsius, mismatch))
    if not pathlib.Path(netlist).is_file():
        raise core.CoreError(f"no A2 netlist {netlist}; run make netlists")
    shutil.copy(netlist, folder / "a2.spice")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    return folder
