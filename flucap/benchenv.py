# ==========================================================================
# benchenv.py  signoff's files and settings for a command bench
# ==========================================================================

import math
import os
from pathlib import Path


class SetupError(RuntimeError):
    pass


def signoff_files(numbers=()):
    """Header, netlist and run folder that signoff gives a command bench, then
    the named numeric settings (SIGNOFF_VDD, SIGNOFF_TEMP) as floats."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *numbers)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SetupError(f"{', '.join(missing)} not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SetupError(f"{path}: no such file")
    values = []
    for name in numbers:
        try:
            value = float(os.environ[name])
        except ValueError:
            raise SetupError(f"{name} = {os.environ[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise SetupError(f"{name} = {os.environ[name]!r} is not a number")
        values.append(value)
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return (header.resolve(), netlist.resolve(), folder, *values)
