"""Netlist copies with the kit's threshold mismatch on every BSIM-CMG device, and the worst of a seed sweep."""
import re
from pathlib import Path

import numpy as np

from dco_codes import RunError, logical_lines

# kit's stated mismatch: 15 mV of threshold on one fin, falling with the root of the fin count
SIGMA = 0.015


def nfin_expression(line):
    found = re.search(r"\bnfin\s*=\s*(\S+)", line, re.IGNORECASE)
    return found[1].strip("{}'\"") if found else None


def mismatch_netlist(netlists, seed, sigma=SIGMA, top="dco", tops=None):
    """A copy of one or more cells in which every BSIM-CMG device has a threshold offset of its own.

    Each top keeps its name, each subcircuit instance below it gets a copy of its subcircuit under a name of
    its own, and every device line (names start with N) gets delvtrand = sigma z / sqrt(nfin), with z drawn
    from a fixed seed in netlist order, the tops in the order given. nfin stays an expression, so a leaf's
    fins parameter sets the sigma of each copy. Returns the netlist text and the number of devices.
    """
    tops = list(tops) if tops else [top]
    cells = {}
    for path in netlists:
        lines = logical_lines(Path(path).read_text())
        for index, line in enumerate(lines):
            words = line.split()
            if words[0].lower() == ".subckt":
                end = next((position for position in range(index, len(lines))
                            if lines[position].split()[0].lower() == ".ends"), None)
                if end is None:
                    raise RunError(f"{path}: .subckt {words[1]} has no .ends")
                cells.setdefault(words[1].lower(), (line, lines[index + 1:end]))
    for name in tops:
        if name not in cells:
            raise RunError(f"no .subckt {name} in the netlists")
    random = np.random.default_rng(seed)
    written, count = [], 0

    def copy(name, new_name):
        nonlocal count
        heading, body = cells[name]
        words = heading.split()
        out = [" ".join([words[0], new_name] + words[2:])]
        for line in body:
            words = line.split()
            first = words[0].lower()
            if first.startswith("n"):
                shift = sigma * random.standard_normal()
                fins = nfin_expression(line)
                value = f"{{{shift:.6g}/sqrt({fins})}}" if fins else f"{shift:.6g}"
                out.append(f"{line} delvtrand={value}")
                count += 1
            elif first.startswith("x"):
                cell_at = max(position for position, word in enumerate(words) if "=" not in word)
                cell = words[cell_at].lower()
                if cell not in cells:
                    raise RunError(f"{line}: no .subckt {cell} in the netlists")
                child = f"{cell}__{new_name}_{words[0].lower()}"
                copy(cell, child)
                words[cell_at] = child
                out.append(" ".join(words))
            else:
                out.append(line)
        out.append(f".ends {new_name}")
        written.append("\n".join(out))

    for name in tops:
        copy(name, name)
    title = "DCO" if tops == ["dco"] else ", ".join(tops)
    return f"* {title} with threshold mismatch, seed {seed}\n" + "\n\n".join(written) + "\n", count


def worst_of(values):
    """(key, value) of the value of largest magnitude, sign kept, from a dict of seed: figure."""
    if not values:
        raise ValueError("no seed gave a figure")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not np.isfinite(value):
            raise ValueError(f"seed {key} gave {value!r}, not a number")
    key = max(values, key=lambda name: abs(values[name]))
    return key, float(values[key])
