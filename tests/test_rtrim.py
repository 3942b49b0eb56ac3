"""Trim resistor rtrim on ngspice at tt and cold."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "rtrim.spice"
DECK = ROOT / "tests" / "cases" / "rtrim_codes.sp"
PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"

BITS = 5
CODES = 1 << BITS
R_ZERO = 3720.0
R_STEP = 80.0
R_TOLERANCE = 0.01
RON_MAX = 25.0
CAP_MAX = 15e-15
V_ACROSS = 0.2

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 1.2},
    "cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -40, "vdd": 1.08},
}

NUMBER = r"[-+0-9.eE]+"
CODE_LINE = re.compile(rf"^code (\d+) i ({NUMBER}) dv((?: {NUMBER}){{{BITS}}})\s*$")
REF_LINE = re.compile(rf"^ref ({NUMBER})\s*$")
CAP_LINE = re.compile(rf"^cap ({NUMBER}) g ({NUMBER})\s*$")


def expected(code, scale=1.0):
    return scale * (R_ZERO + code * R_STEP)


def check_ngspice():
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is not on PATH")
    version = subprocess.run([binary, "-v"], capture_output=True, text=True, timeout=30).stdout
    if "ngspice-45" not in version:
        pytest.fail(f"ngspice 45 is required, found: {version.strip()[:200]}")
    return binary


def simulate(binary, corner, folder):
    settings = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(DECK, folder / DECK.name)
    (folder / "corner.inc").write_text(
        f".lib cornerMOSlv.lib {settings['mos']}\n"
        f".lib cornerRES.lib {settings['res']}\n"
        f".lib cornerCAP.lib {settings['cap']}\n"
        f".temp {settings['temp']}\n"
        f".param vsup={settings['vdd']}\n"
        ".csparam vsup=vsup\n"
    )
    (folder / "dut.inc").write_text(f'.include "{NETLIST}"\n')

    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(
            [binary, "-b", DECK.name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=60,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice at {corner} did not finish within 60 s")
    output = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(output)
    tail = "\n".join(output.splitlines()[-30:])

    if run.returncode != 0:
        pytest.fail(f"ngspice at {corner} exited with {run.returncode}:\n{tail}")
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        pytest.fail(f"ngspice at {corner} reported errors:\n" + "\n".join(errors[:10]))

    # every figure must appear exactly once
    reference, capacitance = [], []
    current, drops = {}, {}
    for line in output.splitlines():
        if match := CODE_LINE.match(line):
            code = int(match.group(1))
            if code in current:
                pytest.fail(f"code {code} printed twice at {corner}")
            current[code] = float(match.group(2))
            drops[code] = [float(value) for value in match.group(3).split()]
        elif match := REF_LINE.match(line):
            reference.append(float(match.group(1)))
        elif match := CAP_LINE.match(line):
            capacitance.append((float(match.group(1)), float(match.group(2))))
        elif line.startswith(("code", "ref", "cap")):
            pytest.fail(f"unparsed line at {corner}: {line!r}")

    missing = sorted(set(range(CODES)) - set(current))
    if missing:
        pytest.fail(f"no operating point at {corner} for codes {missing}:\n{tail}")
    if len(reference) != 1 or len(capacitance) != 1:
        pytest.fail(f"reference or capacitance line missing at {corner}:\n{tail}")
    if any(value <= 0 for value in current.values()) or reference[0] <= 0:
        pytest.fail(f"non-positive current or reference at {corner}")

    return {
        "resistance": {code: V_ACROSS / current[code] for code in range(CODES)},
        "current": current,
        "drops": drops,
        "reference": reference[0],
        "capacitance": capacitance[0][0],
    }


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing, run `make netlists` first")
    if not SPICEINIT.is_file():
        pytest.fail(f"kit .spiceinit not found at {SPICEINIT}")
    binary = check_ngspice()
    base = tmp_path_factory.mktemp("rtrim")
    return {corner: simulate(binary, corner, base / corner) for corner in CORNERS}


def test_resistance_tt(results):
    resistance = results["tt"]["resistance"]
    for code in (0, 16, 31):
        target = expected(code)
        error = resistance[code] / target - 1
        print(f"tt   R({code:2d}) = {resistance[code]:7.1f} ohm, target {target:7.1f}, {100 * error:+.2f} %")
        assert abs(error) < R_TOLERANCE, f"R({code}) at tt is {resistance[code]:.1f} ohm, target {target:.1f}"


def test_resistance_cold(results):
    # expected scaling comes from a plain w=1u l=10u rppd run beside the cell
    scale = results["cold"]["reference"] / results["tt"]["reference"]
    resistance = results["cold"]["resistance"]
    print(f"cold rppd scaling {scale:.4f}")
    for code in (0, 16, 31):
        target = expected(code, scale)
        error = resistance[code] / target - 1
        print(f"cold R({code:2d}) = {resistance[code]:7.1f} ohm, target {target:7.1f}, {100 * error:+.2f} %")
        assert abs(error) < R_TOLERANCE, f"R({code}) at cold is {resistance[code]:.1f} ohm, target {target:.1f}"


@pytest.mark.parametrize("corner", ["tt", "cold"])
def test_monotonic(results, corner):
    resistance = results[corner]["resistance"]
    steps = [resistance[code + 1] - resistance[code] for code in range(CODES - 1)]
    print(f"{corner} steps {min(steps):.1f} to {max(steps):.1f} ohm")
    falling = [code for code, step in enumerate(steps) if step <= 0]
    assert not falling, f"R does not rise from code {falling} at {corner}"


def test_switch_on_resistance_cold(results):
    # Each switch is read with every other segment in, which lifts its source as high as it goes at DC.
    # The segment is taken from code 31 and removed from the parallel pair.
    cold = results["cold"]
    full = CODES - 1
    for bit in range(BITS):
        code = full - (1 << bit)
        segment = cold["drops"][full][bit] / cold["current"][full]
        pair = cold["drops"][code][bit] / cold["current"][code]
        assert 0 < pair < segment, f"bit {bit}: switch drop {pair:.2f} ohm is not below its segment {segment:.1f} ohm"
        on_resistance = 1 / (1 / pair - 1 / segment)
        print(f"cold Ron{bit} = {on_resistance:5.1f} ohm at code {code}, segment {segment:.1f} ohm")
        assert on_resistance < RON_MAX, f"switch {bit} has {on_resistance:.1f} ohm at cold"


@pytest.mark.parametrize("corner", ["tt", "cold"])
def test_xp_capacitance(results, corner):
    capacitance = results[corner]["capacitance"]
    print(f"{corner} C(xp) at code 16 = {capacitance * 1e15:.2f} fF")
    assert 0 < capacitance < CAP_MAX, f"C(xp) at {corner} is {capacitance * 1e15:.2f} fF"
