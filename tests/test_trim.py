from pathlib import Path

import numpy as np
import pytest

from ldo_trim import MID_CODE, StepTable, TrimError, choose_code, parse_reading
from ldo_trim import steps

CASES = Path(__file__).parent / "cases"

# A divider like the product's: 85 upper units, 110 lower, segments of 1 to 16 units
COUNTS = {"up": 85, "base": 110, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16}


@pytest.fixture
def table():
    return StepTable([ratio for *_, ratio in steps.table_rows(COUNTS)])


def gain(code):
    lower = 110 + sum(COUNTS[bit] for bit in range(5) if not code >> bit & 1)
    return 1 + 85 / lower


# Known answers

def test_reading_on_target_keeps_mid_code(table):
    result = choose_code(1.800, table)
    assert (result.code, result.in_reach) == (16, True)
    assert result.bits == [1, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [0, 3, 16, 21, 31])
def test_reading_that_one_code_corrects(table, code):
    reading = 1.8 * gain(MID_CODE) / gain(code)
    result = choose_code(reading, table)
    assert result.code == code
    assert result.predicted_v == pytest.approx(1.8, abs=1e-9)


def test_low_reading_raises_code_by_the_right_count(table):
    # 1% low needs about 1% / 0.33% = 3 steps up; a factor of 2 in the step would give 1 or 6
    result = choose_code(1.782, table)
    assert result.code == 19
    assert abs(result.predicted_v - 1.8) < 0.5 * 1.8 * (gain(20) - gain(19)) / gain(16) + 1e-12


def test_high_reading_lowers_code(table):
    assert choose_code(1.818, table).code == 13


def test_step_table_ends_are_five_percent(table):
    assert table.ratios[0] == pytest.approx(gain(0) / gain(16))
    assert 1 - table.ratios[0] == pytest.approx(0.052, abs=0.01)
    assert table.ratios[31] - 1 == pytest.approx(0.048, abs=0.01)


# Step table with its sign reversed

def test_reversed_table_mirrors_the_code(table):
    reversed_table = StepTable(table.ratios[::-1] / table.ratios[::-1][MID_CODE])
    low, high = choose_code(1.782, reversed_table), choose_code(1.818, reversed_table)
    assert low.code < MID_CODE < high.code
    assert low.code != choose_code(1.782, table).code


def test_non_monotonic_table_is_refused(table):
    ratios = table.ratios.copy()
    ratios[[3, 4]] = ratios[[4, 3]]
    with pytest.raises(TrimError, match="monotonic"):
        StepTable(ratios)


@pytest.mark.parametrize("ratios", [np.ones(31), np.linspace(0.95, 1.05, 32), np.full(32, np.nan)])
def test_malformed_table_is_refused(ratios):
    with pytest.raises(TrimError):
        StepTable(ratios)


# Beyond the trim's reach: end code, reported

@pytest.mark.parametrize("reading, code", [(1.70, 31), (1.90, 0)])
def test_reading_beyond_reach_is_reported(table, reading, code):
    result = choose_code(reading, table)
    assert (result.code, result.in_reach) == (code, False)


def test_reading_just_inside_reach(table):
    reading = 1.8 * gain(16) / gain(31)
    assert choose_code(reading * 1.0005, table).in_reach


# Missing, garbled and out-of-range readings

@pytest.mark.parametrize("reading", [None, "", "   ", "v(vout) =", "v(vout) = abc", "1.8.1", "nan", "inf", "1.8 mV", True])
def test_missing_or_garbled_reading_fails(table, reading):
    with pytest.raises(TrimError):
        choose_code(reading, table)


@pytest.mark.parametrize("reading", [0.0, -1.8, 1.2, 2.5, 3.3, float("inf")])
def test_out_of_range_reading_fails(table, reading):
    with pytest.raises(TrimError):
        choose_code(reading, table)


@pytest.mark.parametrize("text, value", [("v(vout) = 1.793200e+00", 1.7932), ("1.80", 1.8), ("vout = 1.81 V", 1.81)])
def test_instrument_lines_are_read(text, value):
    assert parse_reading(text) == pytest.approx(value)


# Step-table generator

def test_generator_counts_units():
    counts = steps.unit_counts((CASES / "divider_units.spice").read_text())
    assert counts == {"up": 3, "base": 4, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16}


def test_generator_table_known_answer():
    rows = steps.table_rows({"up": 3, "base": 4, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16})
    assert rows[31][1] == 4 and rows[0][1] == 35 and rows[16][1] == 19
    assert rows[0][2] == pytest.approx(1 + 3 / 35)
    assert rows[16][3] == pytest.approx(1.0)


def test_generator_refuses_mixed_units():
    text = (CASES / "divider_units.spice").read_text().replace("XRUP2 u1 u2 GND rhigh w=1e-6 l=6e-6", "XRUP2 u1 u2 GND rhigh w=1e-6 l=7e-6")
    with pytest.raises(TrimError, match="differ"):
        steps.unit_counts(text)


def test_generator_refuses_a_broken_string():
    text = "\n".join(line for line in (CASES / "divider_units.spice").read_text().splitlines() if not line.startswith("XRSEG2_3"))
    with pytest.raises(TrimError, match="chain"):
        steps.unit_counts(text)


def test_generator_refuses_missing_switch():
    text = "\n".join(line for line in (CASES / "divider_units.spice").read_text().splitlines() if not line.startswith("XM2 "))
    with pytest.raises(TrimError, match="TRIM2"):
        steps.unit_counts(text)


def test_generator_follows_the_wiring_not_the_names():
    # TRIM4 and TRIM0 swapped at their switches: the table must show it, and refuse it as unmonotonic
    text = (CASES / "divider_units.spice").read_text()
    text = text.replace("XM4 s4 TRIM4 s3", "XM4 s4 TRIMX s3").replace("XM0 s0 TRIM0 GND", "XM0 s0 TRIM4 GND").replace("TRIMX", "TRIM0")
    counts = steps.unit_counts(text)
    assert (counts[0], counts[4]) == (16, 1)
    with pytest.raises(TrimError, match="monotonic"):
        StepTable([ratio for *_, ratio in steps.table_rows(counts)])


def test_generator_writes_a_table_the_trim_reads(tmp_path):
    output = tmp_path / "table.csv"
    steps.main(CASES / "divider_units.spice", output)
    assert StepTable.read(output).ratios[MID_CODE] == 1.0
    assert output.read_text().startswith("# Generated by ldo_trim/steps.py")


def test_garbled_table_file_fails(tmp_path):
    output = tmp_path / "table.csv"
    output.write_text("code,lower_units,gain,ratio\n0,1,1,x\n")
    with pytest.raises(TrimError):
        StepTable.read(output)
