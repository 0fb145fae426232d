"""Netlist rules of the leaf cells (docs/conventions.md, section "Cells").

Kind "models" of signoff does not check that the listed blocks are
transistors; these tests do.  For every cell of signoff/zapquadclock.toml
([library] cells; analog/zq_*.sp without the parents while that file is
missing) and every other leaf file in analog/, analog/CELL.sp must hold:
- exactly one .subckt, named as the cell, ports in the architecture's order;
- at least one FinFET (N... nmos_lvt|pmos_lvt), and only FinFETs, ideal R
  and C, and subcircuit instances;
- no behavioural source: no B, E, F, G, H or A element, no XSPICE model;
- delvtrand={mmsig*sqrt(2/NFIN)*agauss(0,1,1)} on every FinFET, NFIN its
  own nfin; an nfin written as an expression E (nfin={36*k}) takes
  delvtrand={mmsig*sqrt(2/(E))*agauss(0,1,1)} with E exactly the same text;
- a `C... NET vss {cwire}` on every local net (not a port, not vss/vdd);
- {R*rfac} on every R, cfac on every C but the wire caps.
A test that fails here names the cell and the rule; the fix is in the cell.

Then one short ngspice run through benches/zq.py shows that two instances of
one device draw different delvtrand values when mmsig=15m (fixed seed), the
same values again with the same seed, and equal (zero) values when mmsig=0.
"""
import re
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOML = ROOT / "signoff" / "zapquadclock.toml"
PARENTS = ("zq_ring", "zq_rdelay", "zq_core")
RAILS = {"vss", "vdd", "0"}

# Ports in order: architecture, section "Leaf cells", first table.
PORTS = {
    "zq_bias": "vdd vss en nb pb",
    "zq_pfd": "vdd vss ref fb up upb dn dnb",
    "zq_cp": "vdd vss up upb dn dnb out dum en nb pb",
    "zq_cpamp": "vdd vss inp out nb",
    "zq_lpf": "vctrl vctrl_f vmid hold vss",
    "zq_trk": "vdd vss vctrl vmid hold vtrk nb hi lo",
    "zq_dcell": "vdd vss inp inn outp outn vc vtrk vcan kick b0 b1 b2 b3",
    "zq_div2": "vdd vss clk rstb q qb",
    "zq_div789": "vdd vss clk rstb s0 s1 out",
    "zq_mixer": "lop lon rfp rfn ifp ifn vss",
    "zq_tia": "vdd vss inp inn outp outn nb",
    # vcan0 added by the issue on the path's noise (review T1): the delay
    # loop's references return to the ring's rest level; the architecture's
    # table does not list it yet
    "zq_oscan": "vdd vss vp vn ip in nb vrep vcan0",
    "zq_vga": "vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn",
    "zq_iqbuf": "vdd vss inp inn outp outn dt0 dt1 dt2 dt3 dt4 dt5 sk0 sk1 sk2 sk3 sk4",
    "zq_xorpd": "vdd vss ip in qp qn sel swap outp outn",
    "zq_dutydet": "vdd vss inp inn swap outp outn",
    "zq_lockwin": "vdd vss up dn inwin",
    "zq_sacomp": "vdd vss inp inn clk swap q",
    # a leaf cell added by review R3 (the architecture's table gains its row
    # with the issue that adds it)
    "zq_vcref": "nb hold vcan0 vss vdd",       # vdd for its follower (review T1); not in the table yet
}

# XSPICE code models (ngspice manual, chapter "Behavioral Modeling"): digital
# ones all start with d_.
XSPICE = {"adc_bridge", "dac_bridge", "gain", "summer", "mult", "divide", "limit",
          "climit", "pwl", "int", "s_xfer", "slew", "lcouple", "core", "hyst",
          "sine", "triangle", "square", "oneshot", "aswitch", "zener", "ilimit",
          "cmeter", "lmeter", "filesource", "multi_input_pwl", "delay", "pswitch",
          "table2d", "table3d", "sidiode", "real_gain", "real_delay", "real_to_v"}


# ---------------------------------------------------------------- which cells

def toml_cells():
    if not TOML.exists():
        return None
    with open(TOML, "rb") as f:
        data = tomllib.load(f)
    cells = data.get("library", {}).get("cells")
    return list(cells) if cells else None


def analog_leaves():
    return sorted(p.stem for p in (ROOT / "analog").glob("zq_*.sp") if p.stem not in PARENTS)


def cells_to_check():
    listed = toml_cells()
    return sorted(set(listed or []) | set(analog_leaves()))


CELLS = cells_to_check()


# ---------------------------------------------------------------- parsing

def _strip_comment(line):
    """Drop a `$` or `;` inline comment (ngspice: `$` after white space)."""
    line = re.split(r"(?:^|\s)\$|;", line, maxsplit=1)[0]
    return line.rstrip()


def logical_lines(text):
    """(first physical line number, text) with `+` continuations joined and
    `*`, `$`, `;` comments removed."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = _strip_comment(s)
        if not s.strip():
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError(f"line {n}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((n, s))
    return out


def tokens(line):
    """Split at white space outside {} and (), with `k = v` glued to `k=v`."""
    line = re.sub(r"\s*=\s*", "=", line)
    toks, cur, depth = [], "", 0
    for ch in line:
        if ch in "{(":
            depth += 1
        elif ch in "})":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                toks.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        toks.append(cur)
    return toks


class Cell:
    def __init__(self, name):
        self.name = name
        self.path = ROOT / "analog" / f"{name}.sp"
        if not self.path.exists():
            pytest.fail(f"{name}: analog/{name}.sp is missing")
        self.lines = logical_lines(self.path.read_text())
        self.subckts = []        # (name, ports)
        self.body = []           # (lineno, tokens) inside the subckt
        self.outside = []        # element lines outside any subckt
        self.models = []         # (lineno, tokens) of .model lines
        inside = False
        for n, s in self.lines:
            t = tokens(s.lower())
            key = t[0]
            if key == ".subckt":
                ports = []
                for tok in t[2:]:
                    if "=" in tok or tok == "params:":
                        break
                    ports.append(tok)
                self.subckts.append((t[1] if len(t) > 1 else "", ports))
                inside = True
            elif key == ".ends":
                inside = False
            elif key == ".model":
                self.models.append((n, t))
            elif key.startswith("."):
                continue
            elif inside:
                self.body.append((n, t))
            else:
                self.outside.append((n, t))
        self.ports = self.subckts[0][1] if self.subckts else []

    def elements(self, letters):
        return [(n, t) for n, t in self.body + self.outside if t[0][0] in letters]

    @staticmethod
    def split(t):
        """An element's nets, model or value, and k=v parameters."""
        params = {}
        pos = []
        for tok in t[1:]:
            if "=" in tok and not tok.startswith("{"):
                k, v = tok.split("=", 1)
                params[k] = v
            else:
                pos.append(tok)
        letter = t[0][0]
        if letter in "rcl":
            return pos[:2], (pos[2] if len(pos) > 2 else params.get({"r": "r", "c": "c", "l": "l"}[letter])), params
        if letter in "vi":
            return pos[:2], " ".join(pos[2:]), params
        # N, M, X, D, Q, ...: nets then the model or subcircuit name
        return pos[:-1], (pos[-1] if pos else None), params

    def nets(self):
        out = set()
        for _, t in self.body:
            nets, _, _ = self.split(t)
            out.update(nets)
        return out

    def where(self, n):
        return f"analog/{self.name}.sp:{n}"


_cache = {}


def cell(name):
    if name not in _cache:
        _cache[name] = Cell(name)
    return _cache[name]


def _nospace(s):
    return re.sub(r"\s+", "", s or "")


# ---------------------------------------------------------------- rules

def test_some_cells_to_check():
    assert CELLS, "no leaf cells: neither signoff/zapquadclock.toml [library] cells nor analog/zq_*.sp"


def test_every_leaf_in_analog_is_listed():
    """A leaf cell missing from [library] cells would escape signoff."""
    listed = toml_cells()
    if listed is None:
        pytest.skip("signoff/zapquadclock.toml has no [library] cells yet")
    missing = [c for c in analog_leaves() if c not in listed]
    assert not missing, f"leaf cells in analog/ not listed in {TOML.name}: {missing}"
    parents = [c for c in listed if c in PARENTS]
    assert not parents, f"parents listed as cells (a listed parent hides its children): {parents}"


@pytest.mark.parametrize("name", CELLS)
def test_one_subckt_named_as_the_cell(name):
    c = cell(name)
    names = [s for s, _ in c.subckts]
    assert names.count(name) == 1, f"{name}: {names.count(name)} .subckt {name} in {c.path.name}"
    assert names == [name], f"{name}: other subcircuits in the file: {names}"
    assert not c.outside, f"{name}: element lines outside the subcircuit: " + \
        ", ".join(c.where(n) for n, _ in c.outside)


@pytest.mark.parametrize("name", CELLS)
def test_ports_in_architecture_order(name):
    if name not in PORTS:
        pytest.fail(f"{name}: not a leaf cell of the architecture's table")
    assert cell(name).ports == PORTS[name].split(), \
        f"{name}: ports {' '.join(cell(name).ports)} != architecture {PORTS[name]}"


@pytest.mark.parametrize("name", CELLS)
def test_has_finfets(name):
    c = cell(name)
    fins = [t for _, t in c.elements("n") if c.split(t)[1] in ("nmos_lvt", "pmos_lvt")]
    assert fins, f"{name}: no FinFET (N... nmos_lvt|pmos_lvt)"


@pytest.mark.parametrize("name", CELLS)
def test_no_behavioural_source(name):
    c = cell(name)
    bad = [f"{c.where(n)} {t[0]}" for n, t in c.elements("befgha")]
    for n, t in c.models:
        mtype = t[2].split("(")[0] if len(t) > 2 else ""
        if mtype.startswith("d_") or mtype in XSPICE:
            bad.append(f"{c.where(n)} .model {t[1]} {mtype} (XSPICE)")
    assert not bad, f"{name}: behavioural sources: {bad}"


@pytest.mark.parametrize("name", CELLS)
def test_only_finfets_r_c_and_instances(name):
    """Transistors, and ideal R and C where they are the natural element:
    no ideal V, I, L, switch, diode or bipolar, no M device (the OSDI model
    needs N), no FinFET of another flavour than LVT."""
    c = cell(name)
    bad = []
    for n, t in c.body:
        letter = t[0][0]
        if letter == "n":
            model = c.split(t)[1]
            if model not in ("nmos_lvt", "pmos_lvt"):
                bad.append(f"{c.where(n)} {t[0]} model {model}")
        elif letter not in "rcx" and letter not in "befgha":   # those: test above
            bad.append(f"{c.where(n)} {t[0]}")
    assert not bad, f"{name}: elements other than FinFETs, R, C, X: {bad}"


_DVT = re.compile(r"^\{mmsig\*sqrt\(2/\{?([^{}()]+)\}?\)\*agauss\(0,1,1\)\}$")
# an nfin written as an expression E: sqrt(2/(E)), E matched as text below
_DVT_EXPR = re.compile(r"^\{mmsig\*sqrt\(2/\((.+)\)\)\*agauss\(0,1,1\)\}$")
_NUMBER = re.compile(r"^[0-9]+(\.[0-9]*)?$")


def delvtrand_problem(nfin, d):
    """None if delvtrand d suits a device of fin count nfin, else the reason.
    A plain number N takes sqrt(2/N) (compared as numbers); an expression E
    takes sqrt(2/(E)) with E the same text as the nfin (white space and the
    outer braces aside)."""
    nfin = _nospace(nfin)
    if nfin.startswith("{") and nfin.endswith("}"):
        nfin = nfin[1:-1]
    dd = _nospace(d)
    if _NUMBER.match(nfin):
        m = _DVT.match(dd)
        if not m:
            return f"delvtrand={d} is not {{mmsig*sqrt(2/NFIN)*agauss(0,1,1)}}"
        k = m.group(1)
        try:
            same = float(k) == float(nfin)
        except ValueError:
            same = False
        return None if same else f"sqrt(2/{k}) but nfin={nfin}"
    m = _DVT_EXPR.match(dd)
    if not m:
        return f"delvtrand={d} is not {{mmsig*sqrt(2/({nfin}))*agauss(0,1,1)}}"
    if m.group(1) != nfin:
        return f"sqrt(2/({m.group(1)})) but nfin={{{nfin}}}"
    return None


@pytest.mark.parametrize("name", CELLS)
def test_delvtrand_on_every_finfet(name):
    c = cell(name)
    bad = []
    for n, t in c.elements("n"):
        _, _, p = c.split(t)
        nfin = _nospace(p.get("nfin")).strip("{}")
        d = p.get("delvtrand")
        if not nfin:
            bad.append(f"{c.where(n)} {t[0]}: no nfin")
            continue
        if d is None:
            bad.append(f"{c.where(n)} {t[0]}: no delvtrand")
            continue
        why = delvtrand_problem(p.get("nfin"), d)
        if why:
            bad.append(f"{c.where(n)} {t[0]}: {why}")
    assert not bad, f"{name}: " + "; ".join(bad)


def test_delvtrand_rule_on_expressions():
    """The rule itself: a plain nfin as before; an expression nfin only with
    its own text inside sqrt(2/(...))."""
    ok = "{mmsig*sqrt(2/(36*k))*agauss(0,1,1)}"
    assert delvtrand_problem("{36*k}", ok) is None
    assert delvtrand_problem("{ 36 * k }", "{mmsig * sqrt(2/(36 * k)) * agauss(0, 1, 1)}") is None
    assert delvtrand_problem("4", "{mmsig*sqrt(2/4)*agauss(0,1,1)}") is None
    assert delvtrand_problem("4", "{mmsig*sqrt(2/4.0)*agauss(0,1,1)}") is None
    assert delvtrand_problem("{36*k}", "{mmsig*sqrt(2/(36))*agauss(0,1,1)}")        # not its own nfin
    assert delvtrand_problem("{36*k}", "{mmsig*sqrt(2/(k*36))*agauss(0,1,1)}")      # same value, other text
    assert delvtrand_problem("{36*k}", "{mmsig*sqrt(2/36*k)*agauss(0,1,1)}")        # no parentheses: 2/36 times k
    assert delvtrand_problem("{36*k}", "{mmsig*sqrt(2/(36*k))*agauss(0,1,2)}")      # other distribution
    assert delvtrand_problem("{36*k}", "{mmsig*sqrt(2/(36*k))}")                    # no draw
    assert delvtrand_problem("4", "{mmsig*sqrt(2/(4))*agauss(0,1,1)}")            # a plain number stays plain
    assert delvtrand_problem("4", "{mmsig*sqrt(2/8)*agauss(0,1,1)}")
    assert delvtrand_problem("4", "0")


def _wire_caps(c):
    nets = set()
    for _, t in c.elements("c"):
        ns, v, _ = c.split(t)
        if _nospace(v) == "{cwire}" and len(ns) == 2 and "vss" in ns:
            nets.update(x for x in ns if x != "vss")
    return nets


@pytest.mark.parametrize("name", CELLS)
def test_wire_cap_on_every_local_net(name):
    c = cell(name)
    local = c.nets() - set(c.ports) - RAILS
    missing = sorted(local - _wire_caps(c))
    assert not missing, f"{name}: local nets without `Cw_NET NET vss {{cwire}}`: {missing}"


@pytest.mark.parametrize("name", CELLS)
def test_resistors_carry_rfac(name):
    c = cell(name)
    bad = []
    for n, t in c.elements("r"):
        _, v, _ = c.split(t)
        if not (v and v.startswith("{") and re.search(r"\brfac\b", v)):
            bad.append(f"{c.where(n)} {t[0]} = {v}")
    assert not bad, f"{name}: resistors without {{R*rfac}}: {bad}"


@pytest.mark.parametrize("name", CELLS)
def test_capacitors_carry_cfac(name):
    c = cell(name)
    bad = []
    for n, t in c.elements("c"):
        _, v, _ = c.split(t)
        if _nospace(v) == "{cwire}":
            continue
        if not (v and v.startswith("{") and re.search(r"\bcfac\b", v)):
            bad.append(f"{c.where(n)} {t[0]} = {v}")
    assert not bad, f"{name}: capacitors without {{C*cfac}}: {bad}"


# ---------------------------------------------------------------- parser self-check

def test_parser_handles_continuations_and_comments():
    text = ("* header\n.subckt zq_x vdd vss a\n"
            "Nn1 a b vss vss nmos_lvt L=20n $ comment with nfin=9\n"
            "* a comment inside a continued line\n"
            "+ nfin = 4 delvtrand = {mmsig * sqrt(2/4) * agauss(0, 1, 1)} ; why\n"
            "Cw_b b vss {cwire} $ wire\n.ends zq_x\n")
    ls = logical_lines(text)
    t = tokens(ls[1][1].lower())
    nets, model, p = Cell.split(t)
    assert nets == ["a", "b", "vss", "vss"] and model == "nmos_lvt"
    assert p["nfin"] == "4"
    assert _DVT.match(_nospace(p["delvtrand"])).group(1) == "4"
    assert Cell.split(tokens(ls[2][1].lower()))[:2] == (["b", "vss"], "{cwire}")


# ---------------------------------------------------------------- mismatch draws

MM_BODY = """
.subckt mmunit d g vss
Nm1 d g vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)}
.ends mmunit
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vg g 0 {vdd/2}
X1 d1 g 0 mmunit
X2 d2 g 0 mmunit
.control
op
let dv1 = @n.x1.nm1[delvtrand]
let dv2 = @n.x2.nm1[delvtrand]
let id1 = -i(vd1)
let id2 = -i(vd2)
print dv1 dv2 id1 id2
.endc
"""


def _mm_run(mmsig, seed, tag):
    import zq
    figs, _, _ = zq.run(MM_BODY, f"test_mismatch_{tag}", corner="tt", cells=[],
                        extra=f".param mmsig={mmsig}\n.options seed={seed}\n",
                        want=("dv1", "dv2", "id1", "id2"))
    return figs


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_two_instances_draw_their_own_delvtrand():
    """Two instances of one 2-fin device: different threshold offsets and
    currents at mmsig=15m, the same draw again with the same seed, none at
    mmsig=0."""
    a = _mm_run("15m", 1, "a")
    assert a["dv1"] != a["dv2"]
    assert abs(a["dv1"]) < 6 * 15e-3 and abs(a["dv2"]) < 6 * 15e-3
    assert (a["dv1"], a["dv2"]) != (0.0, 0.0)
    assert abs(a["id1"] / a["id2"] - 1) > 1e-6
    b = _mm_run("15m", 1, "b")
    assert (b["dv1"], b["dv2"]) == (a["dv1"], a["dv2"]), "same seed, different draws"
    z = _mm_run("0", 1, "zero")
    assert z["dv1"] == 0 and z["dv2"] == 0
    assert z["id1"] == z["id2"]
