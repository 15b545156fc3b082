#!/usr/bin/env python3
# ============================================================================
# model.py    Verilog-A model fitted and compared with the transistors
# ============================================================================
import sys
from pathlib import Path

from measure import decks, fit, search, spice, trim, waves

ROOT = Path(__file__).resolve().parents[1]
MODEL = ("model/apf.va", "build/model/apf.osdi")
SCHEMATIC = ROOT / "build" / "netlist" / "dccii.spice"
CHECK_HZ = (0.3e6, 1e6, 3e6)
SWEEP = "ac dec 10 100k 10meg"
RIPPLE_SWEEP = "ac dec 50 100k 4meg"


# ---------------------------------------------------------------- block benches
def table(name, vectors):
    """Control lines that write complex vectors as NAME_re and NAME_im."""
    lines = []
    for column, vector in vectors.items():
        lines += [f"let {column}_re = real({vector})", f"let {column}_im = imag({vector})"]
    columns = " ".join(f"{column}_re {column}_im" for column in vectors)
    return "\n".join(lines + [f"wrdata {name} {columns}"]) + "\n"


def sweep_control(name, vectors):
    """The control block of a block bench: one AC sweep written as a table."""
    return f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{SWEEP}
{table(f"{name}.txt", vectors)}.endc
.end
"""


def bias():
    return """
vavdd  avdd 0 {vdd}
venh   enh  0 {vdd}
venhb  enhb 0 0
xiref  iref bench_iref
xbias  avdd 0 iref enh enhb vbn vcn vbp vcp biasgen
xvcm   avdd 0 enhb vbn vcn avdd vcm vcmref
"""


def ports_deck(header, netlist):
    """The DCCII's port bench as a sweep. CAP and Z sit on 1 F to an AC
    source, so the cell keeps its own operating point while each port is
    driven in turn."""
    deck = decks.preamble(header, netlist) + bias()
    deck += """
.param ay=0 an=0 ap=0 acap=0 az=0
vsig   sig vcm dc 0 ac {ay}
rsig   sig in 100
xdut   avdd 0 in xn xp cap z vbn vbp vcp enh enhb dccii
cbcap  cap capac 1
vcap   capac 0 dc 0 ac {acap}
cbz    z zac 1
vz     zac 0 dc 0 ac {az}
iinjn  0 xn dc 0 ac {an}
iinjp  0 xp dc 0 ac {ap}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let xn_dc = v(xn)
let z_dc = v(z)
echo "xn_dc = $&xn_dc" >> FIGURES
echo "z_dc = $&z_dc" >> FIGURES

* beta from IN
alterparam ay=1
reset
SWEEP
let bn = v(xn)/v(in)
let bp = v(xp)/v(in)
let izy = -i(vz)/v(in)
let ixn = i(vcap)/v(in)

* R1 + rXN from CAP
alterparam ay=0
alterparam acap=1
reset
SWEEP
let r1p = 1/(-i(vcap))

* Z admittance, (1 + aP)/(R2 + rXP) and the Z capacitance
alterparam acap=0
alterparam az=1
reset
SWEEP
let gz = -i(vz)

* XN and XP injections
alterparam az=0
alterparam an=1
reset
SWEEP
let termn = 1 - v(xn)/ac2.r1p
let rxn = 1/(1/v(xn) - 1/ac2.r1p)
let an = i(vz)/termn

alterparam an=0
alterparam ap=1
reset
SWEEP
let termp = 1 - v(xp)*ac3.gz/2
let rxp = v(xp)
let ap = -i(vz)/termp

TABLE
.endc
.end
"""
    vectors = {"izy": "ac1.izy", "ixn": "ac1.ixn", "bn": "ac1.bn", "bp": "ac1.bp",
               "r1p": "ac2.r1p", "gz": "ac3.gz", "rxn": "ac4.rxn", "an": "ac4.an",
               "rxp": "rxp", "ap": "ap"}
    return deck.replace("SWEEP", SWEEP).replace("TABLE\n", table("ports.txt", vectors))


def outbuf_deck(header, netlist, z_level):
    """The buffer from Z, released, with its 2 pF load."""
    deck = decks.preamble(header, netlist) + bias()
    deck += f"""
vrel   relh_drive  0 {{vdd}}
rrel   relh_drive  relh 1k
vrelb  relhb_drive 0 0
rrelb  relhb_drive relhb 1k
vz     z 0 dc {z_level:.6f} ac 1
xbuf   avdd 0 z out vbn vcn vbp vcp relh relhb outbuf
cload  out 0 2p
"""
    return deck + sweep_control("outbuf", {"gain": "v(out)/v(z)", "yin": "-i(vz)"})


def cnode_deck(header, netlist, code, cap_level, name):
    """The hold switch closed into the trim capacitor at the code, driven
    at CAP from the XN level."""
    bits = decks.trim_bits(code)
    deck = decks.preamble(header, netlist)
    deck += "\nvavdd  avdd 0 {vdd}\n"
    deck += "vonh   onh  0 {vdd}\nvonhb  onhb 0 0\n"
    for bit in range(3):
        deck += f"vt{bit}h   t{bit}h 0 {{{bits[f't{bit}']}*vdd}}\n"
    deck += f"""vcap   cap 0 dc {cap_level:.6f} ac 1
xhold  avdd 0 cap cnode onh onhb holdsw
xtrim  0 cnode t0h t1h t2h captrim
"""
    return deck + sweep_control(name, {"zcap": "1/(-i(vcap))"})


def lead_devices(text):
    """The cap_cmim and the rppd in series from XN to CAP in the dccii
    schematic, as their fields and the node they share."""
    by_model = {"cap_cmim": [], "rppd": []}
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 3 and words[0][0] in "Xx" and words[-1] in by_model:
            by_model[words[-1]].append(line.split())
    for cap in by_model["cap_cmim"]:
        for resistor in by_model["rppd"]:
            shared = set(cap[1:3]) & set(resistor[1:3])
            ends = set(cap[1:3]) ^ set(resistor[1:3])
            if len(shared) == 1 and ends == {"XN", "CAP"}:
                return cap, resistor, shared.pop()
    raise spice.SpiceError(f"{SCHEMATIC.name}: no cap_cmim in series with an rppd from XN to CAP")


def lead_deck(header, level, name):
    """The lead branch's own devices, from the schematic, driven at the XN
    level with CAP at ground."""
    if not SCHEMATIC.is_file():
        raise spice.SpiceError(f"{SCHEMATIC} is missing")
    cap, resistor, shared = lead_devices(SCHEMATIC.read_text())

    def renamed(fields):
        nodes = {"XN": "a", "CAP": "0", shared: "mid", "VSS": "0"}
        return " ".join([fields[0]] + [nodes.get(node, node) for node in fields[1:]])

    return f"""* lead branch
{header.rstrip()}
vlead  a 0 dc {level:.6f} ac 1
{renamed(cap)}
{renamed(resistor)}
""" + sweep_control(name, {"zlead": "v(a)/(-i(vlead))"})


# ---------------------------------------------------------------- phases
def phase_lines(node_out="out", node_in="in"):
    lines = []
    for index, frequency in enumerate(CHECK_HZ):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let lag = -180/pi*ph(v({node_out})/v({node_in}))",
                  f'echo "phase_{index} = $&lag" >> FIGURES']
    return lines


def ripple_lines():
    """Peak-to-peak magnitude from 0.1 to 4 MHz, as the ac bench takes it."""
    return [RIPPLE_SWEEP,
            "let gain_db = db(v(out)/v(in))",
            "let ripple = maximum(gain_db) - minimum(gain_db)",
            'echo "ripple = $&ripple" >> FIGURES']


def transistor_phases(settings, code):
    """Phases at the check frequencies and the ripple of the transistors."""
    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code)
    deck += ".control\nset num_threads=1\n" + "\n".join(phase_lines() + ripple_lines()) + "\n.endc\n.end\n"
    found = spice.run(deck, settings["dir"], "transistors")
    phases = [spice.need(found, f"phase_{index}", "transistors") for index in range(len(CHECK_HZ))]
    return phases, spice.need(found, "ripple", "transistors")


def model_deck(parameters, lines):
    """The compiled model alone, driven at IN and loaded by 2 pF, under the control lines."""
    deck = "* apf model\n" + fit.model_card("apf_model", parameters)
    deck += "vsig   in 0 dc 0 ac 1\nnapf   in out 0 apf_model\ncout   out 0 2p\n"
    deck += f".control\npre_osdi {ROOT / MODEL[1]}\nset num_threads=1\n"
    return deck + "\n".join(lines) + "\n.endc\n.end\n"


def model_phases(settings, parameters):
    found = spice.run(model_deck(parameters, phase_lines() + ripple_lines()), settings["dir"], "model")
    phases = [spice.need(found, f"phase_{index}", "model") for index in range(len(CHECK_HZ))]
    return phases, spice.need(found, "ripple", "model")


# ---------------------------------------------------------------- fit
def fit_blocks(settings, header, folder, codes):
    """Port, buffer and capacitor-node benches, and the model's parameters at
    each code. The core and the buffer are run once, the capacitor node at
    every code. Returns the port and buffer fits and the parameters by code."""
    levels = spice.run(ports_deck(header, settings["netlist"]), folder, "ports")
    xn_level = spice.need(levels, "xn_dc", "ports")
    spice.run(lead_deck(header, xn_level, "lead"), folder, "lead", waves_only=True)
    branch = fit.lead_branch(waves.read_table(folder / "lead.txt"))
    ports = fit.dccii_ports(waves.read_table(folder / "ports.txt"), branch)
    spice.run(outbuf_deck(header, settings["netlist"], spice.need(levels, "z_dc", "ports")),
              folder, "outbuf", waves_only=True)
    buffer = fit.outbuf(waves.read_table(folder / "outbuf.txt"))
    found = {}
    for code in codes:
        name = f"cnode_{code}"
        deck = cnode_deck(header, settings["netlist"], code, xn_level, name)
        spice.run(deck, folder, name, waves_only=True)
        node = fit.cnode(waves.read_table(folder / f"{name}.txt"))
        found[code] = fit.model_parameters(ports, buffer, node, branch)
    return ports, buffer, found


# ---------------------------------------------------------------- levers
def xn_owned(ports):
    """Delay that the XN branch owns beyond the XP branch's: its follower
    and its copy into Z. tau_alpha_n holds the XP copy loop too."""
    return {"follower": ports["tau_beta_n"] - ports["tau_beta_p"],
            "copy": ports["tau_alpha_n"] - ports["tau_alpha_p"]}


def levers(parameters, ports, buffer):
    """The model's parameters with one lever of the phase window moved."""
    owned = xn_owned(ports)
    tau_buffer = buffer["tau"] / 2
    tau_z = fit.z_pole(ports, buffer) / 2

    def moved(**changes):
        return dict(parameters, **{name: parameters[name] + delta for name, delta in changes.items()})

    return {
        "buffer_pole_halved": moved(tau_beta_n=-tau_buffer, tau_beta_p=-tau_buffer),
        "z_pole_halved": moved(tau_beta_n=-tau_z, tau_beta_p=-tau_z),
        "xn_delay_halved": moved(tau_beta_n=-owned["follower"] / 2, tau_alpha_n=-owned["copy"] / 2),
        "cnode_less_50ff": moved(c=-50e-15),
        "no_lead": dict(parameters, cp=0.0),
    }


# ---------------------------------------------------------------- main
def main():
    settings = spice.corner()
    spice.check_built(*MODEL)
    header = spice.header_at(settings["header"])
    folder = Path(settings["dir"])

    code = trim.nearest_code(search.search(settings))
    measured, ripple_transistors = transistor_phases(settings, code)

    ports, buffer, fitted = fit_blocks(settings, header, folder, [code])
    parameters = fitted[code]
    modelled, ripple_model = model_phases(settings, parameters)

    print(f"code = {code}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"c_z = {ports['c_z']:.6g}")
    print(f"c_in_buffer = {buffer['c_in']:.6g}")

    # The poles that the beta terms hold, and the delay that the XN branch
    # owns (its follower and its copy into Z)
    print(f"buffer_pole_ns = {buffer['tau'] * 1e9:.4f}")
    print(f"z_pole_ns = {fit.z_pole(ports, buffer) * 1e9:.4f}")
    owned = xn_owned(ports)
    print(f"xn_follower_ns = {owned['follower'] * 1e9:.4f}")
    print(f"xn_copy_ns = {owned['copy'] * 1e9:.4f}")
    print(f"ripple_transistors_db = {ripple_transistors:.4f}")
    print(f"ripple_model_db = {ripple_model:.4f}")
    for name, changed in levers(parameters, ports, buffer).items():
        (_, lag, _), ripple = model_phases(settings, changed)
        print(f"lever_{name}_lag_deg = {lag - modelled[1]:.4f}")
        print(f"lever_{name}_ripple_db = {ripple - ripple_model:.4f}")
    for frequency, transistors, model in zip(CHECK_HZ, measured, modelled):
        label = f"{frequency / 1e6:g}".replace(".", "p")
        print(f"phase_transistors_{label}mhz_deg = {transistors:.4f}")
        print(f"phase_model_{label}mhz_deg = {model:.4f}")
    print(f"phase_err_deg = {abs(modelled[1] - measured[1]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, fit.FitError, waves.WaveError, ValueError) as err:
        sys.exit(f"model: {err}")
