"""Run OpenSTA (`sta`) and Yosys on a script; a log line with an error or warning is an error.

Scripts are rendered from templates under `templates/` (placeholders `{{name}}`, as for decks).
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..errors import VewireError
from ..spice.deck import render as _render

TEMPLATES = Path(__file__).parent / "templates"
_STA_BAD = re.compile(r"^.*\b(?:Warning|Error)\b.*$", re.M)
_YOSYS_BAD = re.compile(r"^(?:ERROR|Warning).*$", re.M)


def render(template, **values):
    """Fill a Tcl/Yosys template under vewire/sta/templates."""
    path = TEMPLATES / template
    return _render(path.read_text() if path.is_file() else template, **values)


def _script(text, folder, name):
    folder = Path(folder or tempfile.mkdtemp(prefix="vewire-sta-"))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def sta(tcl, folder=None, allow=(), timeout=600):
    """Run `sta -exit` on Tcl text; returns the log. Any Warning/Error line not matching a
    pattern in `allow` raises VewireError naming the script."""
    path = _script(tcl, folder, "run.tcl")
    try:
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", path.name], cwd=path.parent,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise VewireError(path, f"sta did not finish in {timeout} s") from None
    log = p.stdout + p.stderr
    (path.parent / "sta.log").write_text(log)
    bad = [ln for ln in _STA_BAD.findall(log) if not any(re.search(a, ln) for a in allow)]
    if p.returncode != 0 or bad:
        raise VewireError(path, f"sta: {bad[0].strip() if bad else f'exit {p.returncode}'}")
    return log


def yosys(script, folder=None, timeout=600):
    """Run `yosys -q -s` on script text with a short writable TMPDIR (abc needs it); returns the log."""
    path = _script(script, folder, "run.ys")
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    try:
        p = subprocess.run(["yosys", "-s", path.name], cwd=path.parent, capture_output=True, text=True,
                           timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise VewireError(path, f"yosys did not finish in {timeout} s") from None
    log = p.stdout + p.stderr
    (path.parent / "yosys.log").write_text(log)
    bad = _YOSYS_BAD.findall(log)
    if p.returncode != 0 or bad:
        raise VewireError(path, f"yosys: {bad[0].strip() if bad else f'exit {p.returncode}'}")
    return log
