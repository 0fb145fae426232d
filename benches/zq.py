"""ngspice runner shared by every zapquadclock bench.

A bench body is plain ngspice: circuit lines and a .control block.  This
module puts in front of it what a signoff run supplies ($SIGNOFF_HEADER with
models, temperature and corner parameters; $SIGNOFF_NETLIST with the listed
leaf cells) or, outside a signoff run, the same built from the locked corner
table, so a deck runs the same way from `signoff sim` and by hand.

Every run gets its own folder with a .spiceinit (one thread, the BSIM-CMG
OSDI model).  A run that ngspice aborts, or whose log shows an error, raises
SimError: a failed simulation is never read as a figure.
"""
import contextlib
import fcntl
import os
import re
import resource
import subprocess
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIMITS = ROOT / "signoff" / "zapquadclock.limits.toml"
PARENTS = ("zq_ring", "zq_rdelay", "zq_core")
# Wire load on every local net, and the 2-fin mismatch sigma (0 unless a
# bench asks for mismatch).  Benches may override both with .param lines.
DEFAULTS = ".param cwire=0.15f mmsig=0\n"


class SimError(RuntimeError):
    """A simulation that failed, aborted or left a figure unmeasured."""


# ---------------------------------------------------------------- process slots
# Every ngspice (and Icarus) process of every bench draws from one
# machine-wide limit of as many processes as the machine has cores: a
# counting lock made of that many lock files in one folder outside the
# project (signoff runs the benches from copies of it), each held with
# flock while its process runs.  The kernel drops a dead holder's lock.
# It shares no result between benches, only the right to run.
SLOT_DIR = Path(os.environ.get("ZQ_SLOT_DIR", "/tmp/zapquadclock-slots"))
SLOT_WAIT = 0.25            # s between looks for a free slot while all are held
_STATS = {"now": 0, "max": 0}
_STATS_LOCK = threading.Lock()


def slot_count():
    return os.cpu_count() or 1


@contextlib.contextmanager
def slot():
    """Hold one of the machine's slot_count() process slots while the body
    runs (blocks until one is free)."""
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    fd = None
    while fd is None:
        for i in range(slot_count()):
            f = os.open(SLOT_DIR / f"slot{i}", os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(f)
                continue
            fd = f
            break
        if fd is None:
            time.sleep(SLOT_WAIT)
    with _STATS_LOCK:
        _STATS["now"] += 1
        _STATS["max"] = max(_STATS["max"], _STATS["now"])
    try:
        yield
    finally:
        with _STATS_LOCK:
            _STATS["now"] -= 1
        fcntl.flock(fd, fcntl.LOCK_UN)
        os.close(fd)


@contextlib.contextmanager
def slots(n):
    """Hold n of the machine's process slots while the body runs: one for
    each thread of a multi-threaded tool (taken one at a time, each as it
    comes free; no bench but the flow takes more than one)."""
    n = max(1, min(int(n), slot_count()))
    with contextlib.ExitStack() as held:
        for _ in range(n):
            held.enter_context(slot())
        yield n


def run_slot(cmd, **kw):
    """subprocess.run(cmd, **kw) inside a process slot."""
    with slot():
        return subprocess.run(cmd, **kw)


def cpu_figures():
    """This bench's own cost so far: the CPU minutes of every child process
    it has waited for (ngspice, Icarus; user + system, summed over
    processes), and the largest number of them that ran at once."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"cpu_min": (r.ru_utime + r.ru_stime) / 60.0, "procs_max": _STATS["max"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_table():
    with open(LIMITS, "rb") as f:
        data = tomllib.load(f)
    return {c["name"]: c for c in data["corner"]}


def corner_value(key, corner=None):
    """A corner quantity (vdd, temp, vddring, rfac, cfac) from the environment
    signoff sets, else from the locked table."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env:
        return float(env)
    c = corner_table()[corner or corner_name()]
    if key in ("vdd", "temp"):
        return float(c[key])
    return float(c["params"][key])


def header(corner=None):
    if os.environ.get("SIGNOFF_HEADER") and corner in (None, corner_name()):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    c = corner_table()[corner or corner_name()]
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    lines = [f"* corner {c['name']} (from {LIMITS.name})", f".option seed={seed}",
             f".include {PDK}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c["params"].items()]
    return "\n".join(lines) + "\n"


def leaf_cells():
    return sorted(p.stem for p in (ROOT / "analog").glob("zq_*.sp")
                  if p.stem not in PARENTS)


def used_cells(body):
    """Leaf cells named in a deck body or in the parents it includes."""
    text = body
    for n in PARENTS:
        if n in body and (ROOT / "analog" / f"{n}.sp").exists():
            text += (ROOT / "analog" / f"{n}.sp").read_text()
    return [n for n in leaf_cells() if re.search(rf"\b{n}\b", text)]


def netlist(cells=None):
    """The leaf cells: signoff's netlist in a signoff run, else analog/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    names = leaf_cells() if cells is None else cells
    return "".join(f".include {ROOT}/analog/{n}.sp\n" for n in names)


def parents(*names):
    return "".join(f".include {ROOT}/analog/{n}.sp\n" for n in names)


def rundir(name):
    base = os.environ.get("SIGNOFF_DIR") or str(ROOT / "runs" / corner_name())
    d = Path(base) / name
    d.mkdir(parents=True, exist_ok=True)
    return d


_FIG = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$")
_BAD = re.compile(r"(?i)(^\s*error|\berror:|aborted|timestep too small|simulation interrupted|"
                  r"could not find|unknown (subckt|model|parameter)|no such vector|"
                  r"meas\w*\s.*\bfailed!)")


_RUSAGE = {"stack"}  # lines of `rusage all` that look like figures


def figures(text):
    """`name = number` lines of a log, in order (the last value of a name wins)."""
    out = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if m and m.group(1).lower() not in _RUSAGE:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def run(body, name, corner=None, cells=None, extra="", want=(), ok_fail=()):
    """Write and run one deck; return (figures, log text, folder).

    body   -- circuit and .control lines (no title, models or cells)
    want   -- figure names that must be present, else SimError
    ok_fail -- substrings of log lines that may say 'failed' harmlessly
    """
    d = rundir(name)
    (d / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    deck = (f"* zapquadclock bench {name}\n" + header(corner) + DEFAULTS + extra
            + netlist(used_cells(body) if cells is None else cells) + body.replace("$ROOT", str(ROOT)).replace(
                "$RECEIVER", f".include {kit_cell()}") + "\n.end\n")
    (d / f"{name}.sp").write_text(deck)
    p = run_slot(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + "\n" + p.stderr
    (d / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if _BAD.search(l)
           and not any(s in l for s in ok_fail)]
    if p.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice exit {p.returncode}; "
                       + "; ".join(bad[:5]) + f" (log: {d / (name + '.log')})")
    figs = figures(p.stdout)
    missing = [w for w in want if w.lower() not in figs]
    if missing:
        raise SimError(f"{name}: not measured: {', '.join(missing)} (log: {d / (name + '.log')})")
    return figs, log, d


def ms_per_step(log):
    """Transient time per accepted time point, from `rusage all`."""
    t = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", log)
    n = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    if not (t and n) or int(n.group(1)) == 0:
        raise SimError("no transient timing in the log (rusage all missing?)")
    return 1000.0 * float(t.group(1)) / int(n.group(1))


def read_raw_columns(path):
    """Read an ngspice `wrdata` file: columns t, v1, t, v2, ... -> (t, [v...])."""
    import numpy as np
    a = np.loadtxt(path, ndmin=2)
    if a.size == 0:
        raise SimError(f"{path}: empty waveform file")
    return a[:, 0], [a[:, i] for i in range(1, a.shape[1], 2)]


KIT_CELLS = PDK / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
RECEIVER = "INVx8_ASAP7_75t_L"


def kit_cell(cell=RECEIVER):
    """A kit standard cell for ngspice with the OSDI model.

    The kit's .sp names its devices M...; the BSIM-CMG OSDI model needs N...,
    and takes no W (fins set it).  The cell and its parasitic subcircuits
    (PM_CELL%PIN) are copied with those two changes into runs/_kit/, outside
    the repository, at run time; nothing of the kit is committed.
    """
    d = ROOT / "runs" / "_kit"
    d.mkdir(parents=True, exist_ok=True)
    out_path = d / f"{cell}.sp"
    if out_path.exists():
        return out_path
    keep, block = [], []
    for line in KIT_CELLS.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            block = [line]
            continue
        if block:
            block.append(line)
            if low.startswith(".ends"):
                name = block[0].split()[1]
                if name == cell or name.startswith(f"PM_{cell}%"):
                    keep.extend(block)
                block = []
    if not any(l.split()[1] == cell for l in keep if l.lower().startswith(".subckt")):
        raise SimError(f"{cell} not found in {KIT_CELLS}")
    conv = []
    for line in keep:
        if line.startswith("*"):
            continue
        if line and line[0] in "Mm":
            line = "N" + re.sub(r"\s+[Ww]=\S+", "", line[1:])
        conv.append(line)
    # a name of this process's and thread's own: two first runs at once each write their
    # copy and the last rename wins (one shared .tmp name raced)
    tmp = out_path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(f"* {cell} from {KIT_CELLS}, devices renamed M->N for OSDI "
                   "(written by benches/zq.py at run time)\n" + "\n".join(conv) + "\n")
    tmp.replace(out_path)
    return out_path
