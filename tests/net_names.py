"""Net names of SPICE subcircuits that ngspice would merge because it lowers their case."""

import re
from pathlib import Path


def nets(text):
    """{subcircuit: set of net names} of a SPICE file, continuation lines joined."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = re.split(r"\s+", line.split(";")[0].strip())
        if not words[0] or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise ValueError(f"unreadable subcircuit line: {line}")
            current = words[1]
            found[current] = set(word for word in words[2:] if "=" not in word)
        elif head.startswith(".ends"):
            current = None
        elif current and head[0] in "xmrcqd":
            nodes = [word for word in words[1:] if "=" not in word][:-1] if head[0] == "x" else words[1:3]
            found[current].update(nodes)
    if current:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def case_clashes(text):
    """Pairs of names in one subcircuit that differ only by case."""
    clashes = []
    for subcircuit, names in nets(text).items():
        by_lower = {}
        for name in sorted(names):
            by_lower.setdefault(name.lower(), []).append(name)
        clashes += [(subcircuit, *group) for group in by_lower.values() if len(group) > 1]
    return clashes


def clashes_in(folder):
    if not Path(folder).is_dir():
        raise FileNotFoundError(folder)
    return {path.name: clash for path in sorted(Path(folder).glob("*.spice")) if (clash := case_clashes(path.read_text()))}
