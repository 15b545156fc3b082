#!/usr/bin/env python3
# ============================================================================
# sim.py    whole macro at one corner, with progress and plot
# ============================================================================
import argparse
import subprocess
import sys
import time
from pathlib import Path

from measure import spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/apf.toml"
BENCH = "tone"
PROGRESS = f"{BENCH}:"
PLOT = f"{BENCH}: plot in "
POLL_SECONDS = 1.0

# figure, label, format
SUMMARY = [
    ("code",         "trim code",      "{:.0f}"),
    ("lag_deg",      "lag",            "{:.2f} deg"),
    ("out_in_ratio", "OUT/IN",         "{:.3f}"),
    ("ready_us",     "READY after EN", "{:.3f} us"),
]


class SimError(RuntimeError):
    pass


# ---------------------------------------------------------------- bench log
def figures(text):
    """The 'name = value' lines of the bench's log, between its progress lines."""
    found = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def summary(found):
    lines = []
    for name, label, form in SUMMARY:
        if name not in found:
            raise SimError(f"the {BENCH} bench printed no {name}")
        lines.append(f"{label:<16}{form.format(found[name])}")
    return lines


def plot_path(text):
    paths = [line[len(PLOT):].strip() for line in text.splitlines() if line.startswith(PLOT)]
    if not paths or not Path(paths[-1]).is_file():
        raise SimError(f"the {BENCH} bench wrote no plot")
    return paths[-1]


# ---------------------------------------------------------------- following the run
class Follower:
    """Prints the progress lines of the bench's log as signoff's run writes it."""

    def __init__(self, folder, started):
        self.folder, self.started = Path(folder), started
        self.log, self.offset, self.rest = None, 0, ""

    def poll(self):
        # An older run's log lies there until signoff empties the folder.
        if self.log is None:
            found = [path for path in self.folder.glob(f"spec/{BENCH}/*/command.log")
                     if path.stat().st_mtime >= self.started]
            if not found:
                return
            self.log = found[0]
        with open(self.log, errors="replace") as stream:
            stream.seek(self.offset)
            chunk = stream.read()
            self.offset = stream.tell()
        *lines, self.rest = (self.rest + chunk).split("\n")
        for line in lines:
            if line.startswith(PROGRESS):
                print(line, flush=True)

    def text(self):
        if self.log is None:
            raise SimError(f"signoff wrote no log of the {BENCH} bench under {self.folder}")
        return self.log.read_text(errors="replace")


# ---------------------------------------------------------------- run
def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole macro on transistors, with the sequencer")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "sim" / args.corner
    output = folder.with_suffix(".signoff.log")
    folder.parent.mkdir(parents=True, exist_ok=True)

    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner, "-j", "1", "--out", str(folder)]
    print(" ".join(command), flush=True)
    started = time.time()
    follower = Follower(folder, started)
    with open(output, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        while process.poll() is None:
            follower.poll()
            time.sleep(POLL_SECONDS)
    follower.poll()
    minutes = (time.time() - started) / 60

    print(output.read_text(), end="", flush=True)
    if process.returncode != 0:
        raise SimError(f"signoff exited with {process.returncode}")
    text = follower.text()
    print(f"plot            {plot_path(text)}")
    print(f"run time        {minutes:.1f} min")
    print("\n".join(summary(figures(text))))


if __name__ == "__main__":
    try:
        main()
    except (SimError, OSError) as err:
        sys.exit(f"sim: {err}")
