# ----------------------------------------------------------------------
# spice.py   ngspice runs and their printed figures
# ----------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                        r"timestep too small|singular matrix|measure.*failed|"
                        r"cannot recover|could not find", re.I)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


def figures(text, names):
    """Every name in names from 'name = number' lines; a missing or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"{name} was not printed")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise SimulationError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {value} is not finite")
        values[name] = value
    return values


def run(deck_text, folder, name, timeout=900):
    """Writes folder/name.sp, runs it in batch mode and returns its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{name}: ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}), see {folder / (name + '.log')}")
    return log


# ---- kit standard cells ----------------------------------------------

KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def kit_cell_names(text):
    return sorted(set(KIT_CELL.findall(text)))


def extracted_sequencer(path):
    """The sequencer netlist's path, once it is known to hold extracted cells only.

    The kit's SPICE has neither junction areas nor wiring, so a netlist
    written before the extracted views would understate the sequencer."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} not found, run make")
    names = kit_cell_names(path.read_text())
    if names:
        raise SimulationError(f"{path} instantiates kit cells ({', '.join(names)}), run make")
    return path


def standard_cells(names, library):
    """The .subckt blocks of the named kit cells, copied from the kit's SPICE."""
    text = pathlib.Path(library).read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.I | re.M | re.S):
        blocks[match.group(1).lower()] = match.group(0)
    wanted = []
    for name in sorted(set(name.lower() for name in names)):
        if name not in blocks:
            raise SimulationError(f"{name} is not in {library}")
        wanted.append(blocks[name])
    return "\n\n".join(wanted) + "\n"
