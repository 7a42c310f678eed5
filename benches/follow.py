#!/usr/bin/env python3
"""Run one signoff bench and show the progress lines of its log while it runs, then its CPU and wall time."""
import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import progress  # noqa: E402

POLL_SECONDS = 2.0


def new_lines(path, position):
    """Whole lines of the log after position, and the position after them."""
    try:
        with open(path, "rb") as log:
            log.seek(position)
            text = log.read()
    except OSError:
        return [], position
    whole = text[:text.rfind(b"\n") + 1]
    return whole.decode(errors="replace").splitlines(), position + len(whole)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="command.log that signoff writes for the bench")
    parser.add_argument("--label", required=True, help="name of the run on every line")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the signoff command")
    args = parser.parse_args()
    if not args.command:
        parser.error("no command")

    # signoff keeps the bench's stdout and stderr in command.log, and shows them only when the bench ends
    log = Path(args.log)
    log.unlink(missing_ok=True)
    begun = time.monotonic()
    process = subprocess.Popen(args.command)
    position = 0
    while True:
        try:
            code = process.wait(timeout=POLL_SECONDS)
        except subprocess.TimeoutExpired:
            code = None
        lines, position = new_lines(log, position)
        for line in lines:
            if line.startswith(progress.PREFIX):
                print(f"{args.label}: {line[len(progress.PREFIX):]}", flush=True)
        if code is not None:
            break

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{args.label}: {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes, "
          f"{(time.monotonic() - begun) / 60:.1f} minutes of wall time, exit {code}", flush=True)
    sys.exit(code)


if __name__ == "__main__":
    main()
