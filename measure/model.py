# ----------------------------------------------------------------------------
# model.py   block runs, fit and check of the Verilog-A model
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .p1db import plateaus
from .report import figure, main
from .rf import MeasureError, dbm_from_peak, p1db, tone_amplitude
from .sparam import check_bias
from .spicedata import column, read_table

ROOT       = Path(__file__).resolve().parents[1]
SOURCE     = ROOT / "model" / "pa_driver.va"
MODULE     = "pa_driver"
CARD_FILE  = "model_parameters.inc"
LEVEL_FILE = "transistor_levels.dat"

F_REF      = 5e9
AC_SWEEP   = (1e9, 10e9, 91)
FIT_BAND   = (2e9, 8e9)
PERIODS    = 5
EDGE       = 0.1e-9

# Transistor sweep levels as the output power that the AC gain alone would
# give, with their dwell. The first is the small-signal reference and the
# second is read for HD2 near 0 dBm output. The gain must stay within
# SETTLED_DB over the last third of every level, or the fit is refused.
LEVELS     = ((-10.0, 10e-9), (0.0, 20e-9), (7.0, 20e-9), (9.0, 25e-9),
              (10.0, 25e-9), (11.0, 25e-9), (12.5, 25e-9))
HD2_LEVEL  = 1
SETTLED_DB = 0.05

# model check: small-signal level and the 0 dBm output level
MODEL_SMALL_DBM = -20.0
MODEL_DWELL     = 10e-9
MODEL_STEP      = 0.5e-12

# Rapp smoothness searched by the fit
SMOOTHNESS_GRID = np.geomspace(0.5, 10.0, 601)

SPICE_FAULT = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|cannot open|is not a valid|too (few|many) parameters|"
    r"undefined parameter|could not find", re.I | re.M)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def spice_faults(text):
    """Lines of an ngspice log that void its run."""
    return [match.group(0).strip() for match in SPICE_FAULT.finditer(text)]


def run_ngspice(folder, name, deck):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT)
    except OSError as error:
        raise MeasureError(f"{name}: ngspice did not start ({error})") from None
    faults = spice_faults(log.read_text(errors="replace"))
    if done.returncode != 0 or faults:
        reason = faults[0] if faults else f"exit status {done.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}), see {log}")
    return log


def compile_model(folder):
    target = Path(folder).resolve() / f"{MODULE}.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                              capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"openvaf did not start ({error})") from None
    (Path(folder) / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name}, see {folder}/openvaf.log")
    return target


def level_pwl(pins, dwells):
    """PWL points of a stepped level and the time at its end."""
    if len(pins) != len(dwells) or not pins:
        raise MeasureError("levels: one dwell for every level is needed")
    if min(dwells) <= 2 * EDGE:
        raise MeasureError("levels: a dwell is shorter than its edges")
    points, start = [], 0.0
    for index, (pin, dwell) in enumerate(zip(pins, dwells)):
        points.append((start + (EDGE if index else 0.0), pin))
        start += dwell
        points.append((start, pin))
    text = "\n".join(f"+ {time:.6e} {value:.6f}" for time, value in points)
    return text, start


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transistor_deck(title, header, netlist, body):
    return f"""{title}

.include "{header}"
.include "{netlist}"
.include "{ROOT / 'circuits' / 'input_match.spice'}"
.include "{ROOT / 'circuits' / 'pa_analog.spice'}"

* supply through bond wire
vcc    vcc_pad 0       {{vdd}}
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables
vena   ena_src 0       {{vddd}}
rena   ena_src ena     1k
venb   enb_src 0       {{vddd}}
renb   enb_src enb     1k

xdut   rfin rfout det ena enb vcc 0  pa_analog
rload  rfout   0       50
{body}
.end
"""


def ac_deck(header, netlist):
    start, stop, points = AC_SWEEP
    return transistor_deck("model block run, S21 of the transistors", header, netlist, f"""
* 50 ohm source
vsrc   source  0       dc 0 ac 1
rsrc   source  rfin    50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
op
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
wrdata op.dat ic_a ic_b
ac lin {points} {start:g} {stop:g}
let s21 = 2 * v(rfout)
wrdata ac.dat s21
.endc
""")


def sweep_deck(header, netlist, pins, dwells):
    pwl, stop = level_pwl(pins, dwells)
    return transistor_deck("model block run, power sweep of the transistors", header, netlist, f"""
* available power steps in dBm
vlevel level   0       pwl(
{pwl}
+ )

* 5 GHz tone from 50 ohm, 0.632 V peak open circuit is 0 dBm available
brf    source  0       v = 0.632456 * pow(10, v(level) / 20) * sin(2 * 3.141592653589793 * {F_REF:g} * time)
rsrc   source  rfin    50

.options method=gear reltol=1e-4
.tran 2p {stop:.6e} 0 4p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(level) v(rfout)
run
wrdata sweep.dat v(level) v(rfout)
.endc
""")


def model_deck(osdi, card, pins, dwells, freq=F_REF, step=MODEL_STEP, data="model.dat"):
    pwl, stop = level_pwl(pins, dwells)
    name = card.split()[1]
    return f"""model run, Verilog-A model of the PA driver

{card}

* available power steps in dBm
vlevel level   0       pwl(
{pwl}
+ )

* tone from 50 ohm into the model, 50 ohm load
brf    source  0       v = 0.632456 * pow(10, v(level) / 20) * sin(2 * 3.141592653589793 * {freq:g} * time)
rsrc   source  rfin    50
rload  rfout   0       50
nmodel rfin    rfout   0       {name}

.tran {step:g} {stop:.6e} 0 {step:g}
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(level) v(rfout)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Parameter card
# ----------------------------------------------------------------------------

PARAMETERS = ("gain_db", "phase_deg", "f_ref", "f0", "q", "op1db_dbm", "smoothness", "hd2_dbc")


def model_card(name, parameters):
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise MeasureError(f"model card {name}: no {', '.join(missing)}")
    values = " ".join(f"{key}={float(parameters[key]):.6g}" for key in PARAMETERS)
    return f".model {name} {MODULE} {values}"


def read_cards(text):
    """Parameters of every .model line of the module, by model name."""
    cards = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0].lower() != ".model":
            continue
        if words[2] != MODULE:
            raise MeasureError(f"model {words[1]} is of {words[2]}, not {MODULE}")
        values = {}
        for word in words[3:]:
            key, equals, value = word.partition("=")
            try:
                values[key] = float(value)
            except ValueError:
                raise MeasureError(f"model {words[1]}: unreadable {word!r}") from None
            if not equals or key not in PARAMETERS or not np.isfinite(values[key]):
                raise MeasureError(f"model {words[1]}: unreadable {word!r}")
        missing = [key for key in PARAMETERS if key not in values]
        if missing:
            raise MeasureError(f"model {words[1]}: no {', '.join(missing)}")
        cards[words[1]] = values
    if not cards:
        raise MeasureError("no .model line of the PA driver model")
    return cards


# ----------------------------------------------------------------------------
# Small-signal fit
# ----------------------------------------------------------------------------

def resonator_fit(freq, s21, low=FIT_BAND[0], high=FIT_BAND[1]):
    """Centre and Q of the band-pass resonator that best fits |S21| from low to high.

    1/|H|^2 = (1 - 2Q^2 + Q^2 (f/f0)^2 + Q^2 (f0/f)^2) / G^2 is linear in
    1, f^2 and 1/f^2, so the fit is a least-squares solve, weighted to the
    relative error of |H|^2.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.abs(np.asarray(s21, dtype=complex)) ** 2
    if freq.shape != power.shape or not np.all(np.isfinite(freq)) or not np.all(np.isfinite(power)):
        raise MeasureError("resonator fit: frequency and S21 differ in shape or hold nan")
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 5:
        raise MeasureError(f"resonator fit: fewer than five points from {low:g} to {high:g} Hz")
    ghz, power = freq[inside] / 1e9, power[inside]
    if np.any(power <= 0):
        raise MeasureError("resonator fit: S21 is zero")

    rows = np.column_stack((np.ones_like(ghz), ghz**2, ghz**-2)) * power[:, None]
    (a, b, c), *_ = np.linalg.lstsq(rows, np.ones_like(ghz), rcond=None)
    if b <= 0 or c <= 0 or a + 2 * np.sqrt(b * c) <= 0:
        raise MeasureError("resonator fit: S21 has no band-pass shape")
    peak = 1 / np.sqrt(a + 2 * np.sqrt(b * c))
    return float((c / b) ** 0.25 * 1e9), float(np.sqrt(np.sqrt(b * c)) * peak)


def resonator_gain(freq, f0, q):
    """|H| of the unity-peak resonator."""
    freq = np.asarray(freq, dtype=float)
    return 1 / np.sqrt(1 + q**2 * (freq / f0 - f0 / freq) ** 2)


# ----------------------------------------------------------------------------
# Compression law
# ----------------------------------------------------------------------------

def rapp_drop_db(linear_dbm, asat_dbm, smoothness):
    """Gain drop of the Rapp law at the output power that the small-signal gain would give."""
    ratio = smoothness * (np.asarray(linear_dbm, dtype=float) - asat_dbm) / 10
    return 10 / smoothness * np.log10(1 + 10**ratio)


def rapp_op1db(asat_dbm, smoothness):
    return asat_dbm + 10 / smoothness * np.log10(10 ** (smoothness / 10) - 1) - 1


def rapp_asat(op1db_dbm, smoothness):
    return op1db_dbm + 1 - 10 / smoothness * np.log10(10 ** (smoothness / 10) - 1)


def rapp_linear_dbm(pout_dbm, asat_dbm, smoothness):
    """Output power that the small-signal gain would give for a compressed output."""
    ratio = 10 ** (smoothness * (pout_dbm - asat_dbm) / 10)
    if ratio >= 1:
        raise MeasureError(f"{pout_dbm:g} dBm lies beyond the saturated output of {asat_dbm:.2f} dBm")
    return pout_dbm - 10 / smoothness * np.log10(1 - ratio)


def fit_smoothness(linear_dbm, drop_db, op1db_dbm):
    """Rapp smoothness that, with the output P1dB held, fits the gain drops least-squares in dB."""
    linear = np.asarray(linear_dbm, dtype=float)
    drop = np.asarray(drop_db, dtype=float)
    if linear.shape != drop.shape or linear.size < 2:
        raise MeasureError("compression fit: two or more levels are needed")
    if not np.all(np.isfinite(linear)) or not np.all(np.isfinite(drop)) or not np.isfinite(op1db_dbm):
        raise MeasureError("compression fit: levels hold nan or inf")

    errors = [np.sum((rapp_drop_db(linear, rapp_asat(op1db_dbm, smoothness), smoothness) - drop) ** 2)
              for smoothness in SMOOTHNESS_GRID]
    best = int(np.argmin(errors))
    if best in (0, SMOOTHNESS_GRID.size - 1):
        raise MeasureError(f"compression fit: smoothness {SMOOTHNESS_GRID[best]:.2f} "
                           "sits at the edge of its search")
    return float(SMOOTHNESS_GRID[best]), float(np.sqrt(errors[best] / linear.size))


def hd2_at_0dbm(hd2_dbc, pout_dbm):
    """A second-order term rises 1 dB for each dB of output, so refer HD2 to 0 dBm."""
    return float(hd2_dbc - pout_dbm)


# ----------------------------------------------------------------------------
# Power sweep reduction
# ----------------------------------------------------------------------------

def sweep_levels(time, level, out, freq=F_REF, periods=PERIODS):
    """Available input, output power, HD2 and settling of each level of a sweep.

    Settling is the change in gain between the window at the end of a level
    and the window one third of the level earlier.
    """
    time = np.asarray(time, dtype=float)
    steps = plateaus(time, np.asarray(level, dtype=float))
    if not steps:
        raise MeasureError("sweep: no level found")
    rows = []
    for start, stop, pin in steps:
        fundamental = tone_amplitude(time, out, freq, periods, end=stop)
        second = tone_amplitude(time, out, freq, periods, harmonic=2, end=stop)
        earlier = tone_amplitude(time, out, freq, periods, end=stop - (stop - start) / 3)
        if second <= 0:
            raise MeasureError(f"sweep: no second harmonic at {pin:g} dBm")
        pout = float(dbm_from_peak(fundamental))
        rows.append((pin, pout, float(20 * np.log10(second / fundamental)),
                     float(pout - dbm_from_peak(earlier))))
    return np.array(rows)


def worst_settling(levels):
    """Largest gain change at the end of a level, either sign."""
    change = np.asarray(levels, dtype=float)[:, 3]
    return float(change[np.argmax(np.abs(change))])


# ----------------------------------------------------------------------------
# Block runs and fit
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    header, netlist = (Path(os.environ[name]) for name in names[:2])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    return header, netlist, os.environ["SIGNOFF_CORNER"]


def small_signal(folder, header, netlist):
    run_ngspice(folder, "ac", ac_deck(header, netlist))
    check_bias(folder / "op.dat", (True, True))
    path = folder / "ac.dat"
    table = read_table(path)
    freq = np.real(column(table, "frequency", path))
    s21 = column(table, "s21", path)
    if not np.iscomplexobj(s21):
        raise MeasureError(f"{path.name}: S21 is not complex")
    return freq, s21


def power_sweep(folder, header, netlist, s21_db):
    pins = [target - s21_db for target, _ in LEVELS]
    dwells = [dwell for _, dwell in LEVELS]
    run_ngspice(folder, "sweep", sweep_deck(header, netlist, pins, dwells))
    path = folder / "sweep.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    levels = sweep_levels(time, np.real(column(table, "v(level)", path)),
                          np.real(column(table, "v(rfout)", path)))
    if len(levels) != len(LEVELS):
        raise MeasureError(f"{path.name}: {len(levels)} levels found, {len(LEVELS)} expected")
    np.savetxt(folder / LEVEL_FILE, levels, fmt="%.6f",
               header="pin_dbm pout_dbm hd2_dbc settling_db", comments="")
    return levels


def fit(folder, header, netlist):
    freq, s21 = small_signal(folder, header, netlist)
    nearest = int(np.argmin(np.abs(freq - F_REF)))
    if abs(freq[nearest] - F_REF) > 1e-6 * F_REF:
        raise MeasureError("the AC sweep holds no point at the reference frequency")
    s21_db = float(20 * np.log10(np.abs(s21[nearest])))
    phase = float(np.angle(s21[nearest], deg=True))
    f0, q = resonator_fit(freq, s21)

    levels = power_sweep(folder, header, netlist, s21_db)
    settling = worst_settling(levels)
    if abs(settling) > SETTLED_DB:
        raise MeasureError(f"sweep: the gain still moves by {settling:.3f} dB at the end of a level")
    pin, pout, hd2 = levels[:, 0], levels[:, 1], levels[:, 2]
    op1db, gain = p1db(pin, pout, small_signal_points=1)
    smoothness, rms = fit_smoothness(pin[1:] + gain, gain - (pout[1:] - pin[1:]), op1db)

    parameters = {
        "gain_db":    gain,
        "phase_deg":  phase,
        "f_ref":      F_REF,
        "f0":         f0,
        "q":          q,
        "op1db_dbm":  op1db,
        "smoothness": smoothness,
        "hd2_dbc":    hd2_at_0dbm(hd2[HD2_LEVEL], pout[HD2_LEVEL]),
    }
    return parameters, s21_db, settling, rms


# ----------------------------------------------------------------------------
# Model check
# ----------------------------------------------------------------------------

def model_levels(parameters):
    """Available input powers for the small-signal level and for 0 dBm output."""
    asat = rapp_asat(parameters["op1db_dbm"], parameters["smoothness"])
    gain = parameters["gain_db"]
    return [MODEL_SMALL_DBM - gain, rapp_linear_dbm(0.0, asat, parameters["smoothness"]) - gain]


def check_model(folder, osdi, card, parameters):
    pins = model_levels(parameters)
    run_ngspice(folder, "model", model_deck(osdi, card, pins, [MODEL_DWELL] * len(pins)))
    path = folder / "model.dat"
    table = read_table(path)
    levels = sweep_levels(np.real(column(table, "time", path)),
                          np.real(column(table, "v(level)", path)),
                          np.real(column(table, "v(rfout)", path)), periods=20)
    if len(levels) != 2:
        raise MeasureError(f"{path.name}: {len(levels)} levels found, two expected")
    gain = float(levels[0, 1] - levels[0, 0])
    return gain, hd2_at_0dbm(levels[1, 2], levels[1, 1]), float(levels[1, 1])


def measure(folder):
    header, netlist, corner = environment()
    parameters, s21_db, settling, rms = fit(folder, header, netlist)
    card = model_card(f"{MODULE}_{corner}", parameters)
    (folder / CARD_FILE).write_text(f"* fitted at {corner}\n{card}\n")

    osdi = compile_model(folder)
    gain, hd2, pout_hd2 = check_model(folder, osdi, card, parameters)

    figure("fit_gain_db", parameters["gain_db"])
    figure("fit_phase_deg", parameters["phase_deg"], 2)
    figure("fit_f0_ghz", parameters["f0"] / 1e9)
    figure("fit_q", parameters["q"])
    figure("fit_op1db_dbm", parameters["op1db_dbm"])
    figure("fit_smoothness", parameters["smoothness"], 3)
    figure("fit_hd2_dbc", parameters["hd2_dbc"], 2)
    figure("fit_compression_rms_db", rms)
    figure("sweep_settling_db", settling)
    figure("s21_db", s21_db)
    figure("model_gain_db", gain)
    figure("model_hd2_pout_dbm", pout_hd2)
    figure("gain_error_db", abs(gain - s21_db))
    figure("hd2_dbc", hd2, 2)


if __name__ == "__main__":
    main(measure)
