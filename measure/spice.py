# ============================================================================
# spice.py    ngspice runs for the command benches
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FIGURES = "FIGURES"
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix)", re.IGNORECASE)


ROOT = Path(__file__).resolve().parents[1]
DRAWN = {script.stem: (f"layout/{script.name}", "layout/lib/draw.tcl", f"build/gds/{script.stem}.gds")
         for script in sorted((ROOT / "layout").glob("*.tcl"))}


class SpiceError(RuntimeError):
    pass


# ---------------------------------------------------------------- environment
def corner():
    """Corner settings from the sign-off environment."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "DVDD")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SpiceError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
    check_drawn()
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def check_drawn(root=ROOT, drawn=DRAWN):
    """Every drawn cell's GDS exists and is not older than its layout script
    and the procedures it sources, so the extraction that signoff simulates
    is of the layout as written."""
    for *scripts, gds in drawn.values():
        for script in scripts:
            check_built(script, gds, root)


def check_built(source, product, root=ROOT):
    """A built file exists and is not older than its source."""
    source, product = Path(root) / source, Path(root) / product
    if not product.exists():
        raise SpiceError(f"no {product}; run make {product.relative_to(root)}")
    if product.stat().st_mtime < source.stat().st_mtime:
        raise SpiceError(f"{product.name} is older than {source.name}; run make {product.relative_to(root)}")


def header_at(header_path, temp=None, vdd=None, dvdd=None):
    """The corner header, optionally moved to another temperature and supply."""
    lines = []
    for line in Path(header_path).read_text().splitlines():
        word = line.strip().lower()
        if temp is not None and word.startswith(".temp"):
            line = f".temp {temp}"
        elif vdd is not None and word.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        elif dvdd is not None and word.startswith(".param dvdd="):
            line = f".param dvdd={dvdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs
def run(deck, folder, name, waves_only=False):
    """Run one deck in batch mode and return the figures it wrote.

    Decks echo their figures into a file of their own (the token FIGURES),
    because ngspice can append a note to a printed line in the log."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    figures_path = folder / f"{name}.figures"
    figures_path.unlink(missing_ok=True)
    deck_path.write_text(deck.replace(FIGURES, figures_path.name))

    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exit {result.returncode}")
    check_log(log_path.read_text(), str(log_path))
    if waves_only:
        return {}
    if not figures_path.exists():
        raise SpiceError(f"{deck_path}: no figures written")
    return figures(figures_path.read_text(), str(figures_path))


def check_log(text, source="log"):
    for line in text.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SpiceError(f"{source}: {line.strip()}")


def figures(text, source="figures"):
    """Every line of a figures file is one 'name = value'."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise SpiceError(f"{source}: unreadable line: {line.strip()}")
        found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, name, source="run"):
    if name not in found:
        raise SpiceError(f"{source} printed no {name}")
    return found[name]
