# ============================================================================
# fit.py    parameters of the Verilog-A model from block benches
# ============================================================================
import numpy as np
from scipy.optimize import least_squares

from measure import waves

BAND_HZ = (1e5, 1e7)


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- tables
def complex_column(table, name):
    """A complex vector written as NAME_re and NAME_im."""
    return waves.column(table, f"{name}_re") + 1j * waves.column(table, f"{name}_im")


def band(table):
    """Frequency and the row mask of the fitting band."""
    frequency = waves.column(table, "frequency")
    if frequency.min() > BAND_HZ[0] * 1.001 or frequency.max() < BAND_HZ[1] * 0.999:
        raise FitError(f"the sweep does not span {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
    mask = (frequency >= BAND_HZ[0] * 0.999) & (frequency <= BAND_HZ[1] * 1.001)
    if np.count_nonzero(mask) < 5:
        raise FitError(f"fewer than five points between {BAND_HZ[0]:g} and {BAND_HZ[1]:g} Hz")
    return frequency[mask], mask


# ---------------------------------------------------------------- first-order fits
def first_order(frequency, values):
    """Gain and time constant of a0/(1 + s tau), by least squares on the
    complex values. A negative gain is returned as it is, so a swapped sign
    shows."""
    omega = 2 * np.pi * np.asarray(frequency)
    values = np.asarray(values, dtype=complex)
    if not np.all(np.isfinite(values)):
        raise FitError("non-finite value in a transfer")

    def residual(x):
        model = x[0] / (1 + 1j * omega * x[1])
        error = (model - values) / np.abs(values)
        return np.concatenate([error.real, error.imag])

    start_gain = values[0].real
    start_tau = max(-np.angle(values[-1] * np.sign(start_gain)) / omega[-1], 0.0)
    result = least_squares(residual, [start_gain, start_tau], x_scale=[1.0, 1e-9])
    if not result.success:
        raise FitError(f"first-order fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1])


def first_order_zero(frequency, values):
    """r0 and tau of r0 (1 + s tau), by least squares on the complex values
    relative to their size."""
    omega = 2 * np.pi * np.asarray(frequency)
    values = np.asarray(values, dtype=complex)
    if not np.all(np.isfinite(values)):
        raise FitError("non-finite value in an impedance")

    def residual(x):
        error = (x[0] * (1 + 1j * omega * x[1] * 1e-9) - values) / np.abs(values)
        return np.concatenate([error.real, error.imag])

    start = [values[0].real, values[0].imag / (omega[0] * values[0].real) * 1e9]
    result = least_squares(residual, start, x_scale=[10.0, 10.0])
    if not result.success:
        raise FitError(f"impedance fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1]) * 1e-9


def series_rc(frequency, impedance):
    """r and C of r + 1/(sC), by least squares on the admittance."""
    omega = 2 * np.pi * np.asarray(frequency)
    impedance = np.asarray(impedance, dtype=complex)
    admittance = 1 / impedance

    def residual(x):
        model = 1 / (x[0] + 1 / (1j * omega * x[1] * 1e-12))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start_c = np.median(-1 / (omega * impedance.imag)) * 1e12
    result = least_squares(residual, [max(np.median(impedance.real), 0.0), start_c],
                           x_scale=[10.0, 1.0])
    if not result.success:
        raise FitError(f"series RC fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1]) * 1e-12


def shunt_gc(frequency, admittance):
    """g and C of g + sC: g at the foot of the band, where the conductance
    has not yet risen, and C by least squares on the susceptance."""
    omega = 2 * np.pi * np.asarray(frequency)
    admittance = np.asarray(admittance, dtype=complex)
    if not np.all(np.isfinite(admittance)):
        raise FitError("non-finite value in an admittance")
    foot = np.argsort(omega)[:3]
    return float(np.mean(admittance.real[foot])), float(np.sum(omega * admittance.imag) / np.sum(omega ** 2))


# ---------------------------------------------------------------- the model's parameters
def branch_admittance(omega, branch):
    """Admittance of the lead branch, Cp in series with Rs."""
    if not branch:
        return np.zeros_like(omega, dtype=complex)
    return 1 / (branch["rs"] + 1 / (1j * omega * branch["cp"]))


def dccii_ports(table, branch=None):
    """Port gains, their poles, the X resistances and the Z capacitance of
    the DCCII from the sweep of its port bench.

    The bench loads XN with R1 and XP with R2, so the measured voltage
    transfers are divided back by (1 + rX/R). The lead branch across R1 is
    taken out of the R1 measurement, and the model carries it apart."""
    frequency, mask = band(table)

    def pick(name):
        return complex_column(table, name)[mask]

    omega = 2 * np.pi * frequency
    rxn, rxp = pick("rxn"), pick("rxp")
    alpha_p = pick("ap")
    gz = pick("gz")

    found = {}
    found["rxn"], found["tau_rxn"] = first_order_zero(frequency, rxn)
    found["rxp"], found["tau_rxp"] = first_order_zero(frequency, rxp)
    found["alpha_n"], found["tau_alpha_n"] = first_order(frequency, pick("an"))
    found["alpha_p"], found["tau_alpha_p"] = first_order(frequency, alpha_p)

    # R2 from the Z conductance at the foot of the band, where the XP loop is
    # real. The copies' output conductance at Z counts in it.
    r1 = (1 / (1 / (pick("r1p") - rxn) - branch_admittance(omega, branch))).real
    r2 = (1 + alpha_p[0].real) / gz[0].real - rxp[0].real
    found["r1"] = float(np.mean(r1))
    found["r2"] = float(r2)

    found["beta_n"], found["tau_beta_n"] = first_order(frequency, pick("bn") * (1 + rxn / r1))
    found["beta_p"], found["tau_beta_p"] = first_order(frequency, pick("bp") * (1 + rxp / r2))

    # Z capacitance, what gz holds beyond the XP loop's own admittance
    model_alpha = found["alpha_p"] / (1 + 1j * omega * found["tau_alpha_p"])
    model_rxp = found["rxp"] * (1 + 1j * omega * found["tau_rxp"])
    loop = (1 + model_alpha) / (found["r2"] + model_rxp)
    found["g_z"], found["c_z"] = shunt_gc(frequency, gz - loop)

    # Y to Z feedthrough: what Z takes with Y driven beyond aP iXP - aN iXN and
    # R2's own current. The X nodes' own conductance and capacitance draw
    # current from the X stages, which the copies carry into Z.
    ixp = -pick("bp") / r2
    ixn = -pick("ixn")
    found["g_zy"], found["c_zy"] = shunt_gc(frequency, pick("izy") - ((1 + alpha_p) * ixp - pick("an") * ixn))
    return found


def outbuf(table):
    """Gain, pole and input capacitance of the buffer with its load."""
    frequency, mask = band(table)
    gain, tau = first_order(frequency, complex_column(table, "gain")[mask])
    _, c_in = shunt_gc(frequency, complex_column(table, "yin")[mask])
    return {"gain": gain, "tau": tau, "c_in": c_in}


def cnode(table):
    """Series resistance and capacitance from CAP through the hold switch."""
    frequency, mask = band(table)
    resistance, capacitance = series_rc(frequency, complex_column(table, "zcap")[mask])
    return {"rhold": resistance, "c": capacitance}


def z_pole(ports, buffer):
    """Time constant of the Z node, its capacitance and the buffer's input
    against (1 + aP)/(R2 + rXP) and the copies' own conductance."""
    g_z = (1 + ports["alpha_p"]) / (ports["r2"] + ports["rxp"]) + ports["g_z"]
    return (ports["c_z"] + buffer["c_in"]) / g_z


def lead_branch(table):
    """Rs and Cp of the lead branch from its own impedance sweep."""
    frequency, mask = band(table)
    resistance, capacitance = series_rc(frequency, complex_column(table, "zlead")[mask])
    if resistance < 0 or capacitance <= 0:
        raise FitError(f"lead branch fit gives Rs {resistance:.4g} Ohm and Cp {capacitance:.4g} F")
    return {"rs": resistance, "cp": capacitance}


def model_parameters(ports, buffer, node, branch):
    """The model's parameters. The Z pole and the buffer's pole multiply both
    branches, so their time constants add to both beta terms, and the
    buffer's gain scales both beta values. The Z pole is set by the Z
    capacitance of the core and the buffer's input against the Z node's
    conductance, (1 + aP)/(R2 + rXP). The lead branch comes from the
    schematic's devices at the corner. A time constant that comes out
    negative is passed on, and the model refuses it."""
    for name, value in (("alpha_n", ports["alpha_n"]), ("alpha_p", ports["alpha_p"]),
                        ("beta_n", ports["beta_n"]), ("beta_p", ports["beta_p"]),
                        ("buffer gain", buffer["gain"])):
        if value <= 0:
            raise FitError(f"{name} is {value:.4f}: a port or the buffer has the wrong sign")
    tau_z = z_pole(ports, buffer)
    return {
        "beta_n": ports["beta_n"] * buffer["gain"],
        "beta_p": ports["beta_p"] * buffer["gain"],
        "tau_beta_n": ports["tau_beta_n"] + tau_z + buffer["tau"],
        "tau_beta_p": ports["tau_beta_p"] + tau_z + buffer["tau"],
        "alpha_n": ports["alpha_n"],
        "alpha_p": ports["alpha_p"],
        "tau_alpha_n": ports["tau_alpha_n"],
        "tau_alpha_p": ports["tau_alpha_p"],
        "rxn": ports["rxn"],
        "rxp": ports["rxp"],
        "tau_rxn": ports["tau_rxn"],
        "tau_rxp": ports["tau_rxp"],
        "r1": ports["r1"],
        "r2": ports["r2"],
        "cp": branch["cp"],
        "rs": branch["rs"],
        "g_zy": ports["g_zy"],
        "c_zy": ports["c_zy"],
        "rhold": node["rhold"],
        "c": node["c"],
    }


def model_card(name, parameters):
    body = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} apf {body}\n"
