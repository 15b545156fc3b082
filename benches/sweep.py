#!/usr/bin/env python3
# ============================================================================
# sweep.py    long sweeps of the macro for the datasheet
# ============================================================================
import csv
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import model
from measure import decks, fit, search, spice, tone, trim, waves

FREQUENCY_SWEEP = "ac dec 20 100k 10meg"
TEMPERATURES = (-40, 0, 27, 55, 85)
SUPPLIES = (3.0, 3.3, 3.6)
PEAKS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5)
THD_STOP_US = 8
THD_START_US = 4
WAKE_STOP_US = 11
WAKE_STEP_NS = 5
NOISE_SWEEP = "noise v(out) vsig dec 20 100k 4meg"
WORKERS = 3


# ---------------------------------------------------------------- records
def write_csv(path, header, rows, notes):
    with open(path, "w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def attempt(function, *arguments):
    """A point that fails is recorded with its error, never dropped."""
    try:
        return function(*arguments), ""
    except (spice.SpiceError, fit.FitError, waves.WaveError, tone.ToneError, ValueError) as err:
        return None, str(err).replace("\n", " ")


# ---------------------------------------------------------------- frequency sweeps
def response_lines(name):
    return [FREQUENCY_SWEEP, "set wr_vecnames", "set wr_singlescale",
            "let lag = -180/pi*cph(v(out)/v(in))", "let gain = db(v(out)/v(in))",
            f"wrdata {name} lag gain"]


def response(folder, name):
    table = waves.read_table(Path(folder) / f"{name}.txt")
    return (waves.column(table, "frequency"), waves.column(table, "lag"), waves.column(table, "gain"))


def transistor_response(settings, header, code):
    name = f"transistors_{code}"
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code)
    deck += ".control\nset num_threads=1\n" + "\n".join(response_lines(f"{name}.txt")) + "\n.endc\n.end\n"
    spice.run(deck, settings["dir"], name, waves_only=True)
    return response(settings["dir"], name)


def model_response(settings, parameters, code):
    name = f"model_{code}"
    spice.run(model.model_deck(parameters, response_lines(f"{name}.txt")), settings["dir"], name, waves_only=True)
    return response(settings["dir"], name)


def frequency_records(settings, header, folder, corner, held):
    rows = []
    _, _, parameters = model.fit_blocks(settings, header, folder, trim.CODES)
    start = cpu_seconds()
    for code in trim.CODES:
        result, error = attempt(model_response, settings, parameters[code], code)
        rows += sweep_rows("model", code, result, error)
    model_cpu = cpu_seconds() - start

    notes = [f"phase and magnitude of OUT against IN, corner {corner}, code {held} held by the trim search",
             "source: model (Verilog-A, parameters from block benches on the extracted cells at this corner)"]
    start = cpu_seconds()
    for code in trim.CODES:
        result, error = attempt(transistor_response, settings, header, code)
        rows += sweep_rows("transistors", code, result, error)
    transistor_cpu = cpu_seconds() - start
    notes.append("source of the transistor rows: extracted cells (dccii, captrim, holdsw), other cells schematic")
    cpu_rows = []
    if corner == "tt":
        cpu_rows = [["transistors", f"{transistor_cpu:.2f}"], ["model", f"{model_cpu:.2f}"],
                    ["ratio", f"{transistor_cpu / model_cpu:.1f}"]]
    return rows, notes, cpu_rows


def sweep_rows(source, code, result, error):
    if result is None:
        return [[source, code, "", "", "", f"failed: {error}"]]
    return [[source, code, f"{frequency:.6g}", f"{lag:.4f}", f"{gain:.4f}", ""]
            for frequency, lag, gain in zip(*result)]


# ---------------------------------------------------------------- temperature and supply
def phase_at(settings, code, temp, vdd):
    header = spice.header_at(settings["header"], temp=temp, vdd=vdd)
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code)
    deck += ".control\nset num_threads=1\n" + "\n".join(decks.PHASE_AT_1MHZ).replace("CODE", "0")
    deck += "\n.endc\n.end\n"
    name = f"phase_{temp}_{vdd}".replace("-", "m").replace(".", "p")
    return spice.need(spice.run(deck, settings["dir"], name), "phase_0", name)


def condition_records(settings, code):
    points = [(temp, 3.3) for temp in TEMPERATURES] + [(27, vdd) for vdd in SUPPLIES if vdd != 3.3]
    rows = []
    for temp, vdd in points:
        phase, error = attempt(phase_at, settings, code, temp, vdd)
        met = "" if phase is None else ("yes" if 85 <= phase <= 95 else "no")
        rows.append([temp, vdd, code, "" if phase is None else f"{phase:.4f}", met, error])
    return rows


# ---------------------------------------------------------------- distortion
def thd_at(settings, header, code, peak):
    name = f"thd_{peak:g}".replace(".", "p")
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code, peak=peak)
    deck += f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(in) v(out)
tran 2n {THD_STOP_US}u 0 2n
wrdata {name}.txt v(in) v(out)
.endc
.end
"""
    spice.run(deck, settings["dir"], name, waves_only=True)
    table = waves.read_table(Path(settings["dir"]) / f"{name}.txt")
    t = waves.column(table, "time")
    periods = THD_STOP_US - THD_START_US
    return (tone.thd_db(t, waves.column(table, "v(in)"), decks.TONE_HZ, THD_START_US * 1e-6, periods),
            tone.thd_db(t, waves.column(table, "v(out)"), decks.TONE_HZ, THD_START_US * 1e-6, periods))


def thd_records(settings, header, code):
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda peak: attempt(thd_at, settings, header, code, peak), PEAKS))
    rows = []
    for peak, (result, error) in zip(PEAKS, results):
        if result is None:
            rows.append([peak, "", "", "", error])
        else:
            rows.append([peak, f"{result[0]:.2f}", f"{result[1]:.2f}", "yes" if result[1] < -46 else "no", ""])
    return rows


# ---------------------------------------------------------------- noise
def noise_records(settings, header, code):
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code)
    deck += f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{NOISE_SWEEP}
setplot noise1
let out_nv = onoise_spectrum*1e9
let in_nv = inoise_spectrum*1e9
wrdata noise_spectrum.txt out_nv in_nv
.endc
.end
"""
    spice.run(deck, settings["dir"], "noise_spectrum", waves_only=True)
    table = waves.read_table(Path(settings["dir"]) / "noise_spectrum.txt")
    return [[f"{frequency:.6g}", f"{out:.3f}", f"{inp:.3f}"]
            for frequency, out, inp in zip(waves.column(table, "frequency"), waves.column(table, "out_nv"),
                                           waves.column(table, "in_nv"))]


# ---------------------------------------------------------------- wake-up
def wake_records(settings, header, code):
    enable_us = 2.02
    deck = decks.preamble(header, settings["netlist"]) + decks.macro(code, enable_ns=round(1000 * enable_us))
    deck += f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(en) v(in) v(out) v(ready)
tran 2n {WAKE_STOP_US}u 0 0.5n
wrdata wake.txt v(en) v(in) v(out) v(ready)
.endc
.end
"""
    spice.run(deck, settings["dir"], "wake", waves_only=True)
    table = waves.read_table(Path(settings["dir"]) / "wake.txt")
    grid = np.arange(0, WAKE_STOP_US * 1e-6, WAKE_STEP_NS * 1e-9)
    t = waves.column(table, "time")
    columns = [np.interp(grid, t, waves.column(table, name)) for name in ("v(en)", "v(in)", "v(out)", "v(ready)")]
    return [[f"{1e6 * point:.4f}"] + [f"{column[index]:.5f}" for column in columns]
            for index, point in enumerate(grid)]


# ---------------------------------------------------------------- main
def main():
    settings = spice.corner()
    spice.check_built(*model.MODEL)
    corner = settings["corner"]
    folder = Path(settings["dir"])
    header = spice.header_at(settings["header"])
    code = trim.nearest_code(search.search(settings))
    run = f"make sweep, signoff sim sweep --corner {corner}"

    rows, notes, cpu_rows = frequency_records(settings, header, folder, corner, code)
    write_csv(folder / f"frequency_{corner}.csv", ["source", "code", "frequency_hz", "lag_deg", "gain_db", "error"],
              rows, [run] + notes)
    if cpu_rows:
        write_csv(folder / "cpu_tt.csv", ["run", "cpu_s"], cpu_rows,
                  [run, "CPU time of the eight-code sweep, 0.1 to 10 MHz, on one core"])

    write_csv(folder / f"conditions_{corner}.csv", ["temp_c", "vdd_v", "code", "lag_deg", "met", "error"],
              condition_records(settings, code),
              [run, f"phase at 1 MHz at the held code, corner {corner} process and passives, limit 85 to 95 deg",
               "source: extracted cells (dccii, captrim, holdsw), other cells schematic"])

    write_csv(folder / f"noise_{corner}.csv", ["frequency_hz", "out_nv_rthz", "in_nv_rthz"],
              noise_records(settings, header, code),
              [run, f"noise density at OUT and referred to IN, 100 Ohm source from VCM, corner {corner}, code {code}",
               "source: extracted cells (dccii, captrim, holdsw), other cells schematic"])

    if corner == "tt":
        write_csv(folder / "thd_tt.csv", ["peak_v", "thd_in_db", "thd_out_db", "met", "error"],
                  thd_records(settings, header, code),
                  [run, "THD at OUT against the peak of the 1 MHz tone at IN, analog part active, limit -46 dB",
                   "source: extracted cells (dccii, captrim, holdsw), other cells schematic"])
        write_csv(folder / "wake_tt.csv", ["time_us", "en_v", "in_v", "out_v", "ready_v"],
                  wake_records(settings, header, code),
                  [run, "whole macro with the sequencer, EN rising at 2.02 us, resampled every 5 ns",
                   "source: extracted cells (dccii, captrim, holdsw), other cells schematic"])

    print(f"code = {code}")
    print(f"records = {len(list(folder.glob('*.csv')))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, fit.FitError, waves.WaveError, tone.ToneError, ValueError) as err:
        sys.exit(f"sweep: {err}")
