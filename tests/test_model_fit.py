import math
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
UT = fit.thermal_voltage(27)

PASS = {"is_pass": 1.1e-4, "vt_pass": 0.63, "n_pass": 1.45, "theta_pass": 0.1, "lambda_pass": 0.03}
SINK = {"is_in": 1.8e-7, "vt_in": 0.62, "n_in": 1.4, "r_degen": 24e3}


def pass_curves(params, vin=2.5):
    vsg = np.linspace(0, vin, 126)
    curves = {}
    for vsd in (0.1, 0.4, 0.7, 1.5):
        current = fit.pass_current(vsg, vsd, params, UT)
        sense = params["is_pass"] / 1900 * fit.pmos_shape(vsg, params, UT)
        curves[vsd] = {"scale": vin - vsg, "vsg": vsg, "imp": current, "isense": sense}
    return curves


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Reading the bench output

def test_table_reads_named_columns():
    table = fit.read_table(CASES / "sink_table", ["isink", "isink_out"])
    assert table["scale"][0] == pytest.approx(2.5)
    assert table["isink"][-1] == pytest.approx(1.19e-4)
    assert table["isink_out"].size == table["scale"].size == 5


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no curve"):
        fit.read_table(tmp_path / "absent", ["isink"])


def test_garbled_table_row_fails():
    with pytest.raises(fit.FitError, match="garbled row"):
        fit.read_table(CASES / "sink_table_garbled", ["isink"])


def test_table_without_the_column_fails():
    with pytest.raises(fit.FitError, match="no column itrack"):
        fit.read_table(CASES / "sink_table", ["itrack"])


def test_figure_must_be_printed_once(tmp_path):
    assert fit.read_figure("divider_ratio = 0.5805\n", "divider_ratio") == pytest.approx(0.5805)
    with pytest.raises(fit.FitError, match="0 values"):
        fit.read_figure("divider_current = 1e-6\n", "divider_ratio")
    with pytest.raises(fit.FitError, match="2 values"):
        fit.read_figure("divider_ratio = 0.58\ndivider_ratio = 0.59\n", "divider_ratio")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_figure("divider_ratio = 0.58V\n", "divider_ratio")


def test_points_need_their_width():
    rows = fit.read_points("gate_cap 0.5 5.2e-12\nnote\ngate_cap 1.0 4.7e-12\n", "gate_cap", 2)
    assert rows.shape == (2, 2)
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_points("gate_cap 0.5 5.2e-12Note: Starting dynamic gmin stepping\n", "gate_cap", 2)
    with pytest.raises(fit.FitError, match="no 'gate_cap'"):
        fit.read_points("mirror_point 0.6 5e-7\n", "gate_cap", 2)


def test_units_come_from_the_step_table():
    assert fit.read_units(ROOT / "ldo_trim" / "step_table.csv") == {"units_up": 95.0, "units_base": 117.0}


# Fits with known answers

def test_pass_fit_recovers_the_device():
    params = fit.fit_pass(pass_curves(PASS), UT)
    assert params["is_pass"] == pytest.approx(PASS["is_pass"], rel=0.05)
    assert params["vt_pass"] == pytest.approx(PASS["vt_pass"], abs=0.01)
    assert params["is_sense"] == pytest.approx(PASS["is_pass"] / 1900, rel=0.05)


def test_pass_fit_tells_a_device_twice_as_wide():
    wide = fit.fit_pass(pass_curves({**PASS, "is_pass": 2 * PASS["is_pass"]}), UT)
    assert wide["is_pass"] == pytest.approx(2 * PASS["is_pass"], rel=0.05)


def test_pass_fit_needs_current():
    with pytest.raises(fit.FitError, match="never reaches 1 mA"):
        fit.fit_pass(pass_curves({**PASS, "is_pass": 1e-9}), UT)


@pytest.mark.parametrize("descending", [True, False])
def test_sink_fit_in_either_sweep_order(descending):
    vin = 2.5
    eaout = np.linspace(vin, 0.8, 341)
    sink = 10 * fit.input_current(eaout, vin, SINK, UT)
    out = 6e-4 * fit.sigmoid((eaout - vin + 0.12) / 0.02)
    if not descending:
        eaout, sink, out = eaout[::-1], sink[::-1], out[::-1]
    params = fit.fit_sink({"scale": eaout, "isink": sink - 4e-9, "isink_out": out}, vin, 10, UT)
    model = 10 * fit.input_current(np.array([1.9, 1.6, 1.3]), vin, params, UT)
    known = 10 * fit.input_current(np.array([1.9, 1.6, 1.3]), vin, SINK, UT)
    assert model == pytest.approx(known, rel=0.05)
    assert params["i_sink_out"] == pytest.approx(6e-4, rel=0.05)
    assert params["s_sink_out"] >= fit.SHARPEST_EDGE_V


def test_sink_fit_refuses_a_reversed_sink():
    eaout = np.linspace(2.5, 0.8, 341)
    sink = -10 * fit.input_current(eaout, 2.5, SINK, UT)
    with pytest.raises(fit.FitError, match="never reaches 1 uA"):
        fit.fit_sink({"scale": eaout, "isink": sink, "isink_out": np.zeros_like(eaout)}, 2.5, 10, UT)


def test_track_fit_recovers_the_share_and_refuses_a_reversed_one():
    isense = np.linspace(0, 60e-6, 121)
    limit = 7e-7 * fit.ekv((24e3 * isense - PASS["vt_pass"]) / (2 * PASS["n_pass"] * UT))
    net = 0.53 * isense - limit
    params = fit.fit_track({"scale": isense, "itrack": net}, PASS, UT)
    assert params["ratio_track"] == pytest.approx(0.53, rel=0.03)
    assert params["r_limit"] == pytest.approx(24e3, rel=0.05)
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.fit_track({"scale": isense, "itrack": -net}, PASS, UT)


def test_gate_fit_leaves_out_levels_above_vin():
    known = {"c_gate_off": 2.4e-12, "c_gate_on": 4.2e-12, "c_gate_deep": 5.4e-12, "v_gate_on": 0.62,
             "s_gate_on": 0.05, "v_gate_deep": 1.7, "s_gate_deep": 0.3}
    levels = np.arange(0.2, 3.35, 0.1)
    capacitance = np.where(levels <= 2.5, fit.gate_capacitance(2.5 - levels, known), 1e-15)
    params = fit.fit_gate(np.column_stack([levels, capacitance]), 2.5)
    vsg = np.array([0.3, 0.8, 1.5, 2.2])
    assert fit.gate_capacitance(vsg, params) == pytest.approx(fit.gate_capacitance(vsg, known), rel=0.03)


def test_amplifier_fit_recovers_gain_and_capacitances():
    vin = 2.5
    known = {"vref": 1.047, "gm_ea": 2.3e-6, "gm2_ea": 2e-6, "i_ea": 1.2e-6, "g_ea": 26e-9, "v_ea": 0.6,
             "c_ea": 0.33e-12, "c_c": 4.3e-12, "c_bx": 0.75e-12, "c_x": 0.1e-12, "gm_casc": 45e-6}
    vfb = np.arange(0.98, 1.1205, 0.001)
    curves = {vin - depth: {"scale": vfb, "iout": fit.amplifier_current(vfb, vin - depth, vin, known)}
              for depth in (0.3, 0.7, 1.1)}
    frequency = np.logspace(0, 8, 161)
    small = {**known, "gm_small": (fit.amplifier_current(1.0451, 1.9, vin, known)
                                   - fit.amplifier_current(1.0449, 1.9, vin, known)) / 2e-4}
    gm_path = fit.amplifier_response(frequency, 1, 0, small)
    cc_path = fit.amplifier_response(frequency, 0, 1, small)
    params = fit.fit_amplifier(curves, {"scale": frequency, "re_gm": gm_path.real, "im_gm": gm_path.imag},
                               {"scale": frequency, "re_cc": cc_path.real, "im_cc": cc_path.imag}, vin, (1.045, 1.9))
    assert params["gm_ea"] == pytest.approx(known["gm_ea"], rel=0.03)
    assert params["g_ea"] == pytest.approx(known["g_ea"], rel=0.03)
    assert params["c_ea"] == pytest.approx(known["c_ea"], rel=0.05)
    assert params["c_c"] == pytest.approx(known["c_c"], rel=0.05)


def test_amplifier_fit_refuses_a_reversed_pair():
    vin = 2.5
    vfb = np.arange(0.98, 1.1205, 0.001)
    reversed_pair = {"vref": 1.047, "gm_ea": -2.3e-6, "gm2_ea": 0.0, "i_ea": 1.2e-6, "g_ea": 26e-9, "v_ea": 0.6}
    curves = {1.9: {"scale": vfb, "iout": fit.amplifier_current(vfb, 1.9, vin, reversed_pair)}}
    flat = {"scale": np.logspace(0, 6, 61), "re_gm": np.ones(61), "im_gm": np.zeros(61),
            "re_cc": np.ones(61), "im_cc": np.zeros(61)}
    with pytest.raises(fit.FitError):
        fit.fit_amplifier(curves, flat, flat, vin, (1.045, 1.9))


def test_divider_fit_from_its_current_and_response():
    units = {"units_up": 95.0, "units_base": 117.0}
    known = {"r_unit": 7.9e3, "c_ff": 3e-12, "c_fb": 0.25e-12, **units}
    frequency = np.logspace(0, 8, 161)
    response = fit.divider_response(frequency, known)
    table = {"scale": frequency, "re_div": response.real, "im_div": response.imag}
    params = fit.fit_divider(0.5805, 1.8 / (227 * 7.9e3), 1.8, table, units)
    assert params["r_unit"] == pytest.approx(7.9e3, rel=1e-6)
    assert params["c_ff"] == pytest.approx(3e-12, rel=0.03)
    with pytest.raises(fit.FitError, match="out of range"):
        fit.fit_divider(1.2, 1e-6, 1.8, table, units)


def test_block_currents_over_temperature_and_supply():
    rows = []
    for vin in (2.5, 3.3):
        for temp in (-40, 27, 85):
            core = 2.6e-6 * (1 + 2.5e-3 * (temp - 27)) * (1 + 0.18 * (vin - 2.5))
            rows.append([temp, vin, core, 12e-9, 3e-11, 8e-9 * (1 + 4e-3 * (temp - 27)), 1.8])
    params = fit.fit_blocks(np.array(rows))
    assert params["iq_core"] == pytest.approx(2.6e-6, rel=1e-3)
    assert params["tc1_core"] == pytest.approx(2.5e-3, rel=0.02)
    assert params["kv_core"] == pytest.approx(0.18, rel=0.02)
    rows[0][2] = 0
    with pytest.raises(fit.FitError, match="core block draws no current"):
        fit.fit_blocks(np.array(rows))


def test_model_card_needs_every_parameter():
    params = {name: 1.0 for name in fit.MODEL_PARAMETERS}
    card = fit.model_card(params)
    assert card.startswith(".model ldo_model ldo_va")
    assert card.count("\n+ ") == len(fit.MODEL_PARAMETERS)
    with pytest.raises(fit.FitError, match="no fitted value for c_ea"):
        fit.model_card({name: value for name, value in params.items() if name != "c_ea"})
    with pytest.raises(fit.FitError, match="not finite: gm_ea"):
        fit.model_card({**params, "gm_ea": math.nan})


def test_model_card_names_every_parameter_of_the_model():
    source = (ROOT / "model" / "ldo.va").read_text()
    declared = set(__import__("re").findall(r"parameter real (\w+)", source))
    assert set(fit.MODEL_PARAMETERS) <= declared
