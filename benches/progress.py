"""Progress lines of the long benches, on stderr so that no figure line changes."""
import os
import re
import sys
import time
from pathlib import Path

PREFIX = "progress: "
# The logic's wrapper writes the simulated time (ps) here on every eighth reference edge of a cosim run.
COSIM_TIME = "cosim_time.txt"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def say(text):
    """One progress line. A closed or missing stderr is no reason to stop a run."""
    try:
        print(PREFIX + text, file=sys.stderr, flush=True)
    except (OSError, ValueError):
        pass


def stage(folder):
    """Name of a run folder as the user knows it: its path below the bench's own folder."""
    folder = Path(folder).resolve()
    root = os.environ.get("SIGNOFF_DIR")
    if root:
        try:
            return str(folder.relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return folder.name


def seconds(text):
    """A SPICE number with an optional scale suffix, or None."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)\w*", text.strip(), re.IGNORECASE)
    if not found:
        return None
    return float(found[1]) * SUFFIXES.get(found[2].lower(), 1.0)


def stop_time(deck):
    """Stop time (s) of the deck's transient, or None when it has none or names it by a variable."""
    found = re.search(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)", deck)
    return seconds(found[1]) if found else None


def simulated(folder):
    """Simulated time (s) that a cosim run has reached, or None."""
    try:
        lines = (Path(folder) / COSIM_TIME).read_text().split()
        return int(lines[-1]) * 1e-12 if lines else None
    except (OSError, ValueError):
        return None


def nanoseconds(value):
    return f"{value * 1e9:.0f}" if value is not None else "?"


class Watch:
    """Progress of one ngspice run: a line when it starts, at most every interval while it runs, and at its end."""

    def __init__(self, folder, deck, interval=30.0):
        self.folder = Path(folder)
        self.name = stage(folder)
        self.stop = stop_time(deck)
        self.interval = interval
        self.begun = time.monotonic()
        (self.folder / COSIM_TIME).unlink(missing_ok=True)
        length = f", {nanoseconds(self.stop)} ns to simulate" if self.stop else ""
        say(f"{self.name}: started{length}")

    def running(self):
        now = simulated(self.folder)
        if now is not None:
            say(f"{self.name}: {nanoseconds(now)} of {nanoseconds(self.stop)} ns")
        else:
            say(f"{self.name}: running for {(time.monotonic() - self.begun) / 60:.1f} min")

    def done(self, code):
        minutes = (time.monotonic() - self.begun) / 60
        if code == 0 and self.stop:
            say(f"{self.name}: {nanoseconds(self.stop)} of {nanoseconds(self.stop)} ns, done in {minutes:.1f} min")
        elif code == 0:
            say(f"{self.name}: done in {minutes:.1f} min")
        else:
            say(f"{self.name}: ngspice stopped with exit {code} after {minutes:.1f} min")
