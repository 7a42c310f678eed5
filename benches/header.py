#!/usr/bin/env python3
"""Write the ngspice header of one corner, for runs outside signoff."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "txpll.limits.toml"


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name} in {LIMITS}")


def header(name):
    entry = corner(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice start-up file for a run folder: one thread and the BSIM-CMG model."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    Path(folder, ".spiceinit").write_text(text)


if __name__ == "__main__":
    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "tt"))
