# Running ngspice decks

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# Parents are included by the decks, never listed as cells
PARENTS = ["tx_serializer", "tx_driver", "rx_odt", "dqs_tree"]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILURE = re.compile(r"(simulation\(s\) aborted|^Error|error:|timestep too small|"
                     r"could not find|unknown subckt|no such vector|is not a valid .* line, ignored)",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def jobs():
    """ngspice runs allowed at once: NEWEL_JOBS, never more than the machine's cores."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    asked = os.environ.get("NEWEL_JOBS", "").strip()
    if not asked:
        return cores
    if not asked.isdigit() or int(asked) < 1:
        raise SimulationError(f"NEWEL_JOBS={asked!r} is not a positive count")
    return min(int(asked), cores)


# Every thread of a bench takes a slot before it starts ngspice, so nested pools never run
# more simulations at once than jobs() allows.
_slots = {}
_slots_lock = threading.Lock()


def slot():
    count = jobs()
    with _slots_lock:
        if count not in _slots:
            _slots[count] = threading.BoundedSemaphore(count)
        return _slots[count]


def corner():
    """The corner that signoff (or a developer's environment) names."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": os.environ["SIGNOFF_HEADER"],
    }


def extracted_cells():
    """Drawn leaf cells from NEWEL_EXTRACTED, a list of extracted netlists (signoff extract),
    each cell by the name of the subcircuit that its netlist defines."""
    cells = {}
    for name in os.environ.get("NEWEL_EXTRACTED", "").split():
        path = Path(name)
        if not path.is_absolute():
            path = ROOT / path
        if not path.exists():
            raise SimulationError(f"no extracted netlist {path}")
        defined = [line.split()[1] for line in path.read_text().splitlines()
                   if line.lower().startswith(".subckt") and len(line.split()) > 1]
        if len(defined) != 1:
            raise SimulationError(f"{path} defines {len(defined)} subcircuits, not one")
        cells[defined[0]] = path
    return cells


def model_lines():
    """Models and cells: the corner header, the leaf cells, then the parents.

    Under signoff the leaves are its netlist. Outside it they are the schematics, each drawn
    cell that NEWEL_EXTRACTED names taken from its extracted netlist instead.
    """
    lines = [f".include {corner()['header']}"]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        lines.append(f".include {netlist}")
    else:
        drawn = extracted_cells()
        leaves = sorted(path for path in SPICE.glob("*.spice") if path.stem not in PARENTS)
        lines += [f".include {drawn.get(path.stem, path)}" for path in leaves]
    for parent in PARENTS:
        path = SPICE / f"{parent}.spice"
        if path.exists():
            lines.append(f".include {path}")
    return lines


def run_folder():
    base = os.environ.get("SIGNOFF_DIR") or os.environ.get("NEWEL_RUN_DIR") or str(ROOT / "build" / "runs")
    folder = Path(base)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(name, title, body, folder=None, need=(), models=True):
    """Run one deck in its own folder and return the figures it printed as name = value.

    body holds the circuit and its own .control block. Every name in need must be printed,
    otherwise the run counts as failed.
    """
    folder = Path(folder or run_folder()) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = [title]
    if models:
        lines += model_lines()
    deck = "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"
    (folder / "deck.sp").write_text(deck)

    # Run with one thread, in the run's own folder, and report its processor time
    with slot():
        with open(folder / "run.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
    returncode = process.returncode = os.waitstatus_to_exitcode(status)
    print(f"spice: {name} took {usage.ru_utime + usage.ru_stime:.0f} CPU seconds", flush=True)
    log = (folder / "run.log").read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}, see {folder / 'run.log'}")
    failure = FAILURE.search(log)
    if failure:
        raise SimulationError(f"{name}: '{failure.group(0)}' in {folder / 'run.log'}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    absent = [key for key in need if key.lower() not in figures]
    if absent:
        raise SimulationError(f"{name}: no value for {', '.join(absent)}, see {folder / 'run.log'}")
    figures["_folder"] = folder
    return figures


def simulate_many(batch, workers=None):
    """Run (name, title, body, need) decks side by side, one ngspice thread each, results in order."""
    with ThreadPoolExecutor(min(workers or jobs(), jobs())) as pool:
        futures = [pool.submit(simulate, name, title, body, None, need) for name, title, body, need in batch]
        return [future.result() for future in futures]


def read_table(path):
    """Columns written by wrdata with wr_singlescale and wr_vecnames, as a dict of lists."""
    import numpy

    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    with open(path) as stream:
        names = stream.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def subcircuit_body(text, cell):
    """Device lines of one subcircuit, comments and blank lines dropped."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(" ".join(line.split(";")[0].split()))
    raise SimulationError(f"no subcircuit {cell}")


def netlist_of(cell):
    """The netlist that the decks take the cell from: signoff's, an extracted one, or the schematic."""
    return Path(os.environ.get("SIGNOFF_NETLIST") or extracted_cells().get(cell) or SPICE / f"{cell}.spice")


def is_extracted(cell):
    """1 when the cell simulated is not its schematic under spice/, else 0."""
    netlist = netlist_of(cell)
    if netlist == SPICE / f"{cell}.spice":
        return 0
    simulated = subcircuit_body(netlist.read_text(), cell)
    schematic = subcircuit_body((SPICE / f"{cell}.spice").read_text(), cell)
    return 0 if simulated == schematic else 1
