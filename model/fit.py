"""Parameters of the Verilog-A model (model/ldo.va) from the block curves of benches/model/*.sp."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MID_CODE = 16
SHARPEST_EDGE_V = 0.005


class FitError(ValueError):
    pass


# Reading the bench output

def read_table(path, columns):
    """A wrdata table with one scale column and named columns; returns {name: array}, the scale as 'scale'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"no curve {path.name}: {error}") from error
    if len(lines) < 3:
        raise FitError(f"{path.name} holds no curve")
    names = lines[0].split()
    missing = [name for name in columns if name not in names[1:]]
    if missing:
        raise FitError(f"{path.name} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise FitError(f"{path.name}, line {number}: garbled row '{line.strip()}'")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds a value that is not a number")
    table = {"scale": data[:, 0]}
    table.update({name: data[:, names.index(name)] for name in columns})
    return table


def read_points(text, key, width):
    """Rows 'key v1 v2 ...' from a bench log, each with exactly width numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != width + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise FitError(f"garbled line '{line.strip()}'")
        rows.append([float(word) for word in words[1:]])
    if not rows:
        raise FitError(f"the bench printed no '{key}' line")
    return np.array(rows)


def read_figure(text, name):
    """The one value printed as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise FitError(f"the bench printed {len(values)} values of {name}, not one")
    if not re.fullmatch(NUMBER, values[0]):
        raise FitError(f"garbled value of {name}: '{values[0]}'")
    return float(values[0])


def read_units(step_table):
    """Units of the string above VFB and below it at code 31, from the step table's lower_units and gain."""
    rows = []
    for line in Path(step_table).read_text().splitlines():
        if line.startswith("#") or line.startswith("code,") or not line.strip():
            continue
        code, lower, gain, _ = line.split(",")
        rows.append((int(code), int(lower), float(gain)))
    codes = [row[0] for row in rows]
    if codes != list(range(32)):
        raise FitError(f"{step_table}: the codes must run 0 to 31")
    up = {round((gain - 1) * lower) for _, lower, gain in rows}
    if len(up) != 1:
        raise FitError(f"{step_table}: the upper leg is not one count of units")
    return {"units_up": float(up.pop()), "units_base": float(rows[31][1])}


# Solver

def levenberg_marquardt(residual, start, positive=(), iterations=300):
    """Least squares from a start point. Parameters named in positive are fitted through their logarithm."""
    names = list(start)
    logged = [name in positive for name in names]

    def unpack(vector):
        return {name: math.exp(min(value, 700.0)) if log else value for name, value, log in zip(names, vector, logged)}

    vector = np.array([math.log(start[name]) if log else float(start[name]) for name, log in zip(names, logged)])
    errors = residual(unpack(vector))
    cost = float(errors @ errors)
    converged = False
    if not math.isfinite(cost):
        raise FitError("the start point gives no finite residual")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, vector.size))
        for column in range(vector.size):
            step = 1e-6 * max(abs(vector[column]), 1e-3)
            trial = vector.copy()
            trial[column] += step
            jacobian[:, column] = (residual(unpack(trial)) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            try:
                move = np.linalg.solve(normal + damping * (np.diag(np.diag(normal)) + 1e-12 * np.eye(vector.size)), -gradient)
            except np.linalg.LinAlgError:
                move = np.zeros_like(vector)
            trial = vector + move
            trial_errors = residual(unpack(trial))
            trial_cost = float(trial_errors @ trial_errors)
            if math.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-12 * cost
                vector, errors, cost = trial, trial_errors, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e10:
                return unpack(vector), cost / errors.size
        if converged:
            break
    return unpack(vector), cost / errors.size


# Device expressions, the same as in model/ldo.va

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def ekv(x):
    """ln^2(1 + e^x)."""
    return np.logaddexp(0, x) ** 2


def overdrive(vsg, p, ut):
    return np.logaddexp(0, (vsg - p["vt_pass"]) / (2 * p["n_pass"] * ut)) * 2 * p["n_pass"] * ut


def pmos_shape(vsg, p, ut):
    """Saturated current of MP with is_pass = 1."""
    vp = (vsg - p["vt_pass"]) / p["n_pass"]
    return ekv(vp / (2 * ut)) / (1 + p["theta_pass"] * overdrive(vsg, p, ut))


def pass_current(vsg, vsd, p, ut):
    vp = (vsg - p["vt_pass"]) / p["n_pass"]
    return (p["is_pass"] * (ekv(vp / (2 * ut)) - ekv((vp - vsd) / (2 * ut))) * (1 + p["lambda_pass"] * np.maximum(vsd, 0))
            / (1 + p["theta_pass"] * overdrive(vsg, p, ut)))


def follower_current(eaout, gate, vin, p, ut):
    vp = (eaout - p["vt_follow"]) / p["n_follow"]
    return p["is_follow"] * (ekv((vp - gate) / (2 * ut)) - ekv((vp - vin) / (2 * ut)))


def input_current(eaout, vin, p, ut):
    """MI's current with its source on r_degen, solved by bisection for each EAOUT."""
    low = np.zeros_like(eaout, dtype=float)
    high = np.full_like(eaout, max(vin, 0.1) / p["r_degen"], dtype=float)
    for _ in range(80):
        middle = 0.5 * (low + high)
        drive = vin - middle * p["r_degen"] - eaout
        excess = p["is_in"] * ekv((drive - p["vt_in"]) / (2 * p["n_in"] * ut)) - middle
        low = np.where(excess > 0, middle, low)
        high = np.where(excess > 0, high, middle)
    return 0.5 * (low + high)


def sigmoid(x):
    return 0.5 * (1 + np.tanh(x))


def gate_capacitance(vsg, p):
    """dQ/dVSG of the charge in model/ldo.va."""
    return (p["c_gate_off"] + (p["c_gate_on"] - p["c_gate_off"]) * sigmoid(0.5 * (vsg - p["v_gate_on"]) / p["s_gate_on"])
            + (p["c_gate_deep"] - p["c_gate_on"]) * sigmoid(0.5 * (vsg - p["v_gate_deep"]) / p["s_gate_deep"]))


def amplifier_current(vfb, eaout, vin, p):
    offset = vfb - p["vref"]
    bend = 0.1 * np.tanh(offset / 0.1)
    drive = p["gm_ea"] * offset + p["gm2_ea"] * bend ** 2
    return p["i_ea"] * np.tanh(drive / p["i_ea"]) - p["g_ea"] * (eaout - vin + p["v_ea"])


def amplifier_response(frequency, vfb_ac, vsns_ac, p):
    """EAOUT for AC drives on VFB and VSNS, with EAOUT loaded only by g_ea and C_EA."""
    s = 2j * np.pi * frequency
    x = s * (p["c_c"] * vsns_ac + p["c_bx"] * vfb_ac) / (s * (p["c_c"] + p["c_bx"] + p["c_x"]) + p["gm_casc"])
    return (p["gm_small"] * vfb_ac + p["gm_casc"] * x) / (p["g_ea"] + s * p["c_ea"])


def divider_response(frequency, p):
    s = 2j * np.pi * frequency
    upper = 1 / (p["units_up"] * p["r_unit"]) + s * p["c_ff"]
    lower = 1 / ((p["units_base"] + 31 - MID_CODE) * p["r_unit"]) + s * p["c_fb"]
    return upper / (upper + lower)


def relative(model, measured, floor):
    return (model - measured) / (np.abs(measured) + floor)


# Fits, one a block

def fit_pass(curves, ut):
    """curves: {vsd: table with vsg, imp, isense}. Returns MP's and the sense copy's parameters."""
    vsg = np.concatenate([table["vsg"] for table in curves.values()])
    vsd = np.concatenate([np.full(table["vsg"].size, vsd) for vsd, table in curves.items()])
    current = np.concatenate([table["imp"] for table in curves.values()])
    if current.max() < 1e-3:
        raise FitError("the pass device never reaches 1 mA in its curves")
    used = current > 1e-7
    start = {"is_pass": 1e-4, "vt_pass": 0.6, "n_pass": 1.4, "theta_pass": 0.1, "lambda_pass": 0.02}

    def residual(p):
        return relative(pass_current(vsg[used], vsd[used], p, ut), current[used], 20e-6)

    params, _ = levenberg_marquardt(residual, start, positive=("is_pass", "n_pass", "theta_pass", "lambda_pass"))

    # the sense copy has the pass device's shape, scaled
    sense_table = next(iter(curves.values()))
    shape = pmos_shape(sense_table["vsg"], params, ut)
    sense = sense_table["isense"]
    weight = 1 / (np.abs(sense) + 10e-9)
    params["is_sense"] = float(np.sum(weight ** 2 * shape * sense) / np.sum(weight ** 2 * shape * shape))
    return params


def fit_diode(table, pass_params, ut):
    """MD's scale against the pass device's shape, from its pull-up current against VSG."""
    shape = pmos_shape(table["vsg"], pass_params, ut)
    current = table["ipull"]
    used = current > 1e-9
    weight = 1 / (current[used] + 1e-6)
    return {"is_diode": float(np.sum(weight ** 2 * shape[used] * current[used]) / np.sum(weight ** 2 * shape[used] ** 2))}


def fit_follower(curves, vin, ut):
    """curves: {gate level: table with ifollow against EAOUT}; the level at EAOUT of 0 is the diode's."""
    eaout = np.concatenate([table["scale"] for table in curves.values()])
    gate = np.concatenate([np.full(table["scale"].size, level) for level, table in curves.items()])
    current = np.concatenate([table["ifollow"] - table["ifollow"][np.argmin(table["scale"])] for table in curves.values()])
    if current.max() < 1e-6:
        raise FitError("the follower never conducts in its curves")
    start = {"is_follow": 1e-6, "vt_follow": 0.8, "n_follow": 1.3}

    def residual(p):
        return relative(follower_current(eaout, gate, vin, p, ut), current, 1e-6)

    params, _ = levenberg_marquardt(residual, start, positive=("is_follow", "n_follow"))
    return params


def fit_sink(table, vin, ratio_sink, ut):
    """The buffer sink into GATE against EAOUT: MI on its degeneration times the mirror ratio, and the
    overshoot sink on VOUT."""
    eaout = table["scale"]
    sink = table["isink"] - table["isink"][np.argmax(eaout)]
    if sink.max() < 1e-6:
        raise FitError("the buffer sink never reaches 1 uA in its curve")
    used = (sink > 1e-9) & (sink < 0.5 * sink.max())
    start = {"is_in": 2e-7, "vt_in": 0.6, "n_in": 1.3, "r_degen": 10e3}

    def residual(p):
        model = ratio_sink * input_current(eaout[used], vin, p, ut)
        return np.log((model + 1e-10) / (sink[used] + 1e-10))

    params, _ = levenberg_marquardt(residual, start, positive=("is_in", "n_in", "r_degen"))

    out = table["isink_out"] - table["isink_out"].min()
    if out.max() < 1e-5:
        raise FitError("the overshoot sink never turns on in its curve")
    start = {"i_sink_out": float(out.max()), "v_sink_out": 0.2, "s_sink_out": 0.02}

    def residual_out(p):
        return (p["i_sink_out"] * sigmoid((eaout - vin + p["v_sink_out"]) / p["s_sink_out"]) - out) / out.max()

    params.update(levenberg_marquardt(residual_out, start, positive=("i_sink_out", "s_sink_out"))[0])

    # DET switches within a millivolt or so of EAOUT; an edge that sharp stalls the model's time steps
    params["s_sink_out"] = max(params["s_sink_out"], SHARPEST_EDGE_V)
    return params


def fit_track(table, pass_params, ut):
    """The tracking sink's share of the sense current and the current limit's pull-up, against ISNS."""
    isense = table["scale"]
    net = table["itrack"] - table["itrack"][np.argmin(isense)]
    low = isense <= 0.25 * isense.max()
    ratio = float(np.polyfit(isense[low], net[low], 1)[0])
    if not ratio > 0:
        raise FitError(f"the tracking sink has the wrong sign (slope {ratio:g})")
    start = {"ratio_track": ratio, "is_limit": 1e-6, "r_limit": 25e3}

    def residual(p):
        limit = p["is_limit"] * ekv((p["r_limit"] * isense - pass_params["vt_pass"]) / (2 * pass_params["n_pass"] * ut))
        return (p["ratio_track"] * isense - limit - net) / 1e-6

    params, _ = levenberg_marquardt(residual, start, positive=("ratio_track", "is_limit", "r_limit"))
    return params


def fit_gate(points, vin):
    """points: rows (gate level, capacitance); levels above VIN are left out."""
    points = points[points[:, 0] <= vin + 1e-9]
    vsg, capacitance = vin - points[:, 0], points[:, 1]
    if capacitance.size < 8 or np.any(capacitance <= 0):
        raise FitError("the gate capacitance needs 8 positive points")
    start = {"c_gate_off": capacitance.min(), "c_gate_on": float(np.median(capacitance)), "c_gate_deep": capacitance.max(),
             "v_gate_on": 0.6, "s_gate_on": 0.05, "v_gate_deep": 1.5, "s_gate_deep": 0.3}

    def residual(p):
        return (gate_capacitance(vsg, p) - capacitance) / capacitance

    params, _ = levenberg_marquardt(residual, start, positive=("c_gate_off", "c_gate_on", "c_gate_deep", "s_gate_on", "s_gate_deep"))
    return params


def fit_mirror(table, sink_current, ratio_sink, n_mirror, ut):
    """The mirror node's capacitance from the first pole of the sink's AC transfer from EAOUT."""
    frequency = table["scale"]
    response = table["re_sink"] + 1j * table["im_sink"]
    used = frequency <= 3e6
    start = {"gain": float(abs(response[0])), "pole": 1e6}

    def residual(p):
        error = (p["gain"] / (1 + 1j * frequency[used] / p["pole"]) - response[used]) / abs(response[0])
        return np.concatenate([error.real, error.imag])

    params, _ = levenberg_marquardt(residual, start, positive=("gain", "pole"))
    current = abs(sink_current) / ratio_sink
    return {"c_mirror": current / (2 * math.pi * params["pole"] * n_mirror * ut), "mirror_pole_hz": params["pole"]}


def fit_amplifier(curves, ac_gm, ac_cc, vin, point):
    """curves: {EAOUT level: table with iout against VFB}; ac_gm, ac_cc: EAOUT from VFB and from VSNS;
    point: (vfb, eaout) of the AC runs."""
    vfb = np.concatenate([table["scale"] for table in curves.values()])
    eaout = np.concatenate([np.full(table["scale"].size, level) for level, table in curves.items()])
    current = np.concatenate([table["iout"] for table in curves.values()])
    slope = np.polyfit(vfb, current, 1)[0]
    if not slope > 0:
        raise FitError(f"the error amplifier has the wrong sign (output current against VFB {slope:g} A/V)")
    start = {"vref": float(np.median(vfb)), "gm_ea": 2e-6, "gm2_ea": 0.0, "i_ea": 1e-6, "g_ea": 30e-9}
    fixed = {"v_ea": 0.6}

    def residual(p):
        return (amplifier_current(vfb, eaout, vin, {**p, **fixed}) - current) / 2e-9

    params, _ = levenberg_marquardt(residual, start, positive=("gm_ea", "i_ea", "g_ea"))
    params.update(fixed)

    # the small-signal gm at the AC point, then the capacitances from both responses
    step = 1e-4
    gm_small = float((amplifier_current(point[0] + step, point[1], vin, params)
                      - amplifier_current(point[0] - step, point[1], vin, params)) / (2 * step))
    frequency = ac_gm["scale"]
    used = frequency <= 5e6
    gm_path = ac_gm["re_gm"][used] + 1j * ac_gm["im_gm"][used]
    cc_path = ac_cc["re_cc"][used] + 1j * ac_cc["im_cc"][used]
    start = {"c_ea": 0.3e-12, "c_c": 4e-12, "c_bx": 0.5e-12, "c_x": 0.2e-12, "gm_casc": 30e-6}
    known = {"gm_small": gm_small, "g_ea": params["g_ea"]}

    def residual_ac(p):
        p = {**p, **known}
        errors = [(amplifier_response(frequency[used], 1, 0, p) - gm_path) / np.abs(gm_path),
                  (amplifier_response(frequency[used], 0, 1, p) - cc_path) / np.abs(cc_path)]
        return np.concatenate([np.concatenate([error.real, error.imag]) for error in errors])

    capacitances, _ = levenberg_marquardt(residual_ac, start, positive=tuple(start))
    params.update(capacitances)
    return params


def fit_divider(ratio, current, vsns, table, units):
    """String unit from the divider current at mid-code, then C_FF and C_FB from VSNS to VFB."""
    if not 0.3 < ratio < 0.9 or not current > 0:
        raise FitError(f"divider reading out of range (ratio {ratio:g}, current {current:g} A)")
    units_total = units["units_up"] + units["units_base"] + 31 - MID_CODE
    params = {"r_unit": vsns / current / units_total, **units}
    frequency = table["scale"]
    used = frequency <= 10e6
    response = table["re_div"][used] + 1j * table["im_div"][used]
    start = {"c_ff": 4e-12, "c_fb": 0.3e-12}

    def residual(p):
        error = (divider_response(frequency[used], {**params, **p}) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    params.update(levenberg_marquardt(residual, start, positive=("c_ff", "c_fb"))[0])
    return params


def fit_blocks(rows):
    """rows: (temp, vin, core, start, enable, pass, vout). Each block as I0 (1 + tc1 dT + tc2 dT^2) (1 + kv dV)."""
    if rows.shape[0] < 4:
        raise FitError("the block currents need four or more operating points")
    temp, vin = rows[:, 0] - 27, rows[:, 1] - 2.5
    params = {}
    for column, block in ((2, "core"), (3, "start"), (5, "pass")):
        current = rows[:, column]
        if np.any(current <= 0):
            raise FitError(f"the {block} block draws no current at some point")
        # log I = log I0 + log(1 + tc1 dT + tc2 dT^2) + log(1 + kv dV), linearised about the first point
        design = np.column_stack([np.ones_like(temp), temp, temp ** 2, vin])
        solution, *_ = np.linalg.lstsq(design, np.log(current), rcond=None)
        scale = math.exp(solution[0])
        start = {f"iq_{block}": scale, f"tc1_{block}": solution[1], f"tc2_{block}": solution[2], f"kv_{block}": solution[3]}

        def residual(p, block=block, current=current):
            model = (p[f"iq_{block}"] * (1 + p[f"tc1_{block}"] * temp + p[f"tc2_{block}"] * temp ** 2)
                     * (1 + p[f"kv_{block}"] * vin))
            return (model - current) / current

        params.update(levenberg_marquardt(residual, start, positive=(f"iq_{block}",))[0])
    return params


# Model card

MODEL_PARAMETERS = (
    "r_unit units_up units_base c_ff c_fb vref gm_ea gm2_ea i_ea g_ea v_ea c_ea i_base c_c c_bx c_x gm_casc "
    "is_in vt_in n_in r_degen ratio_sink c_mirror n_mirror is_pass vt_pass n_pass theta_pass lambda_pass is_sense "
    "is_diode is_follow vt_follow n_follow ratio_track is_limit r_limit c_gate_off c_gate_on c_gate_deep v_gate_on "
    "s_gate_on v_gate_deep s_gate_deep i_sink_out v_sink_out s_sink_out iq_core tc1_core tc2_core kv_core iq_start tc1_start tc2_start "
    "kv_start iq_pass tc1_pass tc2_pass kv_pass").split()


def model_card(params, name="ldo_model"):
    missing = [key for key in MODEL_PARAMETERS if key not in params]
    if missing:
        raise FitError(f"no fitted value for {', '.join(missing)}")
    bad = [key for key in MODEL_PARAMETERS if not math.isfinite(params[key])]
    if bad:
        raise FitError(f"fitted value not finite: {', '.join(bad)}")
    lines = [f".model {name} ldo_va"] + [f"+ {key}={params[key]:.6g}" for key in MODEL_PARAMETERS]

    # the macro's own subcircuit name, so that a deck written for the transistors runs the model
    lines += [".subckt ldo VIN VOUT GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0",
              f"N1 VIN VOUT GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 {name}", ".ends ldo"]
    return "\n".join(lines) + "\n"
