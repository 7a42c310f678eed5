"""One way to run ngspice for every bench: a run folder, the start-up file, the log and its failure check."""
import re
import subprocess
from pathlib import Path

import header
import progress

# ngspice can exit 0 after an abort, so the log decides. gmin and source stepping notes on the way to an
# operating point are ordinary, and so are "singular matrix" warnings of .noise at held states of the ring.
FAILURE = re.compile(
    r"(?im)^\s*(error|fatal)\b.*$"
    r"|^.*\b(error:|aborted|abort|timestep too small|doanalyses|source stepping failed|solution failed"
    r"|simulation interrupted|no such vector|can't find|could not find|unknown subckt|unknown model).*$")


class SpiceError(RuntimeError):
    pass


def failure(text):
    """The first line of a log that reports a failed run, or None."""
    found = FAILURE.search(text)
    return found[0].strip() if found else None


def start(deck, folder, name):
    """Write NAME.sp into its own folder with the start-up file and start ngspice on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header.spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return folder, name, log, process, progress.Watch(folder, deck)


def finish(started):
    """Wait for a run from start() and return its log, raising SpiceError on any failure."""
    folder, name, log, process, watch = started
    while True:
        try:
            code = process.wait(timeout=watch.interval)
            break
        except subprocess.TimeoutExpired:
            watch.running()
    watch.done(code)
    log.close()
    text = (folder / f"{name}.log").read_text()
    if code != 0:
        raise SpiceError(f"{folder / name}.sp: ngspice exit {code}: {failure(text) or 'no message'}")
    if bad := failure(text):
        raise SpiceError(f"{folder / name}.sp: {bad}")
    return text


def run(deck, folder, name):
    """Run one deck to the end and return its log."""
    return finish(start(deck, folder, name))


def run_all(jobs, at_once=1):
    """Run (deck, folder, name) jobs, at_once of them side by side, and return their logs in order."""
    logs, waiting = [], list(jobs)
    while waiting:
        batch, waiting = waiting[:at_once], waiting[at_once:]
        started = [start(*job) for job in batch]
        errors = []
        for one in started:
            try:
                logs.append(finish(one))
            except SpiceError as error:
                errors.append(error)
        if errors:
            raise errors[0]
    return logs


def figures(text):
    """Every 'name = number' line of a log, as a dict; a name printed twice keeps the last value."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SpiceError(f"unreadable figure line: {match[0].strip()}") from None
    return found
