import os
import re
import shutil
import subprocess
import tempfile
import time
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "views/iref.va"
NETLIST = ROOT / "build/extracted/iref.spice"
BENCHES = ROOT / "benches/iref"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"

TNOM = 27
VNOM = 1.2
POINTS = [(vdd, TNOM) for vdd in (1.08, 1.2, 1.32)] + [(VNOM, -40), (VNOM, 125)]
IOUT_TOLERANCE = 0.02
ISUPPLY_TOLERANCE = 0.02
OFF_FACTOR = 2.0
WAKE_TOLERANCE = 0.10
WORKERS = 4

WRAPPER = """.subckt iref VDD VSS EN IOUT
nbehaviour VDD VSS EN IOUT iref_behaviour
.model iref_behaviour iref
.ends iref
"""


class ModelError(Exception):
    pass


def missing_tools():
    if not NETLIST.is_file():
        return f"{NETLIST.relative_to(ROOT)} is missing, run `signoff extract signoff/iref.toml` first"
    if not MODEL.is_file():
        return f"{MODEL.relative_to(ROOT)} is missing, run scripts/fit_iref_model.py first"
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            return f"{tool} is not on PATH, so the model cannot be compared with the netlist"
    if not SPICEINIT.is_file():
        return f"the kit's {SPICEINIT} is missing"
    return None


def compile_model(source, osdi):
    result = subprocess.run(
        ["openvaf", str(source), "-o", str(osdi)], cwd=ROOT, capture_output=True, text=True
    )
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf could not compile {source.name}:\n{result.stdout}{result.stderr}")
    return osdi


def slow_copy(folder):
    text = MODEL.read_text()
    pattern = re.compile(r"(parameter\s+real\s+tau\s*=\s*)([0-9.eE+-]+)")
    match = pattern.search(text)
    if match is None:
        raise ModelError("views/iref.va has no tau parameter to double")
    doubled = float(match.group(2)) * 2
    copy = folder / "iref_slow.va"
    copy.write_text(pattern.sub(lambda found: f"{found.group(1)}{doubled:.6e}", text, count=1))
    return copy


def deck(bench, cells, vdd, temperature):
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    return f"""iref model against netlist: {bench}
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.temp {temperature}
.param vdd={vdd:g}
.param cbias=1p
.include {cells}
{body}"""


def run_bench(folder, bench, cells, osdi, vdd, temperature):
    folder.mkdir(parents=True)
    spiceinit = SPICEINIT.read_text()
    if osdi is not None:
        spiceinit += f"\nosdi '{osdi}'\n"
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(deck(bench, cells, vdd, temperature))
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True
    )
    text = result.stdout + result.stderr
    figures = {"log": "\n".join(text.splitlines()[-8:]), "code": result.returncode}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and re.fullmatch(r"\w+_(ua|us)", name.strip()):
            figures[name.strip()] = float(value)
    return figures


class ModelAgainstNetlistTest(unittest.TestCase):
    problem = None
    runs = {}

    @classmethod
    def setUpClass(cls):
        cls.problem = missing_tools()
        if cls.problem:
            return
        start = time.monotonic()
        try:
            with tempfile.TemporaryDirectory(prefix="iref_model_") as scratch:
                scratch = Path(scratch)
                model = compile_model(MODEL, scratch / "iref.osdi")
                (scratch / "slow").mkdir()
                slow = compile_model(slow_copy(scratch / "slow"), scratch / "slow/iref.osdi")
                (scratch / "wrapper.spice").write_text(WRAPPER)
                views = {
                    "netlist": (NETLIST, None),
                    "model": (scratch / "wrapper.spice", model),
                    "slow": (scratch / "wrapper.spice", slow),
                }
                jobs = [("netlist", "wake", VNOM, TNOM), ("model", "wake", VNOM, TNOM), ("slow", "wake", VNOM, TNOM)]
                jobs += [(view, "dc", vdd, temperature) for view in ("netlist", "model") for vdd, temperature in POINTS]
                with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                    futures = {
                        job: pool.submit(run_bench, scratch / f"run_{index}", job[1], *views[job[0]], *job[2:])
                        for index, job in enumerate(jobs)
                    }
                    cls.runs = {job: future.result() for job, future in futures.items()}
        except ModelError as error:
            cls.problem = str(error)
        print(f"\niref model: simulations took {time.monotonic() - start:.1f} s")

    def setUp(self):
        if self.problem:
            self.fail(self.problem)

    def figure(self, view, bench, vdd, temperature, name):
        run = self.runs[(view, bench, vdd, temperature)]
        if name not in run:
            self.fail(
                f"the {bench} bench on the {view} at {vdd:g} V, {temperature} C printed no {name} "
                f"(exit {run['code']}):\n{run['log']}"
            )
        return run[name]

    def pair(self, bench, vdd, temperature, name, view="model"):
        return (
            self.figure(view, bench, vdd, temperature, name),
            self.figure("netlist", bench, vdd, temperature, name),
        )

    def report(self, label, model, netlist, unit):
        gap = (model - netlist) / netlist
        print(f"  {label}: model {model:.6g} {unit}, netlist {netlist:.6g} {unit} ({gap:+.2%})")
        return gap

    def test_iout_over_supply_and_temperature(self):
        for vdd, temperature in POINTS:
            with self.subTest(vdd=vdd, temperature=temperature):
                model, netlist = self.pair("dc", vdd, temperature, "iout_ua")
                gap = self.report(f"iout at {vdd:g} V, {temperature} C", model, netlist, "uA")
                self.assertLessEqual(abs(gap), IOUT_TOLERANCE)

    def test_supply_current_when_on(self):
        model, netlist = self.pair("dc", VNOM, TNOM, "isupply_ua")
        gap = self.report(f"isupply at {VNOM:g} V, {TNOM} C", model, netlist, "uA")
        self.assertLessEqual(abs(gap), ISUPPLY_TOLERANCE)

    def test_off_current(self):
        model, netlist = self.pair("wake", VNOM, TNOM, "isupply_off_ua")
        self.report("isupply_off", model, netlist, "uA")
        self.assertGreater(netlist, 0, "the netlist draws no off current to compare with")
        self.assertLessEqual(model / netlist, OFF_FACTOR)
        self.assertGreaterEqual(model / netlist, 1 / OFF_FACTOR)

    def test_wake_settling(self):
        model, netlist = self.pair("wake", VNOM, TNOM, "t_settle_us")
        gap = self.report("wake t_settle", model, netlist, "us")
        self.assertLessEqual(abs(gap), WAKE_TOLERANCE)

    def test_doubled_time_constant_misses_wake(self):
        slow, netlist = self.pair("wake", VNOM, TNOM, "t_settle_us", view="slow")
        gap = self.report("wake t_settle with tau doubled", slow, netlist, "us")
        self.assertGreater(abs(gap), WAKE_TOLERANCE, "the wake comparison does not notice a doubled tau")


if __name__ == "__main__":
    unittest.main()
