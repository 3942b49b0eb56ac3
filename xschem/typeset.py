#!/usr/bin/env python3
"""Type out a leaf cell's xschem schematic and symbol from its device list.

Usage: python3 xschem/typeset.py xschem/cells/CELL.cells xschem/
"""

import math
import os
import re
import sys
from pathlib import Path

SCRIPT = "xschem/typeset.py"
PROJECT = Path(__file__).resolve().parents[1]
VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2"
KIT_LIBRARY = "sg13g2_pr"

# device kinds by the first letter of the instance name
KINDS = {
    "M": {
        "nodes": ("d", "g", "s", "b"),
        "types": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
        "pins": ("D", "G", "S", "B"),
        "params": {"w": None, "l": None, "ng": "1"},
    },
    "R": {
        "nodes": ("plus", "minus"),
        "types": {"rppd": "rppd"},
        "pins": ("P", "M"),
        "params": {"w": None, "l": None, "b": "0"},
    },
    "C": {
        "nodes": ("top", "bottom"),
        "types": {"cmim": "cap_cmim"},
        "pins": ("c0", "c1"),
        "params": {"w": None, "l": None},
    },
}
KNOWN_TYPES = "M (nmos, pmos), R (rppd), C (cmim)"
USES_SUB = {"rppd"}

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
NUMBER = re.compile(r"^(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?$", re.IGNORECASE)
INTEGER = re.compile(r"^\d+$")

# drawing grid, in xschem units
CHAR = 40  # width of one character at text size 1, a generous estimate
TITLE_SIZE = 0.3
NOTE_SIZE = 0.2
LABEL_SIZE = 0.33
NOTE_PITCH = 30
REASON_PITCH = 20
COLUMN = 420
COLUMNS = 4
GAP = 40
BELOW = 80


class CellError(Exception):
    pass


def text_width(text, size):
    return len(text) * CHAR * size


def up20(value):
    return int(math.ceil(value / 20.0)) * 20


def number(value):
    value = round(value, 6)
    return str(int(value)) if value == int(value) else repr(value)


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


# kit symbols

def kit_folder():
    # The kit is fixed, as in xschemrc, so a PDK variable left over from another kit is ignored.
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "xschem" / KIT_LIBRARY


def read_kit_pins(symbol):
    path = kit_folder() / f"{symbol}.sym"
    if not path.is_file():
        raise CellError(f"kit symbol {path} not found (check PDK_ROOT)")
    pins = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0] == "B" and fields[1] == "5":
            match = re.search(r"\bname=([^\s}]+)", line)
            if match:
                x1, y1, x2, y2 = (float(value) for value in fields[2:6])
                pins[match.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def read_kit():
    kit = {}
    for kind in KINDS.values():
        for symbol in kind["types"].values():
            pins = read_kit_pins(symbol)
            missing = [pin for pin in kind["pins"] if pin not in pins]
            if missing:
                raise CellError(f"kit symbol {symbol}.sym has no pin {', '.join(missing)}")
            kit[symbol] = pins
    return kit


# device list
#
#   .cell NAME                                   first line, NAME is the file name
#   .pins p1 p2 ...                              .subckt and symbol port order
#   * title                                      new row of devices ("*" alone: no title)
#   *! note                                      small text beside the current row
#   MNAME d g s b nmos|pmos w=.. l=.. [ng=..]    ; reason
#   RNAME plus minus rppd w=.. l=.. [b=..]       ; reason
#   CNAME top bottom cmim w=.. l=..              ; reason
#   ; more reason                                next line of the reason above
#
# Every device is m=1, a repeated device is a repeated line. Lines before the first
# title form an untitled first row. Blank lines are ignored.

def parse(path):
    text = Path(path).read_text()
    errors, warnings = [], []
    cell, pins = None, None
    rows = [{"title": None, "notes": [], "devices": []}]
    names = {}
    seen_item = False
    last_device = None

    def error(line_number, message):
        errors.append(f"{path}:{line_number}: error: {message}")

    meaningful = 0
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        meaningful += 1

        if meaningful == 1:
            fields = line.split()
            if fields[0] != ".cell" or len(fields) != 2:
                error(line_number, "the first line must be `.cell NAME`")
                break
            cell = fields[1]
            if not NAME.match(cell):
                error(line_number, f"bad cell name {cell!r}")
            elif cell != Path(path).stem:
                error(line_number, f"cell {cell!r} does not match the file name {Path(path).name}")
            continue

        if line.startswith("."):
            fields = line.split()
            if fields[0] == ".pins" and pins is None and not seen_item:
                pins = fields[1:]
                if not pins:
                    error(line_number, ".pins lists no port")
                lowered = set()
                for pin in pins:
                    if not NET.match(pin):
                        error(line_number, f"bad port name {pin!r}")
                    if pin.lower() in lowered:
                        error(line_number, f"port {pin!r} is listed twice")
                    lowered.add(pin.lower())
            elif fields[0] == ".pins":
                error(line_number, "only one `.pins` line, right after `.cell`")
            else:
                error(line_number, f"unknown directive {fields[0]!r}")
            continue
        if pins is None:
            error(line_number, "`.pins` must follow `.cell` before anything else")
            pins = []
        seen_item = True

        if line.startswith(";"):
            more = line[1:].strip()
            if last_device is None:
                error(line_number, "a reason line must follow a device line")
            elif not more:
                error(line_number, "empty reason line")
            else:
                last_device["reason"].append(more)
            continue
        last_device = None

        if line.startswith("*!"):
            note = line[2:].strip()
            if not note:
                error(line_number, "empty note")
            rows[-1]["notes"].append(note)
            continue
        if line.startswith("*"):
            title = line[1:].strip() or None
            if rows[-1]["devices"] or rows[-1]["notes"] or rows[-1]["title"]:
                rows.append({"title": title, "notes": [], "devices": []})
            else:
                rows[-1]["title"] = title
            continue

        device = parse_device(line, line_number, error)
        if device is None:
            continue
        key = device["name"].lower()
        if key in names:
            error(line_number, f"duplicate instance name {device['name']} (first on line {names[key]})")
            continue
        names[key] = line_number
        device["line"] = line_number
        rows[-1]["devices"].append(device)
        last_device = device

    if cell is None and not errors:
        errors.append(f"{path}: error: empty file, expected `.cell NAME`")
    if pins is None and not errors:
        errors.append(f"{path}: error: no `.pins` line")
    if errors:
        raise CellError("\n".join(errors))

    # connectivity
    count, first = {}, {}
    for row in rows:
        for device in row["devices"]:
            for net in device["nets"]:
                count[net] = count.get(net, 0) + 1
                first.setdefault(net, device)
    lowered_pins = {pin.lower() for pin in pins}
    for pin in pins:
        if pin not in count:
            errors.append(f"{path}: error: port {pin} is not used by any device")
    for net, uses in count.items():
        if net not in pins and net.lower() in lowered_pins:
            errors.append(f"{path}: error: net {net} differs from a port only in case")
        elif uses == 1 and net not in pins:
            device = first[net]
            warnings.append(
                f"{path}:{device['line']}: warning: net {net} appears only on one pin "
                f"({device['name']}) and is not a port"
            )
    if not count:
        errors.append(f"{path}: error: no device")
    if errors:
        raise CellError("\n".join(errors + warnings))
    rows = [row for row in rows if row["title"] or row["notes"] or row["devices"]]
    return {"cell": cell, "pins": pins, "rows": rows, "warnings": warnings}


def parse_device(line, line_number, error):
    spec, _, reason = line.partition(";")
    fields = spec.split()
    name = fields[0]
    if not NAME.match(name):
        error(line_number, f"bad instance name {name!r}")
        return None
    kind = KINDS.get(name[0].upper())
    if kind is None:
        error(line_number, f"unknown device type {name[0]!r} of {name}, known: {KNOWN_TYPES}")
        return None
    count = len(kind["nodes"])
    if len(fields) < count + 2:
        error(line_number, f"{name} needs {count} nodes ({' '.join(kind['nodes'])}) and a type")
        return None
    nets = fields[1 : count + 1]
    for net in nets:
        if not NET.match(net):
            error(line_number, f"{name}: bad net name {net!r}")
            return None
    device_type = fields[count + 1]
    if device_type not in kind["types"]:
        allowed = ", ".join(kind["types"])
        error(line_number, f"unknown device type {device_type!r} for {name}, expected {allowed}")
        return None

    params, ok = {}, True
    for field in fields[count + 2 :]:
        key, equal, value = field.partition("=")
        key = key.lower()
        if not equal or not value:
            error(line_number, f"{name}: expected key=value, got {field!r}")
            ok = False
        elif key == "m":
            if value != "1":
                error(line_number, f"{name}: m={value}, devices are always m=1, repeat the line instead")
                ok = False
        elif key not in kind["params"]:
            error(line_number, f"{name}: unknown parameter {key!r} for {device_type}")
            ok = False
        elif key in params:
            error(line_number, f"{name}: {key} given twice")
            ok = False
        elif key in ("ng", "b") and (not INTEGER.match(value) or key == "ng" and int(value) == 0):
            error(line_number, f"{name}: {key}={value} is not a valid count")
            ok = False
        elif key in ("w", "l") and not NUMBER.match(value):
            error(line_number, f"{name}: {key}={value} is not a number")
            ok = False
        else:
            params[key] = value
    for key, default in kind["params"].items():
        if key not in params:
            if default is None:
                error(line_number, f"{name}: missing {key}=")
                ok = False
            else:
                params[key] = default
    if not ok:
        return None

    return {
        "name": name,
        "kind": kind,
        "type": device_type,
        "symbol": kind["types"][device_type],
        "nets": nets,
        "params": params,
        "reason": [reason.strip()] if reason.strip() else [],
    }


# schematic

def properties(device):
    p = device["params"]
    name = device["name"]
    if device["type"] in ("nmos", "pmos"):
        return f"name={name} l={p['l']} w={p['w']} ng={p['ng']} m=1 model={device['symbol']} spiceprefix=X"
    if device["type"] == "rppd":
        return f"name={name} w={p['w']} l={p['l']} model=rppd body=sub! spiceprefix=X b={p['b']} m=1"
    if device["type"] == "cmim":
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"
    raise AssertionError(device["type"])


def label_length(net):
    return 7.5 + text_width(net, LABEL_SIZE)


def size(device, kit):
    """Room left and right of the device origin, and above it."""
    pins = kit[device["symbol"]]
    left, right = 40.0, 160.0
    for pin, net in zip(device["kind"]["pins"], device["nets"]):
        x, _ = pins[pin]
        if x < 0:
            left = max(left, -x + label_length(net))
        else:
            right = max(right, x + label_length(net))
    for line in device["reason"]:
        right = max(right, 60 + text_width(line, NOTE_SIZE))
    above = 80 + REASON_PITCH * max(0, len(device["reason"]) - 1)
    return up20(left), up20(right + GAP), above


def place(devices, kit, margin):
    """Devices on a grid of COLUMN wide columns, as lines of (device, x, above)."""
    lines = [[]] if devices else []
    column, widest = 0, 0
    for device in devices:
        _, right, above = size(device, kit)
        span = -(-(margin + right) // COLUMN)
        if lines[-1] and column + span > COLUMNS:
            lines.append([])
            column = 0
        lines[-1].append((device, column * COLUMN + margin, above))
        column += span
        widest = max(widest, column * COLUMN)
    return lines, widest


def schematic(data, source, kit):
    pins, rows = data["pins"], data["rows"]
    devices = [device for row in rows for device in row["devices"]]
    notice = f"typed out by {SCRIPT} from {source}, do not edit"

    margin = max(size(device, kit)[0] for device in devices)
    layouts = [place(row["devices"], kit, margin) for row in rows]
    notes_x = max(widest for _, widest in layouts) + 40

    out = [
        VERSION_LINE,
        f"* {notice}",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    port_x = -up20(19.8 + max(text_width(pin, LABEL_SIZE) for pin in pins) + 80)
    out.append(f"T {{{escape(notice)}}} {port_x} -80 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}")

    # ports
    y = 0
    for index, pin in enumerate(pins, 1):
        out.append(f"C {{iopin.sym}} {port_x} {y} 0 0 {{name=p{index} lab={pin}}}")
        y += 20
    if any(device["type"] in USES_SUB for device in devices):
        out.append(f"C {{{KIT_LIBRARY}/sub.sym}} {port_x} {y + 40} 0 0 {{name=l0 lab=sub!}}")

    # rows
    labels = 0
    top = 0
    for row, (lines, _) in zip(rows, layouts):
        if row["title"]:
            out.append(f"T {{{escape(row['title'])}}} 0 {top} 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}")
            body = top + 20
        else:
            body = top
        note_x = notes_x if lines else 0
        for index, note in enumerate(row["notes"]):
            out.append(
                f"T {{{escape(note)}}} {note_x} {body + NOTE_PITCH * index} 0 0 {NOTE_SIZE} {NOTE_SIZE} {{}}"
            )
        bottom = body + NOTE_PITCH * len(row["notes"])

        line_top = body
        for line in lines:
            y = line_top + max(above for _, _, above in line)
            for device, x, _ in line:
                out.append(f"C {{{KIT_LIBRARY}/{device['symbol']}.sym}} {x} {y} 0 0 {{{properties(device)}}}")
                pin_xy = kit[device["symbol"]]
                for pin, net in zip(device["kind"]["pins"], device["nets"]):
                    labels += 1
                    px, py = pin_xy[pin]
                    flip = 0 if px < 0 else 1
                    out.append(
                        f"C {{lab_pin.sym}} {number(x + px)} {number(y + py)} 0 {flip} "
                        f"{{name=l{labels} lab={net}}}"
                    )
                reasons = device["reason"]
                for index, text in enumerate(reasons):
                    reason_y = y - 60 - REASON_PITCH * (len(reasons) - 1 - index)
                    out.append(f"T {{{escape(text)}}} {x + 60} {reason_y} 0 0 {NOTE_SIZE} {NOTE_SIZE} {{}}")
            line_top = y + BELOW
            bottom = max(bottom, line_top)
        top = up20(bottom + 80)
    return "\n".join(out) + "\n"


# symbol

def symbol(data, source):
    pins = data["pins"]
    half = len(pins) // 2
    left, right = pins[:half], pins[half:]
    longest_left = max((len(pin) for pin in left), default=0)
    longest_right = max((len(pin) for pin in right), default=0)
    width = max(60, up20((text_width("x" * (longest_left + longest_right), 0.15) + 40) / 2))
    rows = max(len(left), len(right))
    first = -10 * (rows - 1)
    height = -first + 20
    out = [
        VERSION_LINE,
        f"* typed out by {SCRIPT} from {source}, do not edit",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{width} -{height} {width} -{height} {{}}",
        f"L 4 {width} -{height} {width} {height} {{}}",
        f"L 4 {width} {height} -{width} {height} {{}}",
        f"L 4 -{width} {height} -{width} -{height} {{}}",
    ]
    for index, pin in enumerate(pins):
        on_left = index < half
        y = first + 20 * (index if on_left else index - half)
        x = -width if on_left else width
        out.append(
            f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
            f"{{name={pin} dir=inout}}"
        )
        if on_left:
            out.append(f"T {{{pin}}} {x + 5} {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            out.append(f"T {{{pin}}} {x - 5} {y - 6} 0 1 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} -{width} -{height + 30} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -{width} {height + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def write(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def source_name(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(PROJECT).as_posix()
    except ValueError:
        return path.as_posix()


def main(argv):
    if len(argv) != 3:
        print(f"usage: python3 {SCRIPT} xschem/cells/CELL.cells xschem/", file=sys.stderr)
        return 2
    source, folder = argv[1], Path(argv[2])
    if not Path(source).is_file():
        print(f"{source}: error: no such file", file=sys.stderr)
        return 1
    if not folder.is_dir():
        print(f"{folder}: error: not a folder", file=sys.stderr)
        return 1
    try:
        data = parse(source)
        kit = read_kit()
    except CellError as problem:
        print(problem, file=sys.stderr)
        return 1
    for warning in data["warnings"]:
        print(warning, file=sys.stderr)

    name = source_name(source)
    cell = data["cell"]
    write(folder / f"{cell}.sch", schematic(data, name, kit))
    write(folder / f"{cell}.sym", symbol(data, name))
    print(f"{SCRIPT}: wrote {folder / (cell + '.sch')} and {folder / (cell + '.sym')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
