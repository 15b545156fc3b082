# ============================================================================
# decks.py    netlists of the command benches
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TONE_HZ = 1e6
TONE_PEAK = 0.3

# the largest input peak that holds THD below -46 dB at every corner
INPUT_PEAK = 0.35


def trim_bits(code):
    return {f"t{bit}": (code >> bit) & 1 for bit in range(3)}


# ---------------------------------------------------------------- common parts
def preamble(header, netlist):
    """Header (models, corner and the standard cells of [spice]), cells and the top level."""
    lines = ["* apf command bench", header.rstrip(), f'.include "{netlist}"']
    lines.append(f'.include "{ROOT / "spice" / "apf_analog.spice"}"')
    lines.append(f'.include "{ROOT / "spice" / "apf.spice"}"')
    lines.append(f'.include "{ROOT / "benches" / "fixture.spice"}"')
    lines.append(".options method=gear reltol=1e-4 vntol=1e-5")
    return "\n".join(lines) + "\n"


def supplies():
    """AVDD and DVDD, and IREF from a PMOS source on its own supply."""
    return ("\n* supplies, IREF from a PMOS source on its own supply\n"
            "vavdd  avdd  0 {vdd}\nvdvdd  dvdd  0 {dvdd}\n"
            "xiref  iref bench_iref\ncout   out 0 2p\n")


def logic_input(name, value):
    """A static logic input through 1 kOhm."""
    return f"v{name} {name}_drive 0 {value}\nr{name} {name}_drive {name} 1k\n"


def trim_inputs(code):
    params = " ".join(f"{bit}={value}" for bit, value in trim_bits(code).items())
    text = f".param {params}\n"
    for bit in range(3):
        text += logic_input(f"trim{bit}", f"{{t{bit}*dvdd}}")
    return text


# ---------------------------------------------------------------- analog part, active
def analog(code, ac_input=1, peak=TONE_PEAK):
    """apf_analog with the sequencer's outputs held at their active state (all high)."""
    text = supplies()
    text += "\n* tone through 100 Ohm, return at VCM\n"
    text += f"vsig sig vcm dc 0 ac {ac_input} sin(0 {peak:g} {TONE_HZ:g})\nrsig sig in 100\n"
    text += "\n* sequencer outputs in the active state\n"
    for name in ("en_core", "cap_on", "out_on"):
        text += logic_input(name, "{dvdd}")
    text += "\n* trim code\n" + trim_inputs(code)
    text += "\nxdut avdd dvdd 0 in out vcm iref en_core cap_on out_on trim0 trim1 trim2 apf_analog\n"
    return text


def code_sweep(measure):
    """A control block that runs 'measure' once for every trim code."""
    lines = [".control", "set num_threads=1"]
    for code in range(8):
        for bit, value in trim_bits(code).items():
            lines.append(f"alterparam {bit}={value}")
        lines.append("reset")
        lines.extend(line.replace("CODE", str(code)) for line in measure)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PHASE_AT_1MHZ = [
    "ac lin 1 1meg 1meg",
    "let lag = -180/pi*ph(v(out)/v(in))",
    'echo "phase_CODE = $&lag" >> FIGURES',
]


# ---------------------------------------------------------------- whole macro
def macro(code, enable_ns=2020):
    """The whole macro with the sequencer in the bench fixture: supplies
    ramping from zero, CLK running, EN rising at enable_ns."""
    bits = " ".join(f"{bit}={value}" for bit, value in trim_bits(code).items())
    return f"\n* whole macro, IREF without ammeter\nxbench in out en ready iref iref bench_apf en_rise={enable_ns}n {bits}\n"


# ---------------------------------------------------------------- staged whole-macro runs
CLOCK_PERIOD = 62.5e-9


def fixture(ammeter=False, **params):
    """The bench fixture around the macro, with or without a 0 V ammeter
    (viref) in series with IREF."""
    words = " ".join(f"{key}={value}" for key, value in params.items())
    if ammeter:
        return f"\n* bench fixture\nxbench in out en ready irefo iref bench_apf {words}\nviref irefo iref 0\n"
    return f"\n* bench fixture\nxbench in out en ready iref iref bench_apf {words}\n"


def continued(time, **params):
    """Fixture parameters of a stage that takes over at 'time' of the
    earlier stage's frame: supplies up, CLK on its grid, the tone in phase."""
    return dict(avdd_end=0, dvdd_end=0, clk_start=f"{(-time) % CLOCK_PERIOD:.6g}",
                tone_phase=f"{(360 * time * TONE_HZ) % 360:.6g}", **params)


def transient(stop, limit, saves, table=None, state=None, step="2n"):
    """A control block with one transient from 0 to stop under the step limit,
    the saved vectors written to table and the final node voltages to state."""
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             "save " + " ".join(saves), f"tran {step} {stop:.9g} 0 {limit}"]
    if table:
        lines.append(f"wrdata {table} " + " ".join(saves))
    if state:
        lines.append(f"wrnodev {state}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
