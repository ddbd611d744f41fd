"""The commit and the core that every table under records/ names at its head."""

import re
import subprocess
from pathlib import Path

CORE_CELLS = ("ldo_bgea", "ldo_buffer")
OWN_FILES = "records/"
VALUED = {"-D", "-j", "--out", "--corner", "--samples", "--at", "--seed"}
COMMIT = re.compile(r"\bon commit ([0-9a-f]{4,40})\b")

# signoff sim ends with this line; "and N more" stands for names it left out
NOT_A_SIGNOFF = re.compile(r"^Not a sign-off\.(?: Schematic of (.+?)(?: and (\d+) more)?;)? runs in (\S+)\s*$")

EXTRACTED = "ldo_bgea and ldo_buffer simulated from the extracted layout"
SCHEMATIC = "ldo_bgea and ldo_buffer simulated from their schematics"
UNKNOWN = "cannot tell whether ldo_bgea and ldo_buffer were simulated from the extracted layout or from their schematics"


class ProvenanceError(Exception):
    pass


# Commit

def git(*words):
    try:
        run = subprocess.run(["git", *words], capture_output=True, text=True)
    except OSError as error:
        raise ProvenanceError(f"git: {error}")
    if run.returncode:
        raise ProvenanceError(f"git {' '.join(words)}: {run.stderr.strip() or f'exit status {run.returncode}'}")
    return run.stdout


def commit():
    return git("rev-parse", "--short", "HEAD").strip()


def changed_files():
    """Tracked files with uncommitted changes, staged or not, outside records/ (paths from the top)."""
    entries = git("status", "--porcelain=v1", "-z", "--untracked-files=no").split("\0")
    changed, index = [], 0
    while index < len(entries):
        entry = entries[index]
        index += 1
        if not entry:
            continue
        changed.append(entry[3:])

        # A rename or copy is followed by its old path
        if entry[0] in "RC":
            changed.append(entries[index])
            index += 1
    return sorted({path for path in changed if not path.startswith(OWN_FILES)})


def clean_commit():
    """HEAD's short hash, where every tracked file outside records/ is as committed."""
    changed = changed_files()
    if changed:
        shown = ", ".join(changed[:5]) + (f" and {len(changed) - 5} more" if len(changed) > 5 else "")
        raise ProvenanceError(f"uncommitted changes outside {OWN_FILES} ({shown}); "
                              "commit them first, because a record must describe a commit")
    return commit()


def commit_of(text, where):
    match = COMMIT.search(text.split("\n## ", 1)[0])
    if not match:
        raise ProvenanceError(f"{where} names no commit at its head; make it again with tools/record.py")
    return match[1]


# Core

def bench_of(command):
    """The first bench of a signoff sim command: the first word after the configuration that is no option or value."""
    words = command.split()
    start = next((index + 1 for index, word in enumerate(words) if word.endswith(".toml")), len(words))
    rest = iter(words[start:])
    for word in rest:
        if not word.startswith("-"):
            return word
        if word in VALUED:
            next(rest, None)
    return ""


def definitions(path):
    """The nets and cells named on the instance lines of each subcircuit of a netlist, from its first
    definition. ngspice keeps the first definition of a subcircuit and ignores the later ones."""
    cells, current = {}, None
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = None if words[1] in cells else cells.setdefault(words[1], set())
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.update(word for word in words[1:] if "=" not in word)
    return cells


def core_kinds(cells):
    """Each core cell as "extracted" or "schematic", from the definitions of a run netlist.

    The extracted ldo_core is flat, while the schematic one instantiates ldo_bgea and ldo_buffer, and a
    block bench holds the schematic cell alone. A flat ldo_core ahead of the schematic cells (as in the
    cells file of a command bench such as trim or model) still means the extracted core."""
    if "ldo_core" in cells and not cells["ldo_core"] & set(CORE_CELLS):
        return {cell: "extracted" for cell in CORE_CELLS}
    return {cell: "schematic" for cell in CORE_CELLS if cell in cells}


def core_of_netlist(path):
    """Each core cell in the netlist of a run, as "extracted" or "schematic"."""
    return core_kinds(definitions(path))


def schematic_ignored(cells):
    """Whether a netlist carries the schematic core cells behind a flat ldo_core, which ngspice then ignores."""
    return core_kinds(cells) == {cell: "extracted" for cell in CORE_CELLS} and any(cell in cells for cell in CORE_CELLS)


def describe(kinds):
    """The words after "Core: " for a mapping of core cells to "extracted" or "schematic"."""
    if kinds == {cell: "extracted" for cell in CORE_CELLS}:
        return EXTRACTED
    if kinds == {cell: "schematic" for cell in CORE_CELLS}:
        return SCHEMATIC
    if not kinds:
        return "ldo_bgea and ldo_buffer not simulated"
    words = [f"{cell} simulated from its schematic" if kinds[cell] == "schematic" else
             f"{cell} simulated from the extracted layout" for cell in CORE_CELLS if cell in kinds]
    words += [f"{cell} not simulated" for cell in CORE_CELLS if cell not in kinds]
    return ", ".join(words)


def unknown(reason):
    return f"{UNKNOWN} ({reason})"


def core_of_output(stdout):
    """What a signoff sim command simulated the core from, by its run netlists and its last line."""
    lines = [match for line in stdout.splitlines() if (match := NOT_A_SIGNOFF.match(line))]
    if not lines:
        return unknown("signoff printed no 'Not a sign-off' line")
    listed, more, folder = lines[-1].groups()
    named = {name.strip() for name in (listed or "").split(",")}

    netlists = sorted(Path(folder).glob("*/*/cells.spice"))
    if not netlists:
        return unknown(f"no run netlists under {folder}")
    parsed = {netlist: definitions(netlist) for netlist in netlists}
    found = {}
    for netlist, cells in parsed.items():
        found.setdefault(describe(core_kinds(cells)), []).append(netlist)
    if len(found) > 1:
        return "mixed, " + "; ".join(f"{words} in {', '.join(f'{path.parts[-3]}/{path.parts[-2]}' for path in paths)}"
                                     for words, paths in found.items())
    kinds = core_kinds(parsed[netlists[0]])

    # The runs' netlists and signoff's list of schematic cells must agree. A command bench reads its netlist
    # itself, and signoff lists every cell of it as schematic even where the cells file leads with the
    # extracted ldo_core and the schematic cells behind it are ignored, so there the netlists decide.
    if all(schematic_ignored(cells) for cells in parsed.values()):
        return describe(kinds)
    implied = set(CORE_CELLS) if "ldo_core" in named else named & set(CORE_CELLS)
    for cell in CORE_CELLS:
        kind = kinds.get(cell, "not simulated")
        if cell in implied and kind != "schematic":
            return unknown(f"signoff lists {cell} among the schematics, and the run netlists give it {kind}")
        if cell not in implied and kind == "schematic" and not more:
            return unknown(f"the run netlists give {cell} from its schematic, and signoff does not list it")
    return describe(kinds)


def core_summary(cores):
    """One "Core: ..." line over (command, description) pairs, naming the benches where they differ."""
    benches = {}
    for command, words in cores:
        benches.setdefault(words, []).append(bench_of(command) or command)
    if len(benches) == 1:
        return f"Core: {next(iter(benches))} in every command"
    return "Core: mixed, " + "; ".join(f"{words} in {', '.join(dict.fromkeys(names))}" for words, names in benches.items())


def core_label(line):
    """A short name of the core for a figure's footnote, from a "Core: ..." line."""
    words = line.removeprefix("Core:").strip()
    if words.startswith(EXTRACTED):
        return "extracted core"
    if words.startswith(SCHEMATIC):
        return "schematic core"
    return "core mixed or not known"
