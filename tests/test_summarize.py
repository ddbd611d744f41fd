import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).parents[1] / "tools" / "summarize.py"

spec = importlib.util.spec_from_file_location("summarize", TOOL)
summarize = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summarize)


def copied(tmp_path, name):
    target = tmp_path / name
    shutil.copy(CASES / name, target)
    return target


def table_rows(path):
    """Each summary row as its cells, keyed by row name and where."""
    head = path.read_text().split(summarize.RECORD_HEAD)[0]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in head.splitlines() if line.startswith("| ")]
    return {(row[0], row[3].split(" ")[0]): row for row in rows[1:]}


def failed(function, *args):
    with pytest.raises(SystemExit) as error:
        if function(*args) == 0:
            return False
        raise SystemExit(1)
    return error.value.code not in (0, None)


# Crossings, known answers

@pytest.fixture
def crossings(tmp_path):
    record = copied(tmp_path, "crossings_record.txt")
    assert summarize.main(["crossings", str(record)]) == 0
    return table_rows(record)


def test_worst_is_taken_in_either_order(crossings):
    # ff_hot has its worst run first or in the middle, tt-sf last
    assert crossings["Untrimmed output error", "ff_hot"][2:] == ["0.9 %", "ff_hot vdd=2.5 iload=0", "met"]
    assert crossings["Untrimmed output error", "tt-sf"][2:] == ["4.6 %", "tt-sf iload=0.02", "missed"]
    assert crossings["Start-up error from 300 us on", "ff_hot"][2:4] == ["1.5 %", "ff_hot iload=0 vramp=2.5"]
    assert crossings["Start-up error from 300 us on", "tt-sf"][2:] == ["2.5 %", "tt-sf iload=0.02 vramp=3.3", "missed"]
    assert crossings["Start-up, highest VOUT", "ff_hot"][2:] == ["1.97 V", "ff_hot iload=0.02 vramp=2.5", "missed"]
    assert crossings["Start-up, highest VOUT", "tt-sf"][2:] == ["1.9 V", "tt-sf iload=0 vramp=2.5", "met"]


def test_phase_margin_takes_the_least(crossings):
    assert crossings["Phase margin", "ff_hot"][1:] == ["45 deg or more", "52.25 deg", "ff_hot vdd=2.5 esr=0.01 iload=1e-05", "met"]
    assert crossings["Phase margin", "tt-sf"][2:] == ["44.5 deg", "tt-sf esr=0.01 iload=0.0126", "missed"]


def test_quiescent_current_against_8_ua(crossings):
    assert crossings["No-load quiescent current", "ff_hot"][1:3] == ["8 uA or less", "4.2 uA"]
    assert crossings["No-load quiescent current", "tt-sf"][2:] == ["8.4 uA", "tt-sf", "missed"]


def test_second_summary_replaces_the_first(tmp_path):
    record = copied(tmp_path, "crossings_record.txt")
    summarize.main(["crossings", str(record)])
    once = record.read_text()
    summarize.main(["crossings", str(record)])
    assert record.read_text() == once
    assert once.endswith((CASES / "crossings_record.txt").read_text())


# Crossings, failures

def test_failed_runs_are_listed_and_fail(tmp_path):
    record = copied(tmp_path, "crossings_failed_run.txt")
    assert summarize.main(["crossings", str(record)]) == 1
    head = record.read_text().split(summarize.RECORD_HEAD)[0]
    assert "startup_kick tt-sf: ngspice: timestep too small; see build/" in head
    assert "divider_codes tt-sf: no value for istring_ua" in head
    assert "startup --corner ff_hot --at vdd=2.5` printed no figures (exit status 2)" in head
    rows = table_rows(record)
    assert rows["Start-up, highest VOUT", "ff_hot"][2:] == ["no value", "ff_hot --at vdd=2.5", "failed"]
    assert rows["No-load quiescent current", "tt-sf"][-1] == "met"


def test_missing_figure_fails(tmp_path):
    record = copied(tmp_path, "crossings_record.txt")
    text = record.read_text().replace(", pm_deg=44.5", "")
    record.write_text(text)
    assert summarize.main(["crossings", str(record)]) == 1
    assert table_rows(record)["Phase margin", "tt-sf"][2:] == ["60.1 deg", "tt-sf esr=0.01 iload=0.01", "incomplete, 2 of 3 runs"]


def test_failed_run_leaves_its_row_incomplete(tmp_path):
    record = copied(tmp_path, "crossings_record.txt")
    record.write_text(record.read_text().replace("iload=0: error_pct=0.3", "iload=0: ngspice: timestep too small"))
    assert summarize.main(["crossings", str(record)]) == 1
    assert table_rows(record)["Untrimmed output error", "tt-sf"][2:] == ["4.6 %", "tt-sf iload=0.02", "missed"]
    record.write_text(record.read_text().replace("iload=0: error_pct=0.9", "iload=0: ngspice: timestep too small"))
    assert summarize.main(["crossings", str(record)]) == 1
    assert table_rows(record)["Untrimmed output error", "ff_hot"][2:] == ["0.3 %", "ff_hot vdd=2.5 iload=0.02", "incomplete, 2 of 3 runs"]


@pytest.mark.parametrize("old, new", [
    ("pm_deg=52.25", "pm_deg=52,25"),
    ("iq_ua=4.2", "iq_ua=4.2x"),
    ("error_pct=0.9", "error_pct=.."),
])
def test_garbled_figure_is_never_a_pass(tmp_path, old, new):
    record = copied(tmp_path, "crossings_record.txt")
    record.write_text(record.read_text().replace(old, new))
    assert summarize.main(["crossings", str(record)]) == 1
    assert new not in table_rows(record)


@pytest.mark.parametrize("text", [
    "",
    "# Generated by tools/record.py; each block is one command and what it printed.\n",
    "# Generated by tools/record.py\n\n## signoff sim records/crossings.toml iq --corner tt-sf\niq tt-sf: iq_ua=4.2\n",
    "some other file\n## signoff sim records/crossings.toml iq --corner tt-sf\nexit status 0\niq tt-sf: iq_ua=4.2\n",
])
def test_unreadable_record_fails(tmp_path, text):
    record = tmp_path / "crossings.txt"
    record.write_text(text)
    assert failed(summarize.main, ["crossings", str(record)])
    assert record.read_text() == text


def test_missing_record_fails(tmp_path):
    assert failed(summarize.main, ["crossings", str(tmp_path / "absent.txt")])


# Trim, known answers

@pytest.fixture
def trim_record(tmp_path):
    return copied(tmp_path, "trim_record.txt"), tmp_path


def trim_head(record):
    return record.read_text().split(summarize.RECORD_HEAD)[0]


def test_trim_statistics(trim_record):
    record, _ = trim_record
    assert summarize.main(["trim", str(record), str(CASES / "trim_samples")]) == 0
    head = trim_head(record)
    # untrimmed 0.5, 1.5, 2.5 and -0.5 %: mean 1, sample sigma sqrt(5/3)
    assert "| Untrimmed error, mean | 1.0000 % |" in head
    assert "| Untrimmed error, sigma | 1.2910 % |" in head
    assert "| Samples with figures | 4 of 4 |" in head
    assert "| Codes used | 14 to 19 |" in head
    assert "| Code | 14 | 16 | 19 |" in head
    assert "| Samples | 1 | 2 | 1 |" in head
    assert "| Worst trimmed error | 3.4000 mV, sample 2 |" in head
    assert "| Samples beyond reach | 1 (3) |" in head


# Trim, failures

def test_missing_sample_fails(trim_record):
    record, _ = trim_record
    record.write_text(record.read_text().replace("--samples 4", "--samples 5"))
    assert summarize.main(["trim", str(record), str(CASES / "trim_samples")]) == 1
    head = trim_head(record)
    assert "| Samples with figures | 4 of 5 |" in head
    assert "- sample 5: no complete figures" in head


@pytest.mark.parametrize("old, new", [
    ("code = 16", "code = sixteen"),
    ("code = 16", "code = 16.5"),
    ("in_reach = 1", "in_reach = 2"),
    ("error_mv = 3.4000", ""),
])
def test_garbled_sample_fails(trim_record, old, new):
    record, tmp_path = trim_record
    samples = tmp_path / "samples"
    shutil.copytree(CASES / "trim_samples", samples)
    log = samples / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    assert summarize.main(["trim", str(record), str(samples)]) == 1
    head = trim_head(record)
    assert "- sample 2: no complete figures" in head
    assert "3.4000 mV" not in head


def test_trim_without_samples_fails(trim_record):
    record, tmp_path = trim_record
    text = record.read_text()
    assert failed(summarize.main, ["trim", str(record), str(tmp_path / "absent")])
    record.write_text(text.replace(" --samples 4", ""))
    assert failed(summarize.main, ["trim", str(record), str(CASES / "trim_samples")])
