"""Instance paths of a flattened SPICE deck, read for the kit's resistors whose two ends are one net."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESISTOR = re.compile(r"^sky130_fd_pr__res_", re.IGNORECASE)
GROUND = ("0", "gnd")
PROJECT_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


# READING
def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def deck_lines(deck, folders=None):
    """The deck's lines with the project's own includes read in place.

    A relative name is looked up beside the deck and then in the project, as ngspice
    does from either folder. Only files under the project or the deck's own folder are
    followed, so the kit's model files are left out, and a file that is named but
    missing fails.
    """
    deck = Path(deck)
    folders = folders or (ROOT, deck.parent)
    lines = []
    for line in logical_lines(deck.read_text()):
        match = PROJECT_INCLUDE.match(line)
        if match is None:
            lines.append(line)
            continue
        named = Path(match.group(1).strip("'\""))
        if named.is_absolute():
            path = named
        else:
            path = next((place / named for place in (deck.parent, ROOT) if (place / named).is_file()), ROOT / named)
        if not any(path.resolve().is_relative_to(folder.resolve()) for folder in folders):
            continue
        if not path.is_file():
            raise ValueError(f"{deck}: included file {named} is missing")
        lines += deck_lines(path, folders)
    return lines


# HIERARCHY
def parse(lines):
    """Subcircuits {name: (ports, instances)} and the top level's instances, each (name, nodes, cell).

    ngspice keeps the first of two definitions of one subcircuit, which is how the
    extracted int1_open in the bench's cells replaces the schematic's copy.
    """
    cells = {}
    top = []
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
            continue
        if tokens[0].startswith(".ends"):
            if current is None:
                raise ValueError(f".ends with no .subckt: {line!r}")
            cells.setdefault(current[0], (current[1], current[2]))
            current = None
            continue
        if tokens[0].startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            if not words:
                raise ValueError(f"instance with no cell: {line!r}")
            instance = (tokens[0], words[:-1], words[-1])
            (top if current is None else current[2]).append(instance)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return cells, top


def shorted_resistors(deck):
    """Paths (xint1.xopen.x292) of the kit's resistors whose first two terminals are one net."""
    cells, top = parse(deck_lines(deck))
    found = []

    def walk(instances, nets, path):
        for name, nodes, cell in instances:
            here = f"{path}{name}"
            connected = ["0" if node in GROUND else nets.get(node, f"{path}{node}") for node in nodes]
            if RESISTOR.match(cell):
                if len(connected) < 2:
                    raise ValueError(f"resistor {here} has {len(connected)} terminals")
                if connected[0] == connected[1]:
                    found.append(here)
                continue
            if cell not in cells:
                continue
            ports, inner = cells[cell]
            if len(ports) != len(connected):
                raise ValueError(f"{here}: {len(connected)} nodes for the {len(ports)} ports of {cell}")
            walk(inner, dict(zip(ports, connected)), f"{here}.")

    walk(top, {}, "")
    return sorted(found)
