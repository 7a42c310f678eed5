#!/usr/bin/env python3
"""Copy kit standard cells out of the ASAP7 SPICE netlist in the form ngspice runs with the OSDI models."""
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/netlist/asap7sc7p5t_28_R.sp")


def blocks(text):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text):
        found[match[1].lower()] = match[0]
    return found


def device(line):
    # OSDI instances need the N prefix, and the fin count alone sets the width
    if re.match(r"(?i)^m\w*\s", line):
        line = "N" + line
        line = re.sub(r"(?i)\s+w=\S+", "", line)
        line = re.sub(r"\s\$.*$", "", line)
    return line


def cells(names):
    every = blocks(KIT.read_text())
    wanted, out = [name.lower() for name in names], {}
    while wanted:
        name = wanted.pop()
        if name in out:
            continue
        if name not in every:
            raise SystemExit(f"kit has no cell {name}")
        body = re.sub(r"\n\+", " ", every[name])
        out[name] = "\n".join(device(line) for line in body.split("\n"))
        wanted += [w.lower() for w in re.findall(r"(?im)^x\S*\s.*?\s(PM_\S+)\s*$", body)]
    return "\n\n".join(out.values()) + "\n"


if __name__ == "__main__":
    sys.stdout.write(cells(sys.argv[1:]))
