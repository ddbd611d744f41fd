"""Batch ngspice runs, each in a folder of its own, with every error line treated as a failure."""

import re
import subprocess

FAILURE = re.compile(r"(?i)\berror\b|aborted|singular matrix|timestep too small|no convergence|not found|transient op")


class SimulationError(RuntimeError):
    pass


def start(folder, title, body, includes=(), osdi=None):
    """Write the deck and start ngspice on it in the background."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [title]
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines += [f'.include "{path}"' for path in includes]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
    return folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                    stderr=subprocess.PIPE, text=True)


def finish(run):
    """What the run printed, once it has ended without an error."""
    folder, process = run
    stdout, stderr = process.communicate()
    (folder / "run.log").write_text(stdout + stderr)
    failed = [line for line in (stdout + stderr).splitlines()
              if FAILURE.search(line) and not line.startswith("Circuit:")]
    if process.returncode or failed:
        raise SimulationError(f"{folder.name}: ngspice failed: {failed[:2] or process.returncode}")
    return stdout


def stop(runs):
    """End the runs that are still going."""
    for _, process in runs:
        if process.poll() is None:
            process.kill()
            process.wait()


def simulate(folder, title, body, includes=(), osdi=None):
    return finish(start(folder, title, body, includes, osdi))
