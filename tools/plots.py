#!/usr/bin/env python3
"""Draw the datasheet curves of records/ as small PNGs.

    python3 tools/plots.py records/curve_NAME.txt [...] --out doc
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
from curves import RecordError, read_table  # noqa: E402
from provenance import COMMIT, core_label  # noqa: E402

WIDTH_IN, DPI = 6.0, 100
UNITS = {"v": "V", "mv": "mV", "uv": "uV", "a": "A", "ma": "mA", "ua": "uA", "na": "nA", "db": "dB",
         "deg": "deg", "pct": "%", "hz": "Hz", "c": "C", "ohm": "ohm", "vrthz": "V/sqrt(Hz)",
         "nvrthz": "nV/sqrt(Hz)", "uvrthz": "uV/sqrt(Hz)"}
SCALES = {"time": "s", "frequency": "Hz", "temp": "C"}
SIGNALS = {"vin": "VIN", "vout": "VOUT", "iq": "IQ", "psrr": "PSRR"}

# Tables that want more than the defaults: title, and columns that are the same in every block
STYLES = {
    "curve_startup": {"shared": ["vin_v"]},
    "curve_vout_temp": {"title": "VOUT over temperature, untrimmed at code 16, 1 mA"},
}


def unit_of(name):
    if name in SCALES:
        return SCALES[name]
    suffix = name.rsplit("_", 1)[-1].lower() if "_" in name else ""
    return UNITS.get(suffix, "")


def label_of(name):
    unit = unit_of(name)
    base = name if name in SCALES else name.rsplit("_", 1)[0] if unit else name
    words = [SIGNALS.get(word, word) for word in base.split("_")]
    return " ".join(words) + (f" ({unit})" if unit else "")


def short_label(name):
    return label_of(name).split(" (")[0]


def header_value(header, key):
    for line in header:
        if line.startswith(key):
            return line[len(key):].strip()
    return ""


def common_words(labels):
    """Words that every block label shares go to the title, the rest to the legend."""
    sets = [set(label.split()) for label in labels]
    common = set.intersection(*sets) if len(labels) > 1 else set()
    return [word for word in labels[0].split() if word in common]


def plot(table, out):
    header, blocks = read_table(table)
    made = COMMIT.search(header[0])
    if not made:
        raise RecordError(f"{table}: the first header line names no commit")
    name = Path(table).stem
    style = STYLES.get(name, {})
    columns = blocks[0][1]
    if any(block[1] != columns for block in blocks):
        raise RecordError(f"{table}: blocks with different columns")
    scale, values = columns[0], columns[1:]

    # One panel for each unit, one colour for each block, one line style for each column
    panels = {}
    for column in values:
        panels.setdefault(unit_of(column), []).append(column)
    figure, axes = plt.subplots(len(panels), 1, sharex=True, squeeze=False,
                                figsize=(WIDTH_IN, 2.0 + 1.6 * len(panels)), dpi=DPI)
    axes = axes[:, 0]

    x_factor, x_label = 1.0, label_of(scale)
    largest = max(abs(row[0]) for _, _, rows in blocks for row in rows)
    if scale == "time" and largest < 1e-2:
        x_factor, x_label = 1e6, "time (us)"
    elif scale == "time" and largest < 10:
        x_factor, x_label = 1e3, "time (ms)"
    log_x = scale == "frequency"

    common = common_words([label for label, _, _ in blocks])
    shared = style.get("shared", [])
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, (unit, names) in zip(axes, panels.items()):
        for index, (label, _, rows) in enumerate(blocks):
            legend = " ".join(word for word in label.split() if word not in common) or label
            x = [row[0] * x_factor for row in rows]
            own = [column for column in names if column not in shared]
            for column in names:
                y = [row[columns.index(column)] for row in rows]
                if column in shared:
                    if index == 0:
                        axis.plot(x, y, color="0.3", linestyle=":", linewidth=1.2, label=short_label(column))
                    continue
                suffix = f" {short_label(column)}" if len(own) > 1 else ""
                axis.plot(x, y, color=colours[index % len(colours)], linewidth=1.2,
                          linestyle=["-", "--", "-.", ":"][own.index(column) % 4], label=legend + suffix,
                          marker="o" if len(rows) < 20 else None, markersize=3)
        axis.set_ylabel(label_of(names[0]) if len(names) == 1 else unit)
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
        ys = [row[columns.index(column)] for _, _, rows in blocks for row in rows for column in names]
        if unit not in ("dB", "deg") and min(ys) > 0 and max(ys) / min(ys) > 100:
            axis.set_yscale("log")
        if log_x:
            axis.set_xscale("log")
        axis.legend(fontsize=7, loc="best")
        axis.tick_params(labelsize=8)
    axes[-1].set_xlabel(x_label)

    title = style.get("title") or re.sub(r"^LDO ", "", header_value(header, "Bench ").split(": ", 1)[-1])
    title = title[:1].upper() + title[1:]
    if common:
        title += f" ({' '.join(common)})"
    axes[0].set_title(title, fontsize=9)
    core = core_label(header_value(header, "Core:"))
    figure.text(0.99, 0.01, f"generated by tools/plots.py from records/{Path(table).name}, commit {made[1]}, {core}",
                fontsize=6, color="0.4", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    target = Path(out) / f"{name}.png"
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    return target


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        for table in args.tables:
            target = plot(table, args.out)
            print(f"plots: {target}, {target.stat().st_size // 1024} kB")
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
