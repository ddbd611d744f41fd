#!/usr/bin/env python3
"""Trim benches on transistors: one ngspice session a sample, so the mismatch drawn at load holds
from the mid-code reading to the trimmed output.

    python3 benches/trim.py trim       trimmed output at 27 C, 2.5 V, 1 mA
    python3 benches/trim.py corners    one trim at 27 C, 2.5 V, then temperature, supply and load
"""

import ctypes
import os
import re
import subprocess
import sys
from ctypes import CFUNCTYPE, c_bool, c_char_p, c_int, c_void_p
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ldo_trim import MID_CODE, TARGET_V, StepTable, TrimError, choose_code  # noqa: E402

STEP_TABLE = ROOT / "ldo_trim" / "step_table.csv"
TRIM_CONDITION = {"temp": 27, "vin": 2.5, "iload": 1e-3}
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (2.5, 3.3)
LOADS = (0.0, 1e-3, 20e-3)

# ngspice lines that void a run
FAILURE = re.compile(r"(?i)\berror\b|aborted|singular matrix|timestep too small|no convergence|not found")

FIXTURE = """* trim fixture
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ldo.spice"
Vsup vsup 0 dc {vin}
Rsup vsup vin 0.5
xdut vin vout 0 vin trim4 trim3 trim2 trim1 trim0 ldo
{straps}
Cout vout nesr 1u
Resr nesr 0 0.05
Rload vout 0 {load_ohm}
* Newton needs a start near regulation
.nodeset {start}
.end
"""

# The Brokaw tail, the buffered enables and the sink detector get a start too: from ENA at 0 V Newton
# begins with the core in shutdown, and the extracted core then falls back to a transient
START = ("v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 "
         "v(xdut.xloop.ena)={vin} v(xdut.xloop.enb)=0 v(xdut.xloop.det)=0")

# More start points, tried in turn where a run's operating point falls back to a transient. The first
# gives the enable block's own nodes a start, as the other benches do.
ENABLE = ("v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vin} v(xdut.xloop.xenable.d)=0 "
          "v(xdut.xloop.enh)={vin}")
NODESETS = (ENABLE, "", f"{ENABLE} v(xdut.xloop.xcore.eaout)={{eaout}}", "v(xdut.xloop.xcore.eaout)={eaout}",
            "v(xdut.xloop.xcore.eaout)={eaout} v(xdut.xloop.pb)={pb}", "v(xdut.xloop.pb)={pb}",
            "v(xdut.xloop.gate)={gate}")

# Temperatures at which a nominal run converged, by supply and load
SOLVED = {}

# TRIM pins strapped to VIN or GND, so they follow VIN when it is stepped
STRAP_ON, STRAP_OFF = 1.0, 1e12


class SimulationError(RuntimeError):
    pass


class Ngspice:
    """One shared-library ngspice session."""

    def __init__(self, log_path):
        self.library = ctypes.CDLL("libngspice.so")
        self.lines, self.log = [], open(log_path, "w")
        self.exited = False

        @CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
        def send_char(text, ident, user):
            line = text.decode(errors="replace")
            self.lines.append(line)
            self.log.write(line + "\n")
            self.log.flush()
            return 0

        @CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
        def send_stat(text, ident, user):
            return 0

        @CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
        def controlled_exit(status, unload, quit, ident, user):
            self.exited = True
            return 0

        self.callbacks = (send_char, send_stat, controlled_exit)
        self.library.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, None, None)

        # The shared library does not read the start-up file that signoff points to, so its lines go in here
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise SimulationError("no .spiceinit in SPICE_USERINIT_DIR, so the kit's OSDI models would be missing")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def command(self, text):
        self.lines.clear()
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        failed = [line for line in self.lines if FAILURE.search(line)]
        if status or self.exited or failed:
            raise SimulationError(f"ngspice '{text}' failed: {failed[:2] or status}")
        return list(self.lines)

    def operating_point(self):
        """A Newton solution; ngspice's transient fallback leaves the self-biased core wherever it stopped."""
        lines = self.command("op")
        if not any("No. of Data Rows : 1" in line for line in lines):
            raise SimulationError("the operating point gave no data")
        if any("Transient op" in line for line in lines):
            raise SimulationError("the operating point fell back to a transient")

    def reading(self, vector):
        """The printed line for one vector, as an instrument would give it."""
        for line in self.command(f"print {vector}"):
            text = line.removeprefix("stdout ").strip()
            if text.lower().startswith(vector.lower()):
                return text
        raise SimulationError(f"ngspice printed no {vector}")


def set_code(spice, code):
    for bit in range(5):
        on = code >> bit & 1
        spice.command(f"alter rtrimhi{bit} = {STRAP_ON if on else STRAP_OFF}")
        spice.command(f"alter rtrimlo{bit} = {STRAP_OFF if on else STRAP_ON}")


def set_condition(spice, temp, vin, iload):
    spice.command(f"option temp={temp}")
    spice.command(f"alter vsup dc = {vin}")
    spice.command(f"alter rload = {load_ohm(iload)}")


def load_ohm(iload):
    """A resistive load, which cannot pull VOUT below ground while the operating point is searched."""
    return TARGET_V / max(iload, 1e-9)


def vout(spice):
    return float(spice.reading("v(vout)").split("=")[1])


def write_deck(folder, variant=0, vin=TRIM_CONDITION["vin"]):
    straps = "\n".join(f"Rtrimhi{bit} vin trim{bit} {STRAP_OFF}\nRtrimlo{bit} trim{bit} 0 {STRAP_ON}" for bit in range(5))
    start = f"{START.format(vin=vin)} {NODESETS[variant].format(vin=vin, eaout=vin - 0.6, pb=vin - 0.7, gate=vin - 0.4)}"
    deck = folder / f"trim{variant}.sp"
    deck.write_text(FIXTURE.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                                   vin=vin, load_ohm=load_ohm(TRIM_CONDITION["iload"]), straps=straps, start=start))
    return deck


def solve_nominal(spice, folder, code, temp, vin, iload):
    """VOUT at one condition of a nominal run, from a fresh circuit for each start point until Newton converges.
    A nominal run has no mismatch to keep, so the circuit may be loaded again."""
    where = f"{temp} C, {vin} V, {iload * 1e3:g} mA"
    for variant in range(len(NODESETS)):
        load(spice, folder, variant, code, temp, vin, iload)
        try:
            spice.operating_point()
        except SimulationError as error:
            print(f"note: {where}, start point {variant}: {error}")
            continue
        SOLVED.setdefault((vin, iload), set()).add(temp)
        return vout(spice)

    # Newton along a temperature sweep from a temperature that converged, which is still an operating point
    # and not a transient. The extracted core needed this at ff_hot, 27 C, 2.5 V and 1 mA.
    for start in sorted(SOLVED.get((vin, iload), set()) - {temp}, key=lambda other: abs(other - temp)):
        load(spice, folder, 0, code, start, vin, iload)
        try:
            lines = spice.command(f"dc temp {start} {temp} {1 if temp > start else -1}")
        except SimulationError as error:
            print(f"note: {where}, sweep from {start} C: {error}")
            continue
        if any("Transient op" in line for line in lines):
            print(f"note: {where}, sweep from {start} C: the first point fell back to a transient")
            continue
        print(f"note: {where}: reached along a temperature sweep from {start} C")
        return float(spice.reading(f"v(vout)[{abs(temp - start)}]").split("=")[1])
    raise SimulationError(f"no start point converged at {where}")


def load(spice, folder, variant, code, temp, vin, iload):
    spice.command("remcirc")
    spice.command(f"source {write_deck(folder, variant, vin)}")
    set_condition(spice, temp, vin, iload)
    set_code(spice, code)


def trim(spice, table):
    """Read VOUT once at mid-code, apply the chosen code; returns the result."""
    set_condition(spice, **TRIM_CONDITION)
    set_code(spice, MID_CODE)
    spice.operating_point()
    result = choose_code(spice.reading("v(vout)"), table)
    set_code(spice, result.code)
    return result


def main(mode, variant=0):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = StepTable.read(STEP_TABLE)
    spice = Ngspice(folder / f"trim{variant}.log")
    if mode == "corners":
        if "_mismatch" in Path(os.environ["SIGNOFF_HEADER"]).read_text():
            raise SimulationError("the corners bench loads the circuit again, so it must run without mismatch")
        reading = solve_nominal(spice, folder, MID_CODE, **TRIM_CONDITION)
        result = choose_code(f"v(vout) = {reading}", table)
    else:
        spice.command(f"source {write_deck(folder, variant)}")
        result = trim(spice, table)
    print(f"code = {result.code}")
    print(f"in_reach = {int(result.in_reach)}")
    print(f"untrimmed_error_pct = {100 * (result.reading_v / TARGET_V - 1):.4f}")
    if not result.in_reach:
        print(f"note: the sample needs more than the trim's reach; code {result.code} applied")

    if mode == "trim":
        spice.operating_point()
        trimmed = vout(spice)
        print(f"vout_v = {trimmed:.6f}")
        print(f"error_mv = {1000 * abs(trimmed - TARGET_V):.4f}")
        return

    for temp in TEMPERATURES:
        for vin in SUPPLIES:
            for iload in LOADS:
                value = solve_nominal(spice, folder, result.code, temp, vin, iload)
                print(f"note: {temp} C, {vin} V, {iload * 1e3:g} mA: vout {value:.5f} V")
                print(f"error_pct = {100 * abs(value / TARGET_V - 1):.4f}")


def trim_from_any_start():
    """A mismatch sample cannot be loaded again in one session, so each start point gets a process of its own.
    Every process reads the same header and seed, so it draws the same sample."""
    for variant in range(len(NODESETS)):
        run = subprocess.run([sys.executable, __file__, "trim", str(variant)], capture_output=True, text=True)
        if run.returncode == 0:
            sys.stdout.write(run.stdout)
            return
        reason = run.stderr.strip().splitlines()[-1] if run.stderr.strip() else f"exit status {run.returncode}"
        if "fell back to a transient" not in reason and "'op' failed" not in reason:
            sys.exit(reason)
        print(f"note: start point {variant}: {reason}")
    sys.exit("trim bench: no start point converged")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ("trim", "corners"):
        sys.exit(__doc__)
    try:
        if sys.argv[1] == "trim" and len(sys.argv) == 2:
            trim_from_any_start()
        else:
            main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 0)
    except (SimulationError, TrimError) as error:
        sys.exit(f"trim bench: {error}")
