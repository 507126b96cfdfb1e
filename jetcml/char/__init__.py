# ==============================================================================
# __init__.py    ngspice characterisation of extracted cells
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .errors import CharError

KIT = "ihp-sg13g2"
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
TIMEOUT_S = 1800

# ------------------------------------------------------------------ corners
# tt and ss come from the locked limits; the rest are for `make corners`.
EXTRA_CORNERS = {
    "ff": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs"},
    "sf": {"process": "sf", "vdd": 1.20, "temp": 25,  "res": "typ", "cap": "typ"},
    "fs": {"process": "fs", "vdd": 1.20, "temp": 25,  "res": "typ", "cap": "typ"},
}

# ------------------------------------------------------------------ toggle search
TOGGLE_LOW_GHZ  = 1.0
TOGGLE_HIGH_GHZ = 32.0
TOGGLE_STEPS    = 8
TOGGLE_SWING_MV = 200.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
STEP = re.compile(r"^\s*toggle_step\s+(\S+)\s+(\S+)\s*$")
DIVIDER_STEP = re.compile(r"^\s*fmax_step\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RAIL_STEP = re.compile(r"^\s*rail_step\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RAIL_PCT = 10.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_toml(path, what, error=CharError):
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is garbled: {problem}") from None


def load_corners(limits_path):
    path = Path(limits_path)
    limits = read_toml(path, "limits file")
    if limits.get("kit") != KIT:
        raise CharError(f"kit {limits.get('kit')!r} is not {KIT}")
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                        float(entry["temp"]), entry.get("res", "typ"),
                                        entry.get("cap", "typ"))
    if not corners:
        raise CharError(f"limits file {path} names no corner")
    for name, entry in EXTRA_CORNERS.items():
        corners.setdefault(name, Corner(name, **entry))
    return corners


def select_corners(corners, names):
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CharError(f"unknown corner {', '.join(unknown)}")
    return [corners[name] for name in names]


# ------------------------------------------------------------------ decks
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_dir():
        raise CharError("PDK_ROOT does not hold the ihp-sg13g2 ngspice models")
    return Path(root)


def bench_body(bench_path):
    path = Path(bench_path)
    if not path.is_file():
        raise CharError(f"bench {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CharError(f"bench {path} has no title line")
    return "\n".join(lines[1:]) + "\n"


def resolve_includes(body, folder):
    """Relative .include paths of a bench, taken from the bench's folder."""
    lines = []
    for line in body.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1].strip()).is_absolute():
            target = (Path(folder) / words[1].strip()).resolve()
            if not target.is_file():
                raise CharError(f"include {words[1].strip()} of the bench is missing")
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_max_step(text, step):
    """The deck with its maximum time step, a .csparam maxstep line, set to step."""
    pattern = re.compile(r"^\.csparam\s+maxstep\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise CharError(f"the deck sets maxstep {len(found)} times, not once")
    return pattern.sub(f".csparam maxstep = {step}", text)


def corner_header(corner, netlist=None, others=()):
    """Models, temperature, supply and netlists of a deck at a corner."""
    models = pdk_root() / MODELS
    netlists = ([Path(netlist)] if netlist is not None else []) + [Path(other) for other in others]
    for path in netlists:
        if not path.is_file():
            raise CharError(f"netlist {path} is missing")
    header = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd = {corner.vdd:g}",
    ]
    header += [f".include {path.resolve()}" for path in netlists]
    return "\n".join(header) + "\n"


def bench_deck(title, header, bench_path):
    """A title line, the header and the body of the bench."""
    return f"* {title}\n{header}" + resolve_includes(bench_body(bench_path), Path(bench_path).parent)


def deck_text(corner, netlist, bench_path, title=None, others=()):
    """The bench at a corner on the cell's netlist and those of the other cells it uses."""
    return bench_deck(f"{title or Path(bench_path).stem} at {corner.name}",
                      corner_header(corner, netlist, others), bench_path)


def run_deck(text, workdir, timeout=TIMEOUT_S):
    workdir = Path(workdir)
    # files of an earlier run must never stand in for this one's
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    root = pdk_root()
    # ngspice starts a second thread of its own unless told, and several runs
    # side by side then spin against each other
    init = "set num_threads=1\n" + (root / SPICEINIT).read_text()
    (workdir / ".spiceinit").write_text(init)
    (workdir / "deck.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(root), PDK=KIT, OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env,
                              capture_output=True, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice timed out after {timeout} s in {workdir}") from None
    log = (done.stdout + done.stderr).replace("\r", "\n")
    (workdir / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise CharError(f"ngspice exited {done.returncode} in {workdir}")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise CharError(f"ngspice reported {errors[0].strip()!r} in {workdir}")
    return log


# ------------------------------------------------------------------ results
def parse_figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise CharError(f"figure {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise CharError(f"figure {name} is garbled: {text!r}") from None
        if not math.isfinite(value):
            raise CharError(f"figure {name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharError(f"figure {', '.join(missing)} is missing")
    return found


def parse_steps(log):
    steps = []
    for line in log.splitlines():
        match = STEP.match(line)
        if match:
            try:
                steps.append((float(match.group(1)) / 1e9, float(match.group(2))))
            except ValueError:
                raise CharError(f"toggle step is garbled: {line.strip()!r}") from None
    return steps


def replay(steps, reported_ghz, search, low, high, count):
    """Replay a bisection of (frequency, passed) steps and return the rate it must have found."""
    if len(steps) != count:
        raise CharError(f"{search} search took {len(steps)} steps, not {count}")
    for frequency, passed in steps:
        middle = (low + high) / 2
        if not math.isclose(frequency, middle, rel_tol=1e-4):
            raise CharError(f"{search} step at {frequency:g} GHz is not the midpoint {middle:g} GHz")
        if passed:
            low = middle
        else:
            high = middle
    if not math.isclose(reported_ghz, low, rel_tol=1e-4):
        raise CharError(f"{search} rate {reported_ghz:g} GHz does not follow from its steps ({low:g} GHz)")
    return low


def check_bisection(steps, reported_ghz, low=TOGGLE_LOW_GHZ, high=TOGGLE_HIGH_GHZ,
                    count=TOGGLE_STEPS, threshold=TOGGLE_SWING_MV):
    """Replay the bench's toggle search and return the rate it must have found."""
    passes = [(frequency, swing >= threshold) for frequency, swing in steps]
    return replay(passes, reported_ghz, "toggle", low, high, count)


def parse_divider_steps(log):
    """Steps of a divider's fmax search as (GHz, swing, crossings, expected crossings)."""
    steps = []
    for line in log.splitlines():
        match = DIVIDER_STEP.match(line)
        if not match:
            continue
        try:
            frequency, swing, crossings, expected = (float(text) for text in match.groups())
        except ValueError:
            raise CharError(f"fmax step is garbled: {line.strip()!r}") from None
        values = (frequency, swing, crossings, expected)
        if not all(math.isfinite(value) for value in values) \
                or crossings != int(crossings) or expected != int(expected) or expected < 1:
            raise CharError(f"fmax step is garbled: {line.strip()!r}")
        steps.append((frequency / 1e9, swing, int(crossings), int(expected)))
    return steps


def check_divider(steps, reported_ghz, low=TOGGLE_LOW_GHZ, high=TOGGLE_HIGH_GHZ,
                  count=TOGGLE_STEPS, threshold=TOGGLE_SWING_MV):
    """Replay the bench's fmax search; a step passes on its swing and its crossing count."""
    windows = {expected for _, _, _, expected in steps}
    if len(windows) > 1:
        raise CharError(f"fmax steps expect different crossing counts ({sorted(windows)})")
    passes = [(frequency, swing >= threshold and crossings == expected)
              for frequency, swing, crossings, expected in steps]
    return replay(passes, reported_ghz, "fmax", low, high, count)


def parse_rail_steps(log):
    """Steps of a full-swing output's rate search as (GHz, low %, high %) of VDD."""
    steps = []
    for line in log.splitlines():
        if not line.lstrip().startswith("rail_step"):
            continue
        match = RAIL_STEP.match(line)
        if not match:
            raise CharError(f"rail step is garbled: {line.strip()!r}")
        try:
            values = tuple(float(text) for text in match.groups())
        except ValueError:
            raise CharError(f"rail step is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CharError(f"rail step is garbled: {line.strip()!r}")
        steps.append((values[0] / 1e9, values[1], values[2]))
    return steps


def check_rails(steps, reported_ghz, low=TOGGLE_LOW_GHZ, high=TOGGLE_HIGH_GHZ,
                count=TOGGLE_STEPS, margin=RAIL_PCT):
    """Replay the rate search of a full-swing output: it must come within margin of both rails."""
    passes = [(frequency, low_pct <= margin and high_pct >= 100 - margin)
              for frequency, low_pct, high_pct in steps]
    return replay(passes, reported_ghz, "fmax", low, high, count)


# ------------------------------------------------------------------ tables
def _bias_runner(corner, netlist, workdir, others):
    from . import bias
    return bias.run_benches(corner_header(corner, netlist, others), workdir)


def _bias_loop_runner(corner, netlist, workdir, others):
    from . import bias
    return bias.run_loop(corner, netlist, workdir)


def _slice_runner(corner, netlist, workdir, others):
    from . import slice
    return slice.run_slice(corner_header(corner), netlist, workdir)


# benches that run decks of their own, by the name a description file gives
RUNNERS = {"bias": _bias_runner, "bias_loop": _bias_loop_runner, "slice": _slice_runner}


def log_figures(log, bench):
    """Named figures of a bench's log, with its rate searches replayed."""
    figures = parse_figures(log, bench.names)
    if "toggle_ghz" in figures:
        check_bisection(parse_steps(log), figures["toggle_ghz"])
    if "fmax_ghz" in figures:
        rails = parse_rail_steps(log)
        if rails:
            check_rails(rails, figures["fmax_ghz"])
        else:
            check_divider(parse_divider_steps(log), figures["fmax_ghz"])
    return figures


def run_bench(corner, netlist, bench, workdir, others=()):
    """Figures of one bench at one corner; a supply bench's come from its waveform.

    A divider bench's hold figures are counted in the records that its deck
    leaves, as the post of its sign-off bench does.
    """
    from . import hold, supply

    workdir = Path(workdir)
    if getattr(bench, "runner", None) is not None:
        return RUNNERS[bench.runner](corner, netlist, workdir, others)
    log = run_deck(deck_text(corner, netlist, bench.deck, others=others), workdir)
    if bench.supply is None:
        if any(name in hold.FIGURES for name in bench.names):
            log += "\n" + hold.post_text(hold.figures(workdir))
        return log_figures(log, bench)
    window = parse_figures(log, supply.WINDOW)
    times, values = supply.read_waveform(workdir / bench.supply)
    return supply.figures(times, values, window["window_from_s"], window["window_to_s"], corner.vdd)


# ------------------------------------------------------------------ figures of the sign-off run
def signoff_benches(config):
    """signoff's benches, by the deck a bench runs or by the runner of a command bench.

    Each is given with the corners at which the run simulates it: those of the
    specification rows on its figures, in the configuration and its includes.
    """
    data = read_toml(config, "sign-off configuration")
    entries = [data]
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        entries.append(read_toml(path, "included sign-off configuration"))
    corners = [entry["name"] for part in entries for entry in part.get("corner", [])
               if "process" in entry]
    runs = {}
    for part in entries:
        for row in part.get("spec", []):
            bench = str(row.get("figure", "")).split(".")[0]
            runs.setdefault(bench, set()).update(row.get("corners", corners))
    names = {}
    for entry in data.get("bench", []):
        if not isinstance(entry, dict) or "name" not in entry:
            raise CharError(f"sign-off configuration {config} has a garbled bench")
        key = ("deck", entry["deck"]) if "deck" in entry else ("runner", entry["name"])
        names[key] = (entry["name"], frozenset(runs.get(entry["name"], ())))
    return names


def signoff_name(bench, names, corner=None):
    """signoff's name of a bench that its run simulates at the corner, else None."""
    if getattr(bench, "runner", None) is not None:
        found = names.get(("runner", bench.runner))
    elif bench.supply is not None:
        found = None
    else:
        found = names.get(("deck", bench.deck))
    if found is None or (corner is not None and corner.name not in found[1]):
        return None
    return found[0]


def signoff_figures(run_dir, name, corner, bench):
    """Figures of a bench at a corner from the logs that signoff's spec run left.

    A post script of the bench prints into post.log beside run.log, and its
    figures are read with those of the deck.
    """
    folder = Path(run_dir) / "spec" / name / corner.name
    logs = [folder / log for log in ("run.log", "command.log") if (folder / log).is_file()]
    if len(logs) != 1:
        raise CharError(f"sign-off run {run_dir} holds {len(logs)} logs of bench {name} at "
                        f"{corner.name}, not one")
    text = logs[0].read_text(errors="replace")
    if (folder / "post.log").is_file():
        text += "\n" + (folder / "post.log").read_text(errors="replace")
    return log_figures(text, bench)


def characterise(netlist, benches, corners, workroot, workers=None, others=(), signoff=None):
    """Every bench at every corner, one folder and one ngspice thread a run.

    With signoff = (run folder, bench names), a bench that the sign-off run
    simulates is read from its log there instead of being simulated again.
    """
    workroot = Path(workroot)
    jobs = [(corner, bench) for corner in corners for bench in benches]
    workers = max(1, min(len(jobs), workers or os.cpu_count() or 1))

    def one(job):
        corner, bench = job
        name = signoff_name(bench, signoff[1], corner) if signoff else None
        if name is not None:
            return signoff_figures(signoff[0], name, corner, bench)
        return run_bench(corner, netlist, bench, workroot / corner.name / Path(bench.deck).stem,
                         others=others)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    figures = {corner.name: {} for corner in corners}
    for (corner, _), found in zip(jobs, results):
        figures[corner.name].update(found)
    return figures


def current_run():
    """Short commit of the tree, with + when it holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CharError("the run cannot be named: git gives no commit") from None
    return commit + ("+" if dirty else "")


CORNER_COLUMNS = ["corner", "process", "res", "cap", "vdd_v", "temp_c"]
TEXT_COLUMNS = ("corner", "process", "res", "cap", "run")


def write_table(path, source, corners, names, results, run):
    """Write the rows of these corners, keeping rows of other corners already there."""
    columns = CORNER_COLUMNS + list(names) + ["run"]
    rows = {}
    path = Path(path)
    # a table of other columns, such as an older layout, is written afresh
    lines = path.read_text().splitlines() if path.is_file() else []
    if len(lines) > 1 and lines[1] == ",".join(columns):
        old_columns, old_rows = read_table(path)
        if old_columns == columns:
            rows = {name: [str(row[column]) if not isinstance(row[column], float)
                           else f"{row[column]:.4g}" for column in columns]
                    for name, row in old_rows.items()}
    for corner in corners:
        if corner.name not in results:
            raise CharError(f"corner {corner.name} has no results")
        figures = results[corner.name]
        missing = [name for name in names if name not in figures]
        if missing:
            raise CharError(f"corner {corner.name} lacks {', '.join(missing)}")
        row = [corner.name, corner.process, corner.res, corner.cap, f"{corner.vdd:g}",
               f"{corner.temp:g}"]
        row += [f"{figures[name]:.4g}" for name in names] + [run]
        rows[corner.name] = row
    order = ["tt", "ss", "ff", "sf", "fs"]
    names_sorted = sorted(rows, key=lambda name: (order.index(name) if name in order else len(order), name))
    lines = [f"# generated by jetcml/char from {source}, do not edit", ",".join(columns)]
    lines += [",".join(rows[name]) for name in names_sorted]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"table {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated by jetcml/char"):
        raise CharError(f"table {path} is garbled")
    columns = lines[1].split(",")
    if columns[:len(CORNER_COLUMNS)] != CORNER_COLUMNS or columns[-1] != "run" \
            or len(set(columns)) != len(columns):
        raise CharError(f"table {path} has garbled columns")
    rows = {}
    for line in lines[2:]:
        cells = line.split(",")
        if len(cells) != len(columns):
            raise CharError(f"table {path} has a garbled row: {line!r}")
        row = dict(zip(columns, cells))
        for name in columns:
            if name in TEXT_COLUMNS:
                continue
            try:
                row[name] = float(row[name])
            except ValueError:
                raise CharError(f"table {path} has a garbled value in {name}: {row[name]!r}") from None
        rows[row["corner"]] = row
    return columns, rows


# ------------------------------------------------------------------ sign-off commands
def signoff_command(prog, run):
    """A bench command of signoff: run(header, netlist, folder) on its files, figures printed."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    try:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise CharError(f"{', '.join(missing)} is not set")
        found = run(Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                    Path(os.environ["SIGNOFF_NETLIST"]).resolve(), os.environ["SIGNOFF_DIR"])
    except CharError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0

