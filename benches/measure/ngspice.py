"""Batch ngspice runs of composed decks, and the figures that they print."""
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"no such vector|Unable to open", re.M)
# A measure over a window prints "from= ... to= ..." after its value.
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(?=\s|$)", re.M)


def run(folder, name, text, minutes, label=None):
    """Write NAME.sp into folder, run it, keep NAME.log; a failed run raises ValueError, named by label."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"ngspice exited with {done.returncode}"
        raise ValueError(f"{label or name}: {reason}; see {folder / f'{name}.log'}")
    return log


def figures(log):
    """Every 'name = number' line of a log, the last one winning."""
    return {match[1]: float(match[2]) for match in FIGURE.finditer(log)}
