"""Leaf cell typesetter, checked through xschem."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "typeset.py"
CASES = ROOT / "tests" / "cases"

MIRROR_LINES = {
    ".subckt typeset_mirror iin iout vss",
    "XM1 iin iin vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1",
    "XM2 iout iin src vss sg13_lv_nmos w=2u l=1u ng=2 m=1",
    "XR1 src vss sub! rppd w=1u l=4u m=1 b=0",
    "XC1 iin vss cap_cmim w=5u l=5u m=1",
    ".ends",
    ".GLOBAL sub!",
}


def typeset(cells, folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(cells), str(folder)],
        capture_output=True, text=True, timeout=60, cwd=ROOT,
    )


def test_mirror_netlist(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    result = typeset(CASES / "typeset_mirror.cells", tmp_path)
    assert result.returncode == 0, result.stderr
    notice = "typed out by xschem/typeset.py from tests/cases/typeset_mirror.cells, do not edit"
    for suffix in (".sch", ".sym"):
        assert notice in (tmp_path / f"typeset_mirror{suffix}").read_text().splitlines()[1]

    # xschem wants a ~/.xschem folder, so it gets its own home
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(tmp_path), "--netlist_filename", "typeset_mirror.spice",
         str(tmp_path / "typeset_mirror.sch")],
        capture_output=True, text=True, timeout=120, cwd=ROOT, env=environment,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "error" not in log.lower(), log
    netlist = tmp_path / "typeset_mirror.spice"
    assert netlist.is_file(), log
    lines = {
        line.strip() for line in netlist.read_text().splitlines()
        if line.strip() and not line.startswith("*")
    }
    assert lines == MIRROR_LINES


def test_garbled_list_fails(tmp_path):
    result = typeset(CASES / "typeset_garbled.cells", tmp_path)
    assert result.returncode != 0
    assert "unknown device type 'Q'" in result.stderr
    assert "M1: missing l=" in result.stderr
    assert not list(tmp_path.iterdir())
