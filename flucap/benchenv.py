# ==========================================================================
# benchenv.py  signoff's files and settings for a command bench
# ==========================================================================

import math
import os
import re
import subprocess
from pathlib import Path


class SetupError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


PROBLEM = re.compile(r"(?m)^.*(?:Error|error:|aborted|Timestep too small|Unable to open).*$")

# The Icarus side of d_cosim cannot step back. When ngspice rejects a step
# behind it, the shim prints the two times and applies later inputs at its
# own time, so a reversal shifts a digital edge by its size. Reversals up to
# a picosecond are counted and passed; a larger one fails the run.
REVERSAL = re.compile(r"time reversal \(([^)]*?)->([^)]*?)\) in Icarus Shim VPI")
REVERSAL_LIMIT = 1e-12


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


def with_fixtures(netlist, folder, names, cells=Path(__file__).resolve().parents[1] / "cells"):
    """The signoff netlist followed by the schematics of the named blocks.

    A drawn block's own configuration lists that block alone, so the blocks
    that drive and load it in its bench (not drawn) are read from cells/.
    A name that the netlist already defines, or a missing schematic, fails."""
    text = Path(netlist).read_text()
    defined = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    parts = [text]
    for name in names:
        if name.lower() in defined:
            raise SetupError(f"{name} is both in the signoff netlist and a fixture")
        path = Path(cells) / f"{name}.spice"
        if not path.is_file():
            raise SetupError(f"{path}: no such file")
        parts.append(f"* fixture {name}, schematic\n" + path.read_text())
    combined = Path(folder) / "netlist_with_fixtures.spice"
    combined.write_text("\n".join(parts))
    return combined.resolve()


def ngspice(folder, name, text):
    """Write NAME.sp in the folder and run it in batch with its log in NAME.log.
    A non-zero exit or an error line in the log fails the run."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    problems, reversals = log_problems((folder / f"{name}.log").read_text(errors="replace"))
    if done.returncode or problems:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(problems[:3])}; "
                              f"see {folder / name}.log")
    return reversals


def log_problems(text, pattern=PROBLEM):
    """Error lines of an ngspice log, and the size in seconds of each
    co-simulation time reversal that is small enough to pass."""
    problems, reversals = [], []
    for line in pattern.findall(text):
        match = REVERSAL.search(line)
        if match:
            try:
                back = float(match.group(1)) - float(match.group(2))
            except ValueError:
                back = math.nan
            if 0 <= back <= REVERSAL_LIMIT:
                reversals.append(back)
                continue
        problems.append(line.strip())
    return problems, reversals


def print_reversals(reversals):
    """A bench's figures for the co-simulation reversals that passed."""
    print(f"cosim_reversals = {len(reversals)}")
    print(f"cosim_reversal_max_fs = {max(reversals, default=0.0) * 1e15:.1f}")


# --------------------------------------------------------------------------
# Loads of the PFD outputs
# --------------------------------------------------------------------------

def lock_taps(up="up", up_b="up_b", down="down", down_b="down_b"):
    """The top's buffers on the PFD outputs: up and down to the lock detector, with their wires
    and the logic's input, and the spare pair that loads up_b and down_b alike."""
    lines = ["* PFD outputs to the lock detector, as the top carries them"]
    for side, net in (("up", up), ("down", down)):
        lines += [
            f"cwtap_{side} {net} 0 1f",
            f"xtap_{side} {net} 0 0 vdd vdd lock_{side} sky130_fd_sc_hd__buf_1",
            f"cwpin_{side} lock_{side} 0 10f",
            f"xrcv_{side} lock_{side} 0 0 vdd vdd lock_{side}_logic sky130_fd_sc_hd__buf_1",
        ]
    for side, net in (("up_b", up_b), ("down_b", down_b)):
        lines += [
            f"cwspare_{side} {net} 0 1f",
            f"xspare_{side} {net} 0 0 vdd vdd spare_{side} sky130_fd_sc_hd__buf_1",
        ]
    return "\n".join(lines) + "\n"
