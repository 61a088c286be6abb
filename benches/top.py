#!/usr/bin/env python3
# ==========================================================================
# top.py  controller inputs carried by the analog top's pins
# ==========================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flucap import toppins  # noqa: E402

TOP = ROOT / "cells" / "flucap.spice"
CONTROLLER = ROOT / "rtl" / "flucap_ctrl.sv"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def cell_ports():
    if not os.environ.get("PDK_ROOT"):
        raise toppins.TopPinsError("PDK_ROOT not set")
    kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    ports = {}
    for path in [kit, *sorted((ROOT / "cells").glob("*.spice"))]:
        if not path.is_file():
            raise toppins.TopPinsError(f"{path}: no such file")
        ports.update(toppins.subckt_ports(path.read_text()))
    return ports


def main():
    try:
        inputs = toppins.controller_inputs(CONTROLLER.read_text())
        strangers = [pin for pin in toppins.SOURCES if pin not in inputs]
        if strangers:
            raise toppins.TopPinsError(f"{', '.join(strangers)} not inputs of flucap_ctrl")
        found = toppins.unserved(TOP.read_text(), cell_ports())
    except (OSError, toppins.TopPinsError) as error:
        fail(str(error))

    for pin in toppins.SOURCES:
        print(f"input {pin}: {found.get(pin) or 'carried from its source'}")
    print(f"unserved_inputs = {len(found)}")


if __name__ == "__main__":
    main()
