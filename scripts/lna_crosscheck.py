#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/lna"
KIT = "ihp-sg13g2"
CELL = "lna"

CORNER = "tt_27"
PROCESS = "tt"
CELSIUS = 27
VDD = 1.2
CARRIER_HZ = 868e6
LOAD_F = 100e-15
SOURCE_OHM = 50.0
CMIM_F_PER_UM2 = 1.5e-15
PROBE_VOLTS = 0.1
NGSPICE_SECONDS = 600

ASSUMED_CHANNEL_NOISE_FACTOR = 1.0

S11_TOLERANCE_DB = 0.2
GAIN_TOLERANCE_DB = 1.0
NF_TOLERANCE_DB = 1.0

PASSED = 0
FAILED = 1
UNJUDGED = 2
VERDICTS = {PASSED: "pass", FAILED: "FAIL", UNJUDGED: "cannot judge"}

TABLE_HEADER = ["Figure", "Bench", "Second", "Difference", "Tolerance", "Status"]
STAGE_HEADER = ["Quantity", "Value", "Unit", "Source"]

QUANTITIES = ("gm", "gds", "cgg", "cgsol", "cgdol", "cjd")
DEVICES = {"mn": "nsg13_lv_nmos", "mp": "nsg13_lv_pmos"}
PRINTED = re.compile(r"^(\S+) = (.*)$")
SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class Unjudged(Exception):
    pass


# printed values

def printed(text):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            words = found.setdefault(match[1].lower(), [])
            if match[2].strip() not in words:
                words.append(match[2].strip())
    return found


def value(found, name):
    words = found.get(name.lower())
    if not words:
        raise Unjudged(f"ngspice printed no {name}")
    if len(words) > 1:
        raise Unjudged(f"ngspice printed {name} as {' and '.join(words)}")
    word = words[0]
    try:
        number = float(word)
    except ValueError:
        raise Unjudged(f"{name} = {word} is not a number") from None
    if not math.isfinite(number):
        raise Unjudged(f"{name} is {word}")
    return number


def spice_number(word, where):
    match = SPICE_NUMBER.fullmatch(word.strip())
    if not match:
        raise Unjudged(f"{where}: {word!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


# netlist

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Circuit:
    title: str
    mn: list
    mp: list
    rf: Instance
    rb: list
    cc: Instance


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise Unjudged("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def instance_of(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    names = [token for token in tokens if "=" not in token]
    parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    if len(names) < 3:
        return None
    nodes = [net.lower() for net in names[1:-1]]
    return Instance(names[0].lower(), nodes, names[-1].lower(), parameters)


def cell_lines(lines, cell):
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", cell]:
            start = index
        elif start is not None and words and words[0] == ".ends":
            return lines[start + 1:index]
    if start is None:
        raise Unjudged(f"the netlist holds no .subckt {cell}")
    raise Unjudged(f".subckt {cell} has no .ends")


def expect(instance, model, nodes):
    if instance.model != model:
        raise Unjudged(f"{instance.name} is a {instance.model}, not a {model}")
    if instance.nodes[:len(nodes)] != list(nodes):
        raise Unjudged(f"{instance.name} sits on {' '.join(instance.nodes)}, not on {' '.join(nodes)}")


def parse_circuit(text):
    lines = logical_lines(text)
    title = lines[0] if lines else ""
    mn, mp, rb, rf, cc = [], [], [], [], []
    for line in cell_lines(lines, CELL):
        if not line or line[0] in "*.":
            continue
        instance = instance_of(line)
        if instance is None:
            continue
        name = instance.name
        if re.fullmatch(r"xmn(_\d+)?", name):
            expect(instance, "sg13_lv_nmos", ("rfout", "rfin", "vss"))
            mn.append(instance)
        elif re.fullmatch(r"xmp(_\d+)?", name):
            expect(instance, "sg13_lv_pmos", ("rfout", "pgate", "vdd"))
            mp.append(instance)
        elif name == "xrf":
            expect(instance, "rppd", ())
            if sorted(instance.nodes[:2]) != ["rfin", "rfout"]:
                raise Unjudged(f"xrf sits on {' '.join(instance.nodes)}, not between RFOUT and RFIN")
            rf.append(instance)
        elif name == "xcc":
            expect(instance, "cap_cmim", ())
            if sorted(instance.nodes) != ["pgate", "rfin"]:
                raise Unjudged(f"xcc sits on {' '.join(instance.nodes)}, not between PGATE and RFIN")
            cc.append(instance)
        elif re.fullmatch(r"xrb\d*", name):
            expect(instance, "rppd", ())
            rb.append(instance)

    for label, found in (("XMN", mn), ("XMP", mp), ("XRF", rf), ("XCC", cc), ("XRB", rb)):
        if not found:
            raise Unjudged(f".subckt {CELL} has no {label}")
    for instance in mn + mp:
        multiplier = instance.parameters.get("m")
        if multiplier is not None and spice_number(multiplier, instance.name) != 1:
            raise Unjudged(f"{instance.name} carries m={multiplier}, which the sums would not count")
    return Circuit(title, [item.name for item in mn], [item.name for item in mp], rf[0], rb, cc[0])


def cmim_farad(instance):
    width = spice_number(instance.parameters.get("w", ""), f"{instance.name} w")
    length = spice_number(instance.parameters.get("l", ""), f"{instance.name} l")
    return CMIM_F_PER_UM2 * (width * 1e6) * (length * 1e6)


# decks and runs

def kit_folder(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unjudged("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not (folder / "libs.tech/ngspice/.spiceinit").is_file():
        raise Unjudged(f"PDK_ROOT holds no {kit} with an ngspice .spiceinit")
    return folder


def deck_head(title, kit, netlist):
    models = kit / "libs.tech/ngspice/models"
    return (
        f"{title}\n"
        f".lib {models}/cornerMOSlv.lib mos_{PROCESS}\n"
        f".lib {models}/cornerRES.lib res_typ\n"
        f".lib {models}/cornerCAP.lib cap_typ\n"
        f".temp {CELSIUS}\n"
        f".param vdd={VDD}\n"
        f".include {netlist.resolve()}\n"
    )


def bench_body(name):
    path = BENCHES / name
    if not path.is_file():
        raise Unjudged(f"no bench deck {path.relative_to(ROOT)}")
    lines = path.read_text(errors="replace").splitlines(keepends=True)
    if len(lines) < 2:
        raise Unjudged(f"{path.relative_to(ROOT)} holds only a title")
    return "".join(lines[1:])


def run_ngspice(folder, deck, kit, stale=()):
    folder.mkdir(parents=True, exist_ok=True)
    for name in stale:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=NGSPICE_SECONDS,
        )
    except FileNotFoundError:
        raise Unjudged("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise Unjudged(f"ngspice ran past {NGSPICE_SECONDS} s in {folder}") from None
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise Unjudged(f"ngspice failed in {folder} ({reason})")
    return result.stdout


def bench_figure(name, figure, kit, netlist, out):
    title = f"lna cross-check: {name} bench at {CORNER}"
    deck = deck_head(title, kit, netlist) + bench_body(f"{name}.sp")
    return value(printed(run_ngspice(out / name, deck, kit)), figure)


def bench_s11(kit, netlist, out):
    deck = deck_head(f"lna cross-check: sp bench at {CORNER}", kit, netlist) + bench_body("sp.sp")
    folder = out / "sp"
    run_ngspice(folder, deck, kit, stale=("lna.s2p",))

    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    try:
        import sp_post
    except ImportError as error:
        raise Unjudged(f"cannot import sp_post ({error})") from None
    try:
        return sp_post.figures(sp_post.read(folder / "lna.s2p"))["s11_868_db"]
    except sp_post.Refused as error:
        raise Unjudged(f"sp_post: {error}") from None


def one_port_s11(kit, netlist, out):
    # ngspice 45 refuses an sp analysis with a single port, so port 2 is placed on
    # a spare node of its own, which leaves s_1_1 the one-port reflection
    title = f"lna cross-check: one-port S11 with {LOAD_F * 1e15:g} fF on RFOUT"
    deck = deck_head(title, kit, netlist) + f"""
xdut vdd 0 vdd rfin rfout {CELL}
vdd vdd 0 {VDD}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 {SOURCE_OHM:g}
cblock1 port1 rfin 1n
cload rfout 0 {LOAD_F * 1e15:g}f
vport2 spare 0 dc 0 ac 0 portnum 2 z0 {SOURCE_OHM:g}

.control
set num_threads=1
sp lin 1 {CARRIER_HZ / 1e6:g}meg {CARRIER_HZ / 1e6:g}meg
let s11_db = db(s_1_1)
echo s11_db = $&s11_db
.endc
.end
"""
    return value(printed(run_ngspice(out / "oneport", deck, kit)), "s11_db")


def probe_name(group, instance, quantity):
    return f"@n.xdut.{instance}.{DEVICES[group]}[{quantity}]"


def op_deck(title, kit, netlist, circuit):
    prints = [
        f"print {probe_name(group, instance, quantity)}"
        for group in DEVICES
        for instance in getattr(circuit, group)
        for quantity in QUANTITIES
    ]
    return deck_head(title, kit, netlist) + f"""
xdut vdd 0 vdd rfin rfout {CELL}
vdd vdd 0 {VDD}
vsource source 0 dc 0 ac 1
rsource source feed {SOURCE_OHM:g}
cblock feed rfin 1n
cload rfout 0 {LOAD_F * 1e15:g}f

.control
set num_threads=1
set numdgt=10
op
{chr(10).join(prints)}
.endc
.end
"""


def resistor_deck(title, kit, resistors):
    lines = []
    for resistor in resistors:
        parameters = " ".join(f"{key}={word}" for key, word in resistor.parameters.items())
        lines += [
            f"{resistor.name} top_{resistor.name} 0 0 rppd {parameters}",
            f"v{resistor.name} top_{resistor.name} 0 {PROBE_VOLTS:g}",
        ]
    readings = []
    for resistor in resistors:
        readings += [
            f"let {resistor.name}_ohm = {PROBE_VOLTS:g} / (-i(v{resistor.name}))",
            f"print {resistor.name}_ohm",
        ]
    models = kit / "libs.tech/ngspice/models"
    return f"""{title}
.lib {models}/cornerRES.lib res_typ
.temp {CELSIUS}

{chr(10).join(lines)}

.control
set num_threads=1
set numdgt=10
op
{chr(10).join(readings)}
.endc
.end
"""


def resistances(circuit, kit, out):
    resistors = [circuit.rf] + circuit.rb
    deck = resistor_deck(f"lna cross-check: rppd alone at {PROBE_VOLTS:g} V", kit, resistors)
    found = printed(run_ngspice(out / "resistors", deck, kit))
    ohms = {resistor.name: value(found, f"{resistor.name}_ohm") for resistor in resistors}
    for name, ohm in ohms.items():
        if ohm <= 0:
            raise Unjudged(f"{name} reads {ohm:g} Ohm")
    return ohms[circuit.rf.name], sum(ohms[resistor.name] for resistor in circuit.rb)


# hand relations

@dataclass
class Stage:
    gm_n: float
    gm_p: float
    gds_n: float
    gds_p: float
    cfn: float
    cfp: float
    cgp: float
    cout: float
    rf: float
    rb: float
    cc: float


def totals(found, mn, mp):
    sums = {}
    for group, instances in (("mn", mn), ("mp", mp)):
        for quantity in QUANTITIES:
            names = [probe_name(group, instance, quantity) for instance in instances]
            sums[group, quantity] = sum(value(found, name) for name in names)
    return sums


def stage_from(sums, rf, rb, cc):
    return Stage(
        gm_n=sums["mn", "gm"],
        gm_p=sums["mp", "gm"],
        gds_n=sums["mn", "gds"],
        gds_p=sums["mp", "gds"],
        cfn=sums["mn", "cgdol"],
        cfp=sums["mp", "cgdol"],
        cgp=sums["mp", "cgg"] + sums["mp", "cgsol"],
        cout=sums["mn", "cjd"] + sums["mp", "cjd"],
        rf=rf,
        rb=rb,
        cc=cc,
    )


def hand_gain(stage, hz=CARRIER_HZ, load=LOAD_F):
    """RFOUT and PGATE for 1 V at RFIN, with RB returned to ground."""
    s = 2j * math.pi * hz
    feedback = 1 / stage.rf + s * stage.cfn

    # rows of RFOUT and PGATE in (vo, vg)
    a11 = feedback + stage.gds_n + stage.gds_p + s * (stage.cout + load) + s * stage.cfp
    a12 = stage.gm_p - s * stage.cfp
    a21 = -s * stage.cfp
    a22 = s * stage.cc + 1 / stage.rb + s * stage.cgp + s * stage.cfp
    b1 = feedback - stage.gm_n
    b2 = s * stage.cc

    determinant = a11 * a22 - a12 * a21
    if determinant == 0:
        raise Unjudged("the node equations are singular")
    return (b1 * a22 - a12 * b2) / determinant, (a11 * b2 - a21 * b1) / determinant


def noise_figure_db(stage, coupling, source=SOURCE_OHM, gamma=ASSUMED_CHANNEL_NOISE_FACTOR):
    gm = stage.gm_n + coupling * stage.gm_p
    if gm <= 0:
        raise Unjudged(f"the effective gm is {gm:g} S")
    return 10 * math.log10(1 + gamma / (gm * source) + source / stage.rf)


def operating_point(circuit, kit, netlist, out):
    deck = op_deck(f"lna cross-check: operating point at {CORNER}", kit, netlist, circuit)
    sums = totals(printed(run_ngspice(out / "op", deck, kit)), circuit.mn, circuit.mp)
    rf, rb = resistances(circuit, kit, out)
    return stage_from(sums, rf, rb, cmim_farad(circuit.cc))


def decibels(voltage):
    if voltage == 0 or not cmath.isfinite(voltage):
        raise Unjudged(f"the hand gain is {voltage}")
    return 20 * math.log10(abs(voltage))


# judgement

@dataclass
class Row:
    figure: str
    tolerance: float
    bench: float = None
    second: float = None
    reason: str = ""

    @property
    def difference(self):
        if self.bench is None or self.second is None:
            return None
        return self.bench - self.second

    @property
    def status(self):
        return judge(self.bench, self.second, self.tolerance)


def judge(bench, second, tolerance):
    if bench is None or second is None or not (math.isfinite(bench) and math.isfinite(second)):
        return "cannot judge"
    return "pass" if abs(bench - second) <= tolerance else "FAIL"


def verdict(rows):
    # a failed comparison settles the verdict even when another could not be made
    statuses = [row.status for row in rows]
    if "FAIL" in statuses:
        return FAILED
    if "cannot judge" in statuses or not statuses:
        return UNJUDGED
    return PASSED


def compare(row, bench, second):
    for field, step in (("bench", bench), ("second", second)):
        try:
            setattr(row, field, step())
        except Unjudged as error:
            row.reason = f"{row.figure}: {error}"
            return row
    return row


# report

def number_text(number, digits=3):
    if number is None:
        return "-"
    if round(number, digits) == 0:
        number = 0.0
    return f"{number:.{digits}f}"


def table_rows(rows):
    return [
        [
            row.figure,
            number_text(row.bench),
            number_text(row.second),
            number_text(row.difference),
            f"{row.tolerance:g}",
            row.status,
        ]
        for row in rows
    ]


def stage_rows(stage, coupling, circuit):
    if stage is None:
        return []
    return [
        ["gm_n", f"{stage.gm_n * 1e3:.4g}", "mS", f"sum over {len(circuit.mn)} MN"],
        ["gm_p", f"{stage.gm_p * 1e3:.4g}", "mS", f"sum over {len(circuit.mp)} MP"],
        ["gds_n", f"{stage.gds_n * 1e3:.4g}", "mS", "MN"],
        ["gds_p", f"{stage.gds_p * 1e3:.4g}", "mS", "MP"],
        ["Cfn", f"{stage.cfn * 1e15:.4g}", "fF", "MN cgdol"],
        ["Cfp", f"{stage.cfp * 1e15:.4g}", "fF", "MP cgdol"],
        ["Cgp", f"{stage.cgp * 1e15:.4g}", "fF", "MP cgg + cgsol"],
        ["Cout", f"{stage.cout * 1e15:.4g}", "fF", "MN and MP cjd"],
        ["RF", f"{stage.rf:.4g}", "Ohm", "rppd alone"],
        ["RB", f"{stage.rb / 1e3:.4g}", "kOhm", f"{len(circuit.rb)} rppd alone, in series"],
        ["CC", f"{stage.cc * 1e12:.4g}", "pF", "cmim, 1.5 fF/um2"],
        ["|vg|", f"{coupling:.4g}", "V/V", "PGATE per volt at RFIN"],
    ]


def aligned(header, rows):
    lines = [header] + rows
    widths = [max(len(str(line[column])) for line in lines) for column in range(len(header))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    for line in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |")
    return lines


def quoted(text):
    fence = "`" * (max((len(run) for run in re.findall("`+", text)), default=0) + 1)
    padding = " " if "`" in text else ""
    return f"{fence}{padding}{text}{padding}{fence}"


def report(rows, stage, coupling, circuit, netlist, code):
    lines = [
        f"lna cross-check at {CORNER} ({PROCESS}, {CELSIUS} C, VDD {VDD:g} V), {CARRIER_HZ / 1e6:g} MHz",
        f"netlist {netlist}: {circuit.title}",
        "",
    ]
    lines += aligned([word.lower() for word in TABLE_HEADER], table_rows(rows))
    if stage is not None:
        lines += ["", "operating point"]
        lines += aligned([word.lower() for word in STAGE_HEADER], stage_rows(stage, coupling, circuit))
    reasons = [row.reason for row in rows if row.reason]
    if reasons:
        lines += [""] + reasons
    lines += ["", f"verdict: {VERDICTS[code]}"]
    return "\n".join(lines)


def markdown(rows, stage, coupling, circuit, netlist, code):
    lines = [
        f"Written by `scripts/lna_crosscheck.py` from `{netlist}`, whose first line is {quoted(circuit.title)}.",
        "",
        f"# LNA cross-check at {CORNER}",
        "",
        f"The figures of the LNA testbenches are compared at process {PROCESS}, {CELSIUS} C and VDD {VDD:g} V, "
        f"at {CARRIER_HZ / 1e6:g} MHz. The S11 of the sp bench is compared with a one-port sp run that "
        f"loads RFOUT with {LOAD_F * 1e15:g} fF directly. Because ngspice needs two ports for sp, the second "
        "port of that run is placed on a spare node off the circuit. The gain and the noise figure are "
        "compared with hand relations built on the operating point of MN and MP, with a channel noise "
        f"factor of {ASSUMED_CHANNEL_NOISE_FACTOR:g}. Every difference is the bench value less the second "
        "value, in dB.",
        "",
    ]
    lines += markdown_table(TABLE_HEADER, table_rows(rows))
    if stage is not None:
        lines += ["", "## Operating point", ""]
        lines += markdown_table(STAGE_HEADER, stage_rows(stage, coupling, circuit))
    reasons = [row.reason for row in rows if row.reason]
    if reasons:
        lines += ["", "## Not judged", ""]
        lines += [f"- {reason}" for reason in reasons]
    lines += ["", "## Verdict", "", f"The cross-check verdict is {VERDICTS[code]}."]
    return "\n".join(lines) + "\n"


# main

def crosscheck(netlist, out, kit_name=KIT):
    if not netlist.is_file():
        raise Unjudged(f"no netlist {netlist}")
    circuit = parse_circuit(netlist.read_text(errors="replace"))
    kit = kit_folder(kit_name)
    out.mkdir(parents=True, exist_ok=True)

    rows = [
        Row("s11_868_db", S11_TOLERANCE_DB),
        Row("gain_db", GAIN_TOLERANCE_DB),
        Row("nf_db", NF_TOLERANCE_DB),
    ]
    s11, gain, noise = rows
    compare(s11, lambda: bench_s11(kit, netlist, out), lambda: one_port_s11(kit, netlist, out))

    stage, output, coupling, problem = None, None, None, None
    try:
        stage = operating_point(circuit, kit, netlist, out)
        output, gate = hand_gain(stage)
        coupling = abs(gate)
    except Unjudged as error:
        stage, problem = None, error

    def hand(figure):
        if problem is not None:
            raise problem
        return figure()

    compare(
        gain,
        lambda: bench_figure("ac", "gain_db", kit, netlist, out),
        lambda: hand(lambda: decibels(output)),
    )
    compare(
        noise,
        lambda: bench_figure("noise", "nf_db", kit, netlist, out),
        lambda: hand(lambda: noise_figure_db(stage, coupling)),
    )

    code = verdict(rows)
    print(report(rows, stage, coupling, circuit, netlist, code))
    (out / "crosscheck.md").write_text(markdown(rows, stage, coupling, circuit, netlist, code))
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LNA bench figures at tt_27 against a second simulation and hand relations."
    )
    parser.add_argument("--netlist", required=True, type=Path, help="generated netlist holding .subckt lna")
    parser.add_argument("--out", required=True, type=Path, help="folder for the run decks and crosscheck.md")
    arguments = parser.parse_args(argv)
    try:
        return crosscheck(arguments.netlist, arguments.out)
    except (Unjudged, OSError) as error:
        print(f"lna_crosscheck: {error}", file=sys.stderr)
        return UNJUDGED
    except Exception as error:
        # python exits 1 on an uncaught exception, which would read as a failed comparison
        print(f"lna_crosscheck: {type(error).__name__}: {error}", file=sys.stderr)
        return UNJUDGED


if __name__ == "__main__":
    sys.exit(main())
