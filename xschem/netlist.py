#!/usr/bin/env python3
"""Netlist one xschem leaf cell into a SPICE subcircuit file."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent


def parameters(schematic):
    """Default parameters of a leaf, from template="..." in its K block."""
    block = re.search(r"(?ms)^K \{(.*?)^\}", schematic.read_text())
    found = re.search(r'template="([^"]*)"', block[1]) if block else None
    return found[1].split() if found else []


def netlist(schematic, output):
    # xschem needs its own folder in HOME, and CI runs with an empty one
    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        name = schematic.stem + ".spice"
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(HERE / "xschemrc"),
                        "--tcl", "set undo_type memory", "-o", folder, "-N", name, str(schematic)],
                       check=False, capture_output=True, text=True)
        made = Path(folder, name)
        if not made.exists() or ".ends" not in made.read_text():
            sys.exit(f"xschem wrote no netlist for {schematic}")
        text = made.read_text()

    # xschem leaves the top cell's parameters off its .subckt line
    if extra := parameters(schematic):
        text = re.sub(r"(?m)^(\.subckt \S+ .*)$", lambda m: m[1] + " " + " ".join(extra), text, count=1)
    output.write_text(text)


if __name__ == "__main__":
    netlist(Path(sys.argv[1]), Path(sys.argv[2]))
