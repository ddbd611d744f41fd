#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model from block benches of this netlist at this corner, then run the
load-step deck on the model and on the transistors.

    python3 benches/model.py
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.ngspice import SimulationError, finish, simulate, start, stop  # noqa: E402

DECKS = ROOT / "benches" / "model"
LOAD_STEP = ROOT / "benches" / "load_step.sp"
STEP_TABLE = ROOT / "ldo_trim" / "step_table.csv"
OSDI = ROOT / "build" / "model" / "ldo.osdi"
ESR = (0.01, 0.1)
RATIO_SINK = 10
N_MIRROR = 1.3


class BenchError(RuntimeError):
    pass


def cells():
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def block_bench(folder, name):
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    return simulate(folder / name, title, body, cells())


def load_step_deck(esr, model_card=None):
    """The sign-off load-step deck, on the transistors or, with a model card, on the model. The model has no
    inner nets, so the start points and the Brokaw probes are left out of its copy."""
    title, body = LOAD_STEP.read_text().split("\n", 1)
    body = body.replace('.include "../spice/ldo.spice"', f'.include "{ROOT}/spice/ldo.spice"')
    body = body.replace('.include "board.spice"', f'.include "{ROOT}/benches/board.spice"')
    body, count = re.subn(r"(?m)^\.param esr=\S+$", f".param esr={esr}", body)
    if count != 1:
        raise BenchError("the load-step deck has no single .param esr line")
    if model_card is None:
        return title, body
    kept = [line for line in body.splitlines()
            if not re.search(r"xdut\.xloop|vce", line) and "spice/ldo.spice" not in line]
    return title, model_card + "\n".join(kept) + "\n"


def parameters(folder):
    vin = float(os.environ["SIGNOFF_VDD"])
    ut = fit.thermal_voltage(float(os.environ["SIGNOFF_TEMP"]))
    params = {"ratio_sink": RATIO_SINK, "n_mirror": N_MIRROR}

    # pass device, buffer and sense path
    block_bench(folder, "devices")
    where = folder / "devices"
    curves = {vsd: fit.read_table(where / f"pass_{vsd}", ["vsg", "imp", "isense"]) for vsd in (0.1, 0.2, 0.4, 0.7, 1.0, 1.5)}
    params.update(fit.fit_pass(curves, ut))
    params.update(fit.fit_diode(fit.read_table(where / "diode", ["vsg", "ipull"]), params, ut))
    followers = {level: fit.read_table(where / f"follower_{level}", ["ifollow"]) for level in (0.5, 1.0, 1.5)}
    params.update(fit.fit_follower(followers, vin, ut))
    params.update(fit.fit_sink(fit.read_table(where / "sink", ["isink", "isink_out"]), vin, RATIO_SINK, ut))
    params.update(fit.fit_track(fit.read_table(where / "track", ["itrack"]), params, ut))

    # gate capacitance and the mirror pole
    log = block_bench(folder, "gate")
    params.update(fit.fit_gate(fit.read_points(log, "gate_cap", 2), vin))
    points = {row[0]: row[1] for row in fit.read_points(log, "mirror_point", 2)}
    if 0.6 not in points:
        raise BenchError("the gate bench printed no mirror point at 0.6 V below VIN")
    mirror = fit.read_table(folder / "gate" / "mirror_0.6", ["re_sink", "im_sink"])
    params.update(fit.fit_mirror(mirror, points[0.6], RATIO_SINK, N_MIRROR, ut))

    # error amplifier
    log = block_bench(folder, "amplifier")
    where = folder / "amplifier"
    curves = {vin - depth: fit.read_table(where / f"ea_{depth}", ["iout"]) for depth in (0.3, 0.5, 0.7, 0.9, 1.1)}
    params.update(fit.fit_amplifier(curves, fit.read_table(where / "ac_gm", ["re_gm", "im_gm"]),
                                    fit.read_table(where / "ac_cc", ["re_cc", "im_cc"]), vin, (1.045, vin - 0.6)))
    params["i_base"] = -fit.read_figure(log, "base_current")

    # divider
    log = block_bench(folder, "divider")
    params.update(fit.fit_divider(fit.read_figure(log, "divider_ratio"), fit.read_figure(log, "divider_current"), 1.8,
                                  fit.read_table(folder / "divider" / "divider", ["re_div", "im_div"]),
                                  fit.read_units(STEP_TABLE)))

    # block supply currents
    log = block_bench(folder, "blocks")
    params.update(fit.fit_blocks(fit.read_points(log, "block_current", 7)))
    return params


def undershoot(text):
    return fit.read_figure(text, "undershoot_mv"), fit.read_figure(text, "overshoot_mv")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not OSDI.is_file():
        raise BenchError(f"no compiled model at {OSDI.relative_to(ROOT)}; make model builds it")

    # the transistors' load steps run while the blocks are fitted
    transistor_runs = {esr: start(folder / f"transistor_esr_{esr}", *load_step_deck(esr), cells()) for esr in ESR}
    try:
        compare(folder, transistor_runs)
    finally:
        stop(transistor_runs.values())


def compare(folder, transistor_runs):
    params = parameters(folder)
    card = fit.model_card(params)
    (folder / "ldo_model.txt").write_text(card)
    for key in ("gm_ea", "g_ea", "c_ea", "c_c", "gm_casc", "is_pass", "vt_pass", "ratio_track", "c_gate_on", "c_mirror"):
        print(f"{key} = {params[key]:.6g}")

    for esr in ESR:
        model = undershoot(simulate(folder / f"model_esr_{esr}", *load_step_deck(esr, card), cells()[:1], osdi=OSDI))
        transistor = undershoot(finish(transistor_runs[esr]))
        print(f"note: esr {esr} ohm: undershoot {transistor[0]:.3f} mV on the transistors, {model[0]:.3f} mV on the model; "
              f"overshoot {transistor[1]:.3f} and {model[1]:.3f} mV")
        print(f"transistor_undershoot_mv = {transistor[0]:.4f}")
        print(f"model_undershoot_mv = {model[0]:.4f}")
        print(f"undershoot_error_pct = {100 * abs(model[0] / transistor[0] - 1):.3f}")
        print(f"overshoot_error_pct = {100 * abs(model[1] / transistor[1] - 1):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit(__doc__)
    try:
        main()
    except (BenchError, SimulationError, fit.FitError) as error:
        sys.exit(f"model bench: {error}")
