"""Block simulations of one corner, through the corner's header and netlist"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Probes into the drawn first integrator: its extracted netlist is flat, with x.y joined as x_y
PROBE = re.compile(r"(xint1\.)([A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)+)")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\b", re.IGNORECASE)


class BlockError(Exception):
    pass


def environment():
    """The corner's header and netlist that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set: run this through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def netlist_cells(netlist):
    """Subcircuits that the netlist defines, and whether its integrator1 is an extracted, flat one."""
    names = set()
    flat = False
    inside = None
    for line in Path(netlist).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1).lower()
            names.add(inside)
            if inside == "integrator1":
                flat = True
        elif ENDS.match(line):
            inside = None
        elif inside == "integrator1" and line.lower().startswith("xnet "):
            flat = False
    return names, flat


def inline(path, seen=()):
    """Lines of a deck with every .include read in place, relative to the file that names it."""
    path = Path(path).resolve()
    if path in seen:
        raise BlockError(f"{path}: includes itself")
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(path.parent / match.group(1), seen + (path,))
        else:
            lines.append(line)
    return lines


def compose(deck, folder, header, netlist, params=None, edit=None):
    """A runnable deck: the corner's header and netlist, then the deck without its own copies of the
    netlist's cells, with parameters set and probes named for an extracted first integrator."""
    cells, flat = netlist_cells(netlist)
    lines = inline(ROOT / deck)
    title, body = lines[0], lines[1:]
    kept = []
    dropping = False
    for line in body:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in cells:
            dropping = True
        if not dropping:
            kept.append(line)
        if dropping and ENDS.match(line):
            dropping = False
    params = params or {}
    for index, line in enumerate(kept):
        if PARAM.match(line):
            for name, value in params.items():
                line = re.sub(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|\S+)", f"{name}={value}", line)
            kept[index] = line
        if flat:
            kept[index] = PROBE.sub(lambda match: match.group(1) + match.group(2).replace(".", "_"), kept[index])
    missing = [name for name in params if not any(re.search(rf"(?<![\w.]){re.escape(name)}=", line) for line in kept if PARAM.match(line))]
    if missing:
        raise BlockError(f"{deck}: no .param {', '.join(missing)} to set")
    if edit:
        kept = edit(kept)
    run = Path(folder) / "run.sp"
    run.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + kept) + "\n")
    return run


def simulate(deck, name, params=None, outputs=(), edit=None):
    """Run one block deck in its own folder under the bench's folder and check that it wrote its data.
    edit, if given, takes the deck's lines and returns them changed (options of a reference run)."""
    header, netlist, base = environment()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    run = compose(deck, folder, header, netlist, params, edit)
    print(f"simulating {name} ({deck})", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode} (see {folder / 'run.log'})")
    for marker in ("timestep too small", "Error", "error:", "simulation(s) aborted"):
        if marker in text:
            raise BlockError(f"{name}: ngspice reported '{marker}' (see {folder / 'run.log'})")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise BlockError(f"{name}: wrote no {output}")
    return folder
