#!/usr/bin/env python3
"""Draw the leaf schematics from their descriptions in xschem/cells."""
import argparse
import runpy
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE / "cells"

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {%s\n}\nV {}\nS {}\nE {}\n"
PINS = {"in": "ipin", "out": "opin", "inout": "iopin", "supply": "iopin"}
COLUMNS = 4
PITCH_X = 520
PITCH_Y = 260
WRAP = 56

# label offsets from the symbol origin, and whether the label is flipped to the right
FET_TERMINALS = [(20, -30, 1), (-20, 0, 0), (20, 30, 1), (20, 0, 1)]
TWO_TERMINALS = [(0, -30, 1), (0, 30, 1)]


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def parse(line):
    """Split one SPICE-style device line into its symbol, nets and attributes."""
    words = line.split()
    name = words[0] if words else ""
    if name[:1] == "N" and len(words) == 8:
        nets, model, sizes = words[1:5], words[5], dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if model.split("_")[0] not in ("nmos", "pmos") or sorted(sizes) != ["l", "nfin"]:
            raise ValueError(f"{name}: expected a kit FinFET with l= and nfin=, got {line!r}")
        symbol = "nfet.sym" if model.startswith("nmos") else "pfet.sym"
        attributes = f"name={name} model={model} l={sizes['l']} nfin={escape(sizes['nfin'])}"
        return symbol, nets, attributes, FET_TERMINALS
    if name[:1] in ("C", "R") and len(words) == 4:
        symbol = "capa.sym" if name[0] == "C" else "res.sym"
        value = escape(words[3]).replace("'", "\\'")
        return symbol, words[1:3], f"name={name} value={value} m=1", TWO_TERMINALS
    raise ValueError(f"cannot draw device line {line!r}")


def check(cell, description):
    ports = description["ports"]
    wires = description.get("wires", [])
    for net, kind in ports:
        if kind not in PINS:
            raise ValueError(f"{cell}: port {net} has unknown kind {kind!r}")
        if kind == "supply" and net in wires:
            raise ValueError(f"{cell}: supply {net} must not carry a wire load")

    names, used = set(), set()
    for entry in description["devices"]:
        line, reason = (entry, None) if isinstance(entry, str) else (tuple(entry) + (None,))[:2]
        name = (line.split() or [line])[0]
        if not isinstance(reason, str) or not reason.strip():
            raise ValueError(f"{cell}: device {name} has no reason for its size")
        if name in names:
            raise ValueError(f"{cell}: device {name} appears twice")
        names.add(name)
        used.update(parse(line)[1])

    known = {net for net, _ in ports} | set(wires)
    if unknown := sorted(used - known):
        raise ValueError(f"{cell}: nets {unknown} are neither ports nor wire-loaded")
    if idle := sorted(set(wires) - used):
        raise ValueError(f"{cell}: wire loads on unused nets {idle}")


def schematic(cell, description):
    """Return the text of the .sch file for one cell description."""
    check(cell, description)
    template = description.get("template")
    lines = [HEADER % (f'template="{template}"' if template else "")]

    title = f"Drawn by xschem/draw.py from xschem/cells/{cell}.py"
    if description.get("title"):
        title = description["title"] + "\n" + title
    lines.append(f"T {{{escape(title)}}} -320 -160 0 0 0.4 0.4 {{}}")

    for index, (net, kind) in enumerate(description["ports"]):
        lines.append(f"C {{{PINS[kind]}.sym}} -300 {40 + 40 * index} 0 0 {{name=p{index} lab={net}}}")

    label = 0
    for index, (line, reason) in enumerate(description["devices"]):
        x = 100 + PITCH_X * (index % COLUMNS)
        y = 40 + PITCH_Y * (index // COLUMNS)
        symbol, nets, attributes, terminals = parse(line)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for net, (dx, dy, flip) in zip(nets, terminals):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        text = "\n".join(textwrap.wrap(reason, WRAP))
        lines.append(f"T {{{escape(text)}}} {x + 110} {y - 20} 0 0 0.2 0.2 {{}}")

    if wires := description.get("wires"):
        rows = (len(description["devices"]) + COLUMNS - 1) // COLUMNS
        value = "\n".join(f"Cw_{net} {net} vss \\{{cwire*cscale\\}}" for net in wires)
        lines.append(f'C {{code_shown.sym}} 40 {40 + PITCH_Y * rows} 0 0 '
                     f'{{name=wires only_toplevel=false value="{value}"}}')
    return "\n".join(lines) + "\n"


def load(path):
    return {key: value for key, value in runpy.run_path(str(path)).items() if not key.startswith("__")}


def draw(cell, folder=HERE, cells=CELLS):
    output = Path(folder, cell + ".sch")
    output.write_text(schematic(cell, load(Path(cells, cell + ".py"))))
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names, all of xschem/cells by default")
    parser.add_argument("--output", type=Path, default=HERE, help="folder for the .sch files")
    arguments = parser.parse_args()
    for cell in arguments.cells or sorted(path.stem for path in CELLS.glob("*.py")):
        print(draw(cell, arguments.output))


if __name__ == "__main__":
    main()
