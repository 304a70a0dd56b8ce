# ---------------------------------------------------------------------------
# ngspice.py : batch ngspice runs and their printed values
# ---------------------------------------------------------------------------

import concurrent.futures
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

MODELS = Path("libs.tech") / "ngspice" / "models"
OSDI = Path("libs.tech") / "ngspice" / "osdi"
PROGRAM = "ngspice"

NAME = r"[a-z_@][\w.()\[\]@#:-]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
ASSIGNMENT = re.compile(rf"\s*({NAME})\s*=\s*(.*?)\s*$", re.I)
VALUE = re.compile(rf"({NUMBER})((?:\s+[a-z]+=\s*{NUMBER})*)", re.I)

# ngspice's own memory report, printed after some runs
REPORT = {"stack"}

ERRORS = [
    re.compile(r"^\s*(error|fatal)\b(?!\s*=)", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"is not available or has zero length", re.I),
    re.compile(r"can't evaluate", re.I),
    re.compile(r"unable to open", re.I),
    re.compile(r"^\s*\.meas.*failed", re.I),
    # every stepping method failed, and the transient fallback that follows
    # has settled in states that are no DC solution (design review finding V4)
    re.compile(r"source stepping failed", re.I),
]


class SimulationError(Exception):
    pass


def kit_root(kit):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds the PDKs")
    root = Path(base) / kit
    if not (root / MODELS / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"kit {kit} not found under $PDK_ROOT ({base}): no {MODELS / 'cornerMOSlv.lib'} in {root}")
    return root


def spiceinit(kit):
    models = sorted((kit_root(kit) / OSDI).glob("*.osdi"))
    if not models:
        raise SimulationError(f"kit {kit} has no OSDI models in {kit_root(kit) / OSDI}")
    lines = [f"osdi '{path}'" for path in models]
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def parse(text, source="ngspice output"):
    values = {}
    for line in text.splitlines():
        for pattern in ERRORS:
            if pattern.search(line):
                raise SimulationError(f"{source}: {line.strip()}")
        match = ASSIGNMENT.fullmatch(line)
        if not match:
            continue
        name = match[1].lower()
        if name in REPORT:
            continue
        number = VALUE.fullmatch(match[2])
        if not number:
            raise SimulationError(f"{source}: garbled line {line.strip()!r}")
        values.setdefault(name, []).append(float(number[1]))
    return values


def program():
    """The ngspice program's path, checked before a batch starts so that a missing one stops it before any progress line."""
    found = shutil.which(PROGRAM)
    if found is None:
        raise SimulationError(f"{PROGRAM} is not on the PATH; install it or add its folder to PATH")
    return found


def run(deck, folder, kit="ihp-sg13g2", timeout=600):
    executable = program()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    (folder / ".spiceinit").write_text(spiceinit(kit))

    # Keep stdout and stderr apart while running. ngspice buffers stdout but
    # not stderr, so a shared file gets notes spliced into printed values.
    log = folder / "ngspice.out"
    environment = dict(os.environ, PDK=kit)
    try:
        result = subprocess.run(
            [executable, "-b", path.name], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, capture_output=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        log.write_bytes((expired.stdout or b"") + (expired.stderr or b""))
        raise SimulationError(f"{path}: ngspice did not finish within {timeout} s") from None
    except FileNotFoundError:
        raise SimulationError(f"{path}: {executable} can't be started") from None

    output = result.stdout.decode(errors="replace")
    errors = result.stderr.decode(errors="replace")
    log.write_text(output + errors)
    parse(errors, str(path))
    values = parse(output, str(path))
    if result.returncode != 0:
        last = [line for line in (output + errors).splitlines() if line.strip()][-1:] or ["no output"]
        raise SimulationError(f"{path}: ngspice exited with {result.returncode} ({last[0].strip()})")
    return values


class Progress:
    """A line on each tenth of the runs finished."""

    def __init__(self, total, report):
        self.total, self.report, self.done, self.shown = total, report, 0, 0
        self.lock = threading.Lock()

    def step(self):
        if self.report is None:
            return
        with self.lock:
            self.done += 1
            if self.done * 10 // self.total > self.shown or self.done == self.total:
                self.shown = self.done * 10 // self.total
                self.report(f"  {self.done} of {self.total} ngspice runs done")


def run_each(jobs, workers=None, kit="ihp-sg13g2", timeout=600, progress=None):
    """Every job to its end, each giving its values or its SimulationError."""
    jobs = list(jobs)
    if not jobs:
        return []
    program()
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs)))
    counter = Progress(len(jobs), progress)

    def attempt(job):
        try:
            return run(*job, kit, timeout)
        except SimulationError as error:
            return error
        finally:
            counter.step()

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(attempt, jobs))


def run_many(jobs, workers=None, kit="ihp-sg13g2", timeout=600, progress=None):
    jobs = list(jobs)
    if not jobs:
        return []
    program()
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs)))
    counter = Progress(len(jobs), progress)

    def attempt(deck, folder):
        try:
            return run(deck, folder, kit, timeout)
        finally:
            counter.step()

    # threads suffice because every job waits on its own ngspice process
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(attempt, deck, folder) for deck, folder in jobs]
        concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception():
                raise future.exception()
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def instance(r2_code, r4_code, name="xdut", vdd="vdd", vss="0", vref="vref", ibias="ibias", bits=4):
    """solref_vref placed in a testbench, its trim inputs following the supply at the given codes."""
    lines = []
    for resistor, code in (("r2", r2_code), ("r4", r4_code)):
        for bit in range(bits):
            lines.append(f"e{name}_{resistor}_{bit} {name}_{resistor}_{bit} {vss} {vdd} {vss} {code >> bit & 1}")
    trims = " ".join(f"{name}_{resistor}_{bit}" for resistor in ("r2", "r4") for bit in range(bits))
    lines.append(f"{name} {vdd} {vss} {vref} {ibias} {trims} solref_vref")
    return "\n".join(lines)
