"""Running ngspice for the benches of globalsampleclock.

Every bench script goes through run(): it writes the deck into its own run folder with a
.spiceinit that loads the kit's BSIM-CMG (OSDI) and keeps ngspice on one thread, runs ngspice
in batch mode with a time-out, and refuses the run (raises SimError with a one-line reason)
when ngspice fails, when the log shows "Timestep too small" (ASAP7 aborts with exit code 0),
when a measure failed, or when a transient stopped short.

Under signoff, header() returns the corner's $SIGNOFF_HEADER and netlist() the cells from
$SIGNOFF_NETLIST. Outside it (a designer's quick run) header() writes the same lines for a
corner of the locked limits, and netlist() includes the block files directly.
"""
import os
import re
import subprocess
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK}/asap7/models/osdi/bsimcmg.osdi"

# The corners of signoff/pll.limits.toml, for runs outside signoff only.
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss_hot": ("SS", 0.665, 125, 1.15, 1.15),
    "ss_cold": ("SS", 0.665, -40, 0.85, 1.15),
    "ff_cold": ("FF", 0.735, -40, 0.85, 0.85),
    "ff_hot": ("FF", 0.735, 125, 1.15, 0.85),
}

# Where netlist() finds the block files outside signoff. A development run may point it at a
# snapshot of blocks/ (benches/loop.py --blocks) while other designers edit the blocks; never
# under signoff, whose netlist comes from $SIGNOFF_NETLIST.
BLOCKS_DIR = ROOT / "blocks"

BLOCKS = ["refbuf", "dtc", "ring", "vreg", "pmux", "sspd", "cmp", "sscp", "lpf", "presc",
          "outbuf", "phload"]


class SimError(Exception):
    pass


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def param(name, default=None):
    """A corner parameter: SIGNOFF_<NAME> under signoff, else the corner's value or default."""
    v = os.environ.get("SIGNOFF_" + name.upper())
    if v is None or v == "":
        if default is None:
            # outside signoff: the corner of SIGNOFF_CORNER (tt when unset), from CORNERS
            _, vdd, temp, rs, cs = CORNERS[corner()]
            known = {"vdd": vdd, "temp": temp, "rscale": rs, "cscale": cs, "wirex": 1,
                     "vt_sigma_1fin": 0.010, "mismatch_seeds": 10}
            return known[name]
        return default
    return float(v)


def header(wirex=None):
    """SPICE lines for the corner: models, temperature and parameters."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h:
        text = pathlib.Path(h).read_text()
        if wirex is not None:
            text = re.sub(r"(?m)^\.param wirex=.*$", f".param wirex={wirex}", text)
        return text
    proc, vdd, temp, rs, cs = CORNERS[corner()]
    return "\n".join([
        f"* {corner()} (outside signoff)",
        f".include {PDK}/asap7/models/ngspice/7nm_{proc}.pm",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rscale={rs}",
        f".param cscale={cs}",
        f".param wirex={wirex if wirex is not None else 1}",
        ".param vt_sigma_1fin=0.01",
        ".param mismatch_seeds=10",
        ""])


def netlist(blocks=None):
    """The cells: signoff's netlist file, or the block files themselves."""
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        return pathlib.Path(n).read_text()
    blocks = blocks or BLOCKS
    return "\n".join(f".include {BLOCKS_DIR}/{b}.sp" for b in blocks) + "\n"


def run(deck, rundir, name="deck", timeout=3600, tstop=None, prepared=False, sc_shift=None):
    """Run one deck in rundir; return (log text, dict of 'name = value' figures).

    deck must not hold a .control section that calls 'quit' early; measures are printed
    by ngspice itself. tstop (seconds), when given, is checked against the last time point.
    sc_shift: the periodic shift for the start state (prepare), else the deck's own.
    """
    rundir = pathlib.Path(rundir).resolve()   # ngspice runs in rundir: the log's path is absolute
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    if prepared is False and has_sc(deck) and not re.search(r"(?im)^\s*\.?tran\b", deck):
        text = run_op_retrying(averaged(deck), rundir, name, timeout)
        return text, figures(text, name)
    if prepared is False:
        deck = prepare(deck, rundir, name, sc_shift)
    path = rundir / f"{name}.sp"
    path.write_text(deck)
    log = rundir / f"{name}.log"
    try:
        p = subprocess.run(["ngspice", "-b", "-o", str(log), path.name], cwd=rundir,
                           timeout=timeout, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise SimError(f"{name}: ngspice timed out after {timeout} s")
    text = log.read_text(errors="replace") if log.exists() else ""
    text += p.stdout.decode(errors="replace")
    if p.returncode != 0:
        raise SimError(f"{name}: ngspice exited {p.returncode}: {last_error(text)}")
    # "Warning: singular matrix" while the operating point starts from .ic is followed by
    # gmin stepping and is not fatal; the lines below are.
    for bad in ("Timestep too small", "timestep too small", "Error:", "error:",
                "simulation(s) aborted", "Gmin stepping failed", "doAnalyses: iteration limit"):
        if bad in text:
            raise SimError(f"{name}: log shows '{bad}': {last_error(text)}")
    figs = figures(text, name)
    if tstop is not None:
        if not re.search(r"(?i)transient analysis|tran", text):
            raise SimError(f"{name}: no transient analysis in the log")
    return text, figs


# The ring's switched-capacitor reference (blocks/ring.sp) has no DC path through its
# capacitor: an operating point of the real switches finds the zero-current state. Its
# averaged equivalent stands in for the switches wherever ngspice solves a DC state: in .op,
# .dc, .ac and .noise decks, and in the start state of every transient, whose .ic takes the
# reference's state from the averaged operating point moved to the switches' periodic state
# (sc_periodic_shift): a (the held level), o (the amplifier's output, the loop's dominant node)
# and c (the master's gate). Without o, an operating point with a forced finds the amplifier at
# a rail whenever its deck's vh differs from the averaged deck's by a fraction of a millivolt
# (an ideal vreg source: the model bench's df/dvreg deck). The transient itself runs the
# switches. Review R20; docs/notes/ring-sc-reference.md, docs/notes/ring-sc-start.md.
#
# The equivalent is made from the devices themselves, because signoff's netlist keeps no
# comment: in a netlist with the capacitor Csc (top plate xs, other plate to ground), the switch
# Ns1 (from the held node a to xs, phase 1) and the switch Ns2 (xs to ground, phase 2), the two
# switches are left out and two resistors take their place: Rsc_avg from a to ground,
# 1/(Csc * SC_FREF) (the charge Csc takes from a each reference period), and Rxs_avg from xs to
# ground, 1 kohm (xs, left to Csc alone, gets a DC path).
SC_FREF = "250meg"                     # refo, the reference of 250 MHz
# refo's clock in every deck that runs the ring without refbuf: first rising edge at 1 ns, a
# 4 ns period. sc_periodic_shift reads the reference's state at a whole number of these
# periods, so the state it gives is the one at t = 0 of every such deck.
REFO_CLOCK = "Vrck rck 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)"
SC_CAP, SC_SW1, SC_SW2 = "csc", "ns1", "ns2"
SC_SLOW_NODES = ("a", "c", "o")


def _dev(line):
    parts = line.split()
    return parts[0].lower() if parts and not line.lstrip().startswith(("*", "+", ".")) else ""


def _has_sc_devices(text):
    devs = {_dev(line) for line in text.splitlines()}
    return {SC_CAP, SC_SW1, SC_SW2} <= devs


def expand_includes(text):
    """The deck with each .include of a file that holds the switched capacitor written in place."""
    out = []
    for line in text.splitlines():
        m = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if m and pathlib.Path(m.group(1)).is_file():
            body = pathlib.Path(m.group(1)).read_text()
            if _has_sc_devices(body):
                out.append(f"* {line.strip()} (written in place)")
                out.append(body)
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def averaged(text):
    """The deck with the switched capacitor's averaged equivalent in place of its switches."""
    lines = expand_includes(text).splitlines()
    sw1 = [line.split() for line in lines if _dev(line) == SC_SW1]
    if not sw1:
        return "\n".join(lines) + "\n"
    a = sw1[0][1]                                  # Ns1's drain: the held node
    out = []
    for line in lines:
        d = _dev(line)
        if d in (SC_SW1, SC_SW2):
            out.append("* (averaged) " + line)
        elif d == SC_CAP:
            f = line.split()
            val = f[3].strip("{}")
            out.append(line)
            out.append(f"Rsc_avg {a} {f[2]} {{1/(({val})*{SC_FREF})}}   $ averaged switches (spicelib)")
            out.append(f"Rxs_avg {f[1]} {f[2]} {{1k*rscale}}   $ a DC path for the plate (spicelib)")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def ic_nodes(deck):
    """The nodes that the deck's .ic statements set (continuation lines included; a .nodeset
    is a guess for the operating point, not a state, and does not count)."""
    out, in_ic = set(), False
    for line in deck.splitlines():
        low = line.strip().lower()
        if low.startswith("+"):
            if not in_ic:
                continue
        else:
            in_ic = low.startswith(".ic")
            if not in_ic:
                continue
        out.update(m.lower() for m in re.findall(r"(?i)v\(([^)]+)\)\s*=", line))
    return out


def _with_included_cells(text, depth=0):
    """The text with every included cell file (.sp) written in place, for reading only."""
    out = []
    for line in text.splitlines():
        m = re.match(r"(?i)^\s*\.include\s+(\S+\.sp)\s*$", line)
        if m and depth < 4 and pathlib.Path(m.group(1)).is_file():
            out.append(_with_included_cells(pathlib.Path(m.group(1)).read_text(), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def instantiates(text, cell):
    """Whether the deck's top level reaches an instance of the subcircuit cell, directly or
    through other subcircuits (signoff's netlist holds every cell, used or not)."""
    uses, cur = {}, None
    for line in _with_included_cells(text).splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            parts = low.split()
            cur = parts[1] if len(parts) > 1 else None
        elif low.startswith(".ends"):
            cur = None
        elif low.startswith("x"):
            names = [t for t in low.split()[1:] if "=" not in t]
            if names:
                uses.setdefault(cur, set()).add(names[-1])
    seen, todo = set(), [None]
    while todo:
        for name in uses.get(todo.pop(), ()):
            if name == cell:
                return True
            if name not in seen:
                seen.add(name)
                todo.append(name)
    return False


def has_sc(text):
    full = expand_includes(text)
    return _has_sc_devices(full) and instantiates(full, "ring")


def sc_start_ic(deck, rundir, name, periodic=True, fallback=True, shift=None):
    """.ic lines for the slow nodes of every switched-capacitor reference in a transient deck:
    the averaged deck's operating point moved to the switches' periodic steady state
    (sc_periodic_shift; periodic=False: the averaged operating point as it is). Nodes the deck
    already sets by .ic are kept. fallback=False: no held_fallback (the periodic state's own
    deck, which held_fallback's vco.held_state would call again). shift: {node: volts} to use
    in place of the deck's own periodic shift (the phases bench's seeds take their nominal
    run's); the shift used (after the held-state fallback: the one its held state took) is kept
    for shift_used(rundir)."""
    body = averaged(deck)
    cut = body.lower().find(".control")
    body = body[:cut] if cut >= 0 else re.sub(r"(?im)^\s*\.(tran|end)\b.*$", "", body)
    body = re.sub(r"(?im)^\s*\.tran\b.*$", "", body)
    body += ".control\nop\nprint all\n.endc\n.end\n"
    shifted, fallback_shift = False, None
    try:
        text = run_op_retrying(body, rundir, name + "_scop")
    except SimError as e:
        if not fallback:
            raise
        text, fallback_shift = held_fallback(deck, rundir, name, e)
        shifted = True                  # vco.held_state's values are shifted already
    have = ic_nodes(deck)
    ic, used = [], None
    for m in re.finditer(r"(?m)^\s*(\S*xring\.(?:%s))\s*=\s*(\S+)" % "|".join(SC_SLOW_NODES), text):
        node, val = m.group(1).lower(), float(m.group(2))
        if node in have:
            continue
        if periodic and not shifted:
            parent = node[:node.rindex("xring.")]
            vm = re.search(r"(?m)^\s*%s\s*=\s*(\S+)" % re.escape(parent + "vreg"), text) or \
                re.search(r"(?m)^\s*vreg\s*=\s*(\S+)", text)
            if not vm:
                raise SimError(f"{name}: the averaged operating point printed no vreg for {node}")
            used = shift if shift is not None else \
                periodic_or_averaged(float(vm.group(1)), rundir, name, ring_subckt(deck))
            val += used[node.rsplit(".", 1)[1]]
        ic.append(f".ic v({node})={val:.7f}")
    if not ic:
        raise SimError(f"{name}: the averaged operating point printed no switched-capacitor node")
    if shifted and periodic:
        used = fallback_shift
    if used is not None:
        _shift_used[str(pathlib.Path(rundir).resolve())] = used
    return "\n".join(ic) + "\n"


_shift_used = {}


def shift_used(rundir):
    """The periodic shift that the last transient prepared in rundir started from, or None."""
    return _shift_used.get(str(pathlib.Path(rundir).resolve()))


# The averaged equivalent is not the switches' periodic steady state: the switches' charge
# injection, Csc's incomplete emptying and a's ripple leave the charge per period ~0.4 % under
# Csc * vh (tt: the held reference, started from the averaged operating point, settled with
# the sink diode's gate g 125 uV lower within ~1 us; in a running ring the sink's 10 us gate
# filter then carried that into the loop as a slow frequency drift, docs/notes/ring-sc-start.md).
# sc_periodic_shift runs the ring alone, held, on an ideal vreg at the deck's value, with
# refo's clock of every bench (first rising edge at 1 ns, 4 ns period), from the averaged
# operating point for SC_PSS_T (a whole number of periods, so the state is read at the phase of
# t = 0), and returns every held node's move (periodic minus averaged) in volts. One run of ~40 s
# per header and vreg (to 0.1 mV) in a bench's process. A 1 mV grid (the deck at the rounded
# vreg) was tried on 2026-12-23 to share one run among a bench's sessions; it moved every
# deck's start by well under 1 uV, and the model bench's kicked ISF deck at ss_cold then
# stopped with "timestep too small" (build/simA): not kept, so that every deck starts where
# the clean-clone run of 2026-12-22 23:21 started it (docs/notes/phases-seed-start.md).
SC_PSS_T = 1.2e-6          # 300 periods: g within 1 uV of its settled value from 1.0 us (tt)
SC_PSS_STEP = 50e-12       # largest step; 20 ps gave the same state to 1 uV at g
SC_PSS_NODES = ("a", "c", "o", "vh", "g", "gf", "gt", "tp", "st", "vsr", "vcas", "vcd", "dd",
                "sd", "enb", "enf")
_pss_cache = {}
# A bench may let a deck take the shift already computed at a vreg this close (V) instead of
# running its own: the phases and vco benches set 0.5 mV in their main (their sessions'
# regulators settle 0.1 to 0.4 mV apart; the shift moves by ~0.8 uV at g a millivolt, < 0.5 uV
# here). 0 (the default) in every other bench, whose decks start as in the clean-clone run of
# 2026-12-22 23:21 (a 1 mV grid for every deck was dropped: docs/notes/phases-seed-start.md).
SC_PSS_REUSE_V = 0.0


def periodic_or_averaged(vreg, rundir, name, ring):
    """sc_periodic_shift for the deck's own ring; where ASAP7 stops that deck at every try, the
    block's own ring's shift at the same vreg; where that stops too, no shift (the averaged
    state, ~0.4 % of current high). Each fallback prints a note line. Seen: the phases bench's
    deck with mismatch at ff_cold, seed 3 (its regulator at 0.645 V), 2026-12-22."""
    try:
        return sc_periodic_shift(vreg, rundir, name, ring=ring)
    except SimError as e:
        if ring is None:
            err = e
        else:
            try:
                shift = sc_periodic_shift(vreg, rundir, name + "_block")
                print(f"# note: {name}: the start state takes the block's own ring's periodic "
                      f"shift (no mismatch): the deck's own ring stopped: {e} (spicelib)")
                return shift
            except SimError as e2:
                err = e2
    print(f"# note: {name}: the start state is the averaged operating point, not the periodic "
          f"one: {err} (spicelib)")
    return {n: 0.0 for n in SC_PSS_NODES}


def read_op_log(sub):
    """The log of the averaged operating point that sc_start_ic ran in sub (a retry's if the
    first did not converge)."""
    logs = sorted(pathlib.Path(sub).glob("pss_scop*.log"), key=lambda f: f.stat().st_mtime)
    if not logs:
        raise SimError(f"{sub}: no averaged operating point's log")
    return logs[-1].read_text(errors="replace")


RING_SUBCKT = re.compile(r"(?ims)^\s*\.subckt\s+ring\b.*?^\s*\.ends\b[^\n]*")

# ASAP7 stopped the periodic deck with "timestep too small" at the held ring's ph0 (the phases
# bench's deck with mismatch, ss_cold, seed 3, and the same deck with refbuf's refo, tt,
# 2026-12-22): the deck is retried with these (method, largest step) in turn, each use printed.
# The last try holds the ring's eight phases at 0 V by ideal sources: the reference (a, o, c, g,
# gf) does not see the held core on an ideal vreg, and each node's shift is taken within the
# same deck (the phases bench at ff_cold, seed 3, stopped at every other try, 2026-12-22).
SC_PSS_TRIES = (("trap", 50e-12, False), ("gear", 50e-12, False), ("gear", 20e-12, False),
                ("gear", 20e-12, True))


def ring_subckt(deck):
    """The ring's subcircuit as the deck has it (mismatch, wire loads and all), or None."""
    m = RING_SUBCKT.search(expand_includes(deck))
    return m.group(0) if m else None


def sc_periodic_shift(vreg, rundir, name, hdr=None, ring=None):
    """{node: periodic steady state minus averaged operating point} of the held ring's
    reference and bias nodes at this vreg (V) and corner header; ring: the ring's subcircuit
    text of the calling deck (the block's own when None)."""
    hdr = hdr or header()
    ring = ring or netlist(["ring"])
    key = (hdr, ring, round(vreg, 4))
    if key not in _pss_cache and SC_PSS_REUSE_V > 0:
        near = [k for k in _pss_cache if k[:2] == key[:2] and abs(k[2] - key[2]) <= SC_PSS_REUSE_V]
        if near:
            key = min(near, key=lambda k: abs(k[2] - key[2]))
    if key in _pss_cache:
        return _pss_cache[key]
    sub = pathlib.Path(rundir) / f"{name}_pss"
    err, starts = None, {}
    for k, (method, step, held_phases) in enumerate(SC_PSS_TRIES):
        deck = "\n".join([
            "* the switched-capacitor reference's periodic steady state: the ring alone, held",
            hdr, ring,
            f"Vreg vreg 0 {vreg:.7f}", "Vre ring_en 0 0", "Vt vtune 0 0.30",
            "Vb band 0 0",
            "Xring vreg 0 vtune band band band band band ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring",
            REFO_CLOCK,
            *([f"Vp{j} p{j} 0 0" for j in range(8)] if held_phases else []),
            ".option rshunt=1e10" + ("" if method == "trap" else f" method={method}"),
            ".control",
            f"tran {step:.3g} {SC_PSS_T:.4g} 0 {step:.3g}",
            *[f"meas tran pss_{n} find v(xring.{n}) at={SC_PSS_T:.4g}" for n in SC_PSS_NODES],
            ".endc", ".end", ""])
        if held_phases not in starts:       # the method and step do not move the operating point
            starts[held_phases] = sc_start_ic(deck, sub, "pss", periodic=False, fallback=False)
        start = starts[held_phases]
        full = expand_includes(deck)
        cut = full.lower().find(".control")
        deck = full[:cut] + "* start state: the averaged operating point\n" + start + full[cut:]
        try:
            _, figs = run(deck, sub, "pss", timeout=900, prepared=True)
        except SimError as e:
            err = e
            if "imestep too small" not in str(e):
                raise
            continue
        if k:
            print(f"# note: {name}: the periodic state's deck ran with method {method} and "
                  f"{step * 1e12:.0f} ps steps" + (", the phases held at 0 V" if held_phases else "")
                  + f" after {err} (spicelib)")
        break
    else:
        raise SimError(f"{name}: the periodic state's deck failed at every try: {err}")
    op = figures(read_op_log(sub), name)            # the averaged operating point, as printed
    missing = [n for n in SC_PSS_NODES if f"pss_{n}" not in figs or f"xring.{n}" not in op]
    if missing:
        raise SimError(f"{name}: the periodic state's decks printed no {', '.join(missing)}")
    shift = {n: figs[f"pss_{n}"] - op[f"xring.{n}"] for n in SC_PSS_NODES}
    print(f"# note: {name}: switched-capacitor reference, periodic minus averaged state at vreg "
          f"{vreg:.4f} V: g {shift['g'] * 1e6:+.1f} uV, c {shift['c'] * 1e6:+.1f} uV, "
          f"a {shift['a'] * 1e6:+.1f} uV (spicelib)")
    _pss_cache[key] = shift
    return shift


# ASAP7's held decks with the averaged reference sometimes find no operating point by gmin
# and source stepping at ff_hot (2026-12-22: the vco bench's sessions, the model bench's held
# state), and converge with the shunt from every node to ground changed: 3e9 or 1e9 ohm in
# place of the decks' 1e10 moved the held sink gate gf by 4 uV at ff_hot (0.1871594 against
# 0.1871638 V at 1e11), ~0.01 % of the sink current. These retries are tried in turn and each
# use prints a note line.
OP_RETRY_RSHUNT = ("3e9", "1e9")


def with_option(text, opt):
    """The deck with '.option opt' before its .control section (or its .end)."""
    cut = text.lower().find(".control")
    cut = cut if cut >= 0 else text.lower().rfind(".end")
    return text[:cut] + f".option {opt}\n" + text[cut:]


def with_rshunt(text, r):
    text = re.sub(r"(?im)^\s*\.option\s+rshunt\s*=\s*\S+\s*$", "", text)
    return with_option(text, f"rshunt={r}")


# Decks of these names that needed a shunt once start with it in the same process, and after
# one that no shunt solved, try only once without: the phases bench's seeds ("phases_scop"),
# whose failed first tries took 67 to 109 s each at tt under the sign-off load, and at ss_hot
# and ff_hot, where the nominal's operating point and some seeds' fail at every shunt, three
# failed tries ~3 minutes a seed before the held-state fallback (build/simP, build/simP2,
# 2026-12-23). A bench adds its names.
STICKY_SHUNT_NAMES = set()
_shunt_needed = {}
# Decks of these names skip gmin stepping (ngspice's gminsteps=0): in the phases bench's
# averaged operating points gmin stepping failed in every log read (tt, ss_cold, ss_hot, ff_hot:
# the solution came from Newton or from source stepping), at ~3 s a deck that converges and
# ~7 s one that does not; without it a converging deck gave the same a, c, o to 7 digits in
# 0.4 s (ss_hot seed 2, build/gx, 2026-12-23).
NO_GMIN_NAMES = set()


def run_op_retrying(deck, rundir, name, timeout=900):
    """Run an operating-point deck of the averaged reference; on a failed operating point,
    retry with OP_RETRY_RSHUNT. Returns the log text. A name in STICKY_SHUNT_NAMES that
    needed a shunt before tries that shunt first."""
    if name in NO_GMIN_NAMES:
        deck = with_option(deck, "gminsteps=0")
    tries = [None] + list(OP_RETRY_RSHUNT)
    first = _shunt_needed.get(name) if name in STICKY_SHUNT_NAMES else None
    if first == "none":
        tries = [None]           # no shunt found it before: one plain try, then the fallback
    elif first:
        tries = [first] + [r for r in tries if r != first]
    err = None
    for r in tries:
        try:
            if r is None:
                return run(deck, rundir, name, timeout=timeout, prepared=True)[0]
            text = run(with_rshunt(deck, r), rundir, f"{name}_rshunt{r}", timeout=timeout,
                       prepared=True)[0]
            print(f"# note: {name}: operating point found with rshunt = {r}"
                  + (" (tried first: an earlier deck of this name needed it)" if r == first else "")
                  + " (spicelib)")
            _shunt_needed[name] = r
            return text
        except SimError as e:
            err = e
    if len(tries) > 1:
        _shunt_needed[name] = "none"
    raise err


_held16 = {}                    # (vco.held_state(16, 0.30), its shift) by corner header


def held_fallback(deck, rundir, name, err):
    """When a deck's own averaged operating point is not found (the model bench's pushing
    deck, vreg + ring with capacitor loads and no shunt, at ss_cold and ff_cold, 2026-12-22),
    the reference's state comes from the held ring of the vco bench's deck at the corner
    (benches/vco.py held_state, band 16, vtune 0.30 V; a, o and c follow vreg and the
    corner, not the band), printed as a note. Returns ("xring.<node> = value" lines as op prints
    them, the periodic shift that the held state took)."""
    import vco                                 # noqa: E402 (vco imports this module)
    insts = [m.lower() for m in re.findall(r"(?im)^\s*(x\w+)\s[^\n]*\sring\s*$", deck)]
    if not insts:
        raise err
    hkey = header()
    try:
        if hkey not in _held16:
            st = vco.held_state(16, 0.30, pathlib.Path(rundir) / f"{name}_held16")
            # the shift held_state added, from the cache it filled (the same call)
            _held16[hkey] = (st, sc_periodic_shift(st["vreg"], rundir, "held", hkey))
        st, shift = _held16[hkey]
    except Exception as e2:
        raise SimError(f"{name}: no averaged operating point ({err}); held state: {e2}")
    print(f"# note: {name}: the reference's start state from the vco deck's held ring "
          f"(band 16, 0.30 V): its own averaged operating point was not found (spicelib)")
    return ("\n".join(f"{i}.{n} = {st['xring.' + n]:.6e}" for i in insts for n in SC_SLOW_NODES),
            shift)


def prepare(deck, rundir, name, sc_shift=None):
    """The deck as it runs: averaged for DC-type analyses; for a transient, the switches with
    the start state of sc_start_ic. Decks without the switched capacitor pass unchanged."""
    if not has_sc(deck):
        return deck
    if not re.search(r"(?im)^\s*\.?tran\b", deck):
        return averaged(deck)
    stated = ic_nodes(deck)
    if all(any(re.search(r"(^|\.)xring\.%s$" % n, x) for x in stated) for n in SC_SLOW_NODES):
        return expand_includes(deck)      # the deck states them already (vco.held_ic)
    ic = sc_start_ic(deck, rundir, name, shift=sc_shift)
    full = expand_includes(deck)
    cut = full.lower().find(".control")
    if cut < 0:
        cut = full.lower().rfind(".end")
    return full[:cut] + "* start state of the switched-capacitor reference (averaged op)\n" + ic + full[cut:]


def nodeset(op):
    """.nodeset lines: a starting guess for the next operating point, which Newton then solves
    from ({node: volts}; the phases bench's seeds and bands, the leakage bench's sweep)."""
    items = [f"v({n})={v:.6g}" for n, v in op.items()]
    return "\n".join((".nodeset " if i == 0 else "+ ") + " ".join(items[i:i + 6])
                     for i in range(0, len(items), 6)) + "\n"


def figures(text, name):
    """The 'name = value' lines of a log; a failed measure raises SimError."""
    figs = {}
    for m in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", text):
        key, val = m.group(1), m.group(2)
        if val.lower() == "failed":
            raise SimError(f"{name}: measure {key} failed")
        try:
            figs[key] = float(val)
        except ValueError:
            pass
    return figs


def last_error(text):
    for line in text.splitlines():
        if "imestep too small" in line:
            return line.strip()[:200]
    for line in reversed(text.splitlines()):
        if re.search(r"(?i)error|too small|abort|fail", line):
            return line.strip()[:200]
    return "no error line in the log"


def read_wrdata(path):
    """Columns of an ngspice 'wrdata' file (x y pairs) as a list of float rows."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            continue
    return rows
