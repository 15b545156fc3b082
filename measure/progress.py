# ============================================================================
# progress.py    ngspice runs that report their progress
# ============================================================================
import subprocess
import sys
from pathlib import Path

from measure import spice

MARK = "progress:"


def report(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- deck text
def staged(analysis, marks):
    """Control lines that run a transient with a pause at each (time, note) of marks.

    Each pause echoes a progress line and the run resumes where it stopped."""
    lines = []
    for index, (time, note) in enumerate(marks):
        lines.append(f"stop when time > {time:g}")
        lines.append(analysis if index == 0 else "resume")
        lines.append(f'echo "{MARK} {note}"')
        lines.append("delete all")
    lines.append("resume" if marks else analysis)
    return lines


# ---------------------------------------------------------------- runs
def forward(stream, log, tell):
    """Copy every line of stream to log and pass the text of each progress line to tell."""
    count = 0
    for line in stream:
        log.write(line)
        if line.startswith(MARK):
            tell(line[len(MARK):].strip())
            count += 1
    return count


def run(deck, folder, name, tell=report):
    """Run one deck in batch mode as spice.run does, passing on its progress lines as they come.

    ngspice buffers its output to a pipe, so it runs under stdbuf to give
    each line as it is written."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    with open(log_path, "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        forward(process.stdout, log, tell)
        code = process.wait()
    if code != 0:
        raise spice.SpiceError(f"{deck_path}: ngspice exit {code}")
    spice.check_log(log_path.read_text(), str(log_path))
