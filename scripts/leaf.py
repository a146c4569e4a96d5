import io
import os
import re
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def fail(message):
    sys.stderr.write(f"leaf.py: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


def setting(name):
    value = globals().get(name)
    if not value:
        fail(f"-rd {name}=... is not given")
    return value


def read_list(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    leaves, names = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        where = f"{path}:{number}"
        if len(words) < 2:
            fail(f"{where}: expected a leaf name, a PCell and its parameters")
        name, pcell, params = words[0], words[1], {}
        if not NAME.match(name):
            fail(f"{where}: '{name}' is not a usable cell name")
        if name in names:
            fail(f"{where}: leaf {name} is listed twice")
        for word in words[2:]:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                fail(f"{where}: '{word}' is not a key=value parameter")
            if key in params:
                fail(f"{where}: parameter {key} is given twice")
            params[key] = value
        names.add(name)
        leaves.append((name, pcell, params))
    if not leaves:
        fail(f"{path}: lists no leaf")
    return leaves


def number(value, where):
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)([munp]?)", value)
    if not match:
        fail(f"{where}: '{value}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def nanometres(value, where):
    return round(number(value, where) * 1e9)


def check_traps(name, pcell, params, defaults):
    merged = dict(defaults)
    merged.update(params)
    if pcell in ("nmos", "pmos"):
        gates = merged["ng"]
        if not gates.isdigit() or int(gates) < 1:
            fail(f"{name}: ng={gates} is not a count of gates")
        width = nanometres(merged["w"], f"{name} w")
        length = nanometres(merged["l"], f"{name} l")
        if width % int(gates):
            fail(f"{name}: ng={gates} does not divide w={merged['w']}")
        finger = width // int(gates)
        # the PCell draws a finger under 0.3 um that is off the 10 nm step without contacts
        if finger < 300 and finger % 10:
            fail(f"{name}: a finger of {finger} nm is under 0.3 um and no multiple of 10 nm")
        if finger < nanometres(merged["Wmin"], f"{name} Wmin"):
            fail(f"{name}: a finger of {finger} nm is under Wmin={merged['Wmin']}")
        if length < nanometres(merged["Lmin"], f"{name} Lmin"):
            fail(f"{name}: l={merged['l']} is under Lmin={merged['Lmin']}")
    if pcell in ("rppd", "rhigh", "rsil"):
        bends = merged["b"]
        if not bends.isdigit():
            fail(f"{name}: b={bends} is not a count of bends")
        space = nanometres(merged["ps"], f"{name} ps")
        # an even b with a wide poly space draws a broken resistor
        if int(bends) % 2 == 0 and space >= 400:
            fail(f"{name}: b={bends} with ps={merged['ps']} draws a broken {pcell}")
        segments = str(merged["NumberOfSegments"])
        if not segments.isdigit() or int(segments) < 1:
            fail(f"{name}: NumberOfSegments={segments} is not a count")
        if int(segments) > 1:
            pitch = nanometres(str(merged["SegmentSpacing"]), f"{name} SegmentSpacing")
            width = nanometres(merged["w"], f"{name} w")
            if pitch < width + nanometres(merged["PSmin"], f"{name} PSmin"):
                fail(f"{name}: SegmentSpacing={merged['SegmentSpacing']} makes its segments overlap")


def draw(library, layout, name, pcell, params):
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        fail(f"{name}: {LIBRARY} has no PCell {pcell}")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    unknown = sorted(set(params) - set(defaults))
    if unknown:
        fail(f"{name}: PCell {pcell} has no parameter {', '.join(unknown)}")
    check_traps(name, pcell, params, defaults)

    # the PCell prints its traceback and draws nothing when it refuses a value
    printed, kept = io.StringIO(), sys.stdout
    sys.stdout = printed
    try:
        variant = layout.create_cell(pcell, LIBRARY, params)
    finally:
        sys.stdout = kept
    complaint = [line.strip() for line in printed.getvalue().splitlines() if line.strip()]
    if variant is None or variant.bbox().empty():
        reason = re.sub(r"\x1b\[[0-9;]*m", "", complaint[-1]).strip() if complaint else "an empty cell"
        fail(f"{name}: PCell {pcell} refused {' '.join(f'{k}={v}' for k, v in params.items())} ({reason})")
    drawn = variant.pcell_parameters_by_name()
    for key, value in params.items():
        if str(drawn.get(key)) != value:
            fail(f"{name}: PCell {pcell} changed {key}={value} to {drawn.get(key)}")

    leaf = layout.create_cell(name)
    leaf.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    leaf.flatten(True)
    return leaf


def main():
    list_path, folder = setting("leaves"), setting("out")
    leaves = read_list(list_path)
    library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if library is None:
        fail(f"library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    cells = [(name, draw(library, layout, name, pcell, params)) for name, pcell, params in leaves]

    try:
        os.makedirs(folder, exist_ok=True)
    except OSError as error:
        fail(f"{folder}: {error.strerror}")
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    for name, cell in cells:
        options.clear_cells()
        options.add_cell(cell.cell_index())
        path = os.path.join(folder, f"{name}.gds")
        temporary = os.path.join(folder, f".{name}.gds.tmp")
        try:
            layout.write(temporary, options)
            os.replace(temporary, path)
        except (OSError, RuntimeError) as error:
            if os.path.exists(temporary):
                os.remove(temporary)
            fail(f"{path}: {error}")
    print(f"leaf.py: {len(cells)} leaves in {folder}")


main()
