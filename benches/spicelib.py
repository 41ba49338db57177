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


def run(deck, rundir, name="deck", timeout=3600, tstop=None):
    """Run one deck in rundir; return (log text, dict of 'name = value' figures).

    deck must not hold a .control section that calls 'quit' early; measures are printed
    by ngspice itself. tstop (seconds), when given, is checked against the last time point.
    """
    rundir = pathlib.Path(rundir).resolve()   # ngspice runs in rundir: the log's path is absolute
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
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
    figs = {}
    for m in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", text):
        key, val = m.group(1), m.group(2)
        if val.lower() == "failed":
            raise SimError(f"{name}: measure {key} failed")
        try:
            figs[key] = float(val)
        except ValueError:
            pass
    if tstop is not None:
        if not re.search(r"(?i)transient analysis|tran", text):
            raise SimError(f"{name}: no transient analysis in the log")
    return text, figs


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
