#!/usr/bin/env python3
"""poweron bench: the ring's bias from power-on, and the band that the search then finds.

What it simulates, at the corner of spicelib.header():
 1. Power-on. refbuf, vreg and the held ring (blocks/refbuf.sp, vreg.sp, ring.sp) from a supply
    ramp: vdd rises from 0 in T_RAMP with every source at 0 before it and no initial condition
    on any node (the operating point at t = 0 is the unpowered circuit). The reference, 0..vdd
    with REF_EDGE edges from T_REF0, comes through 50 ohm and the 100 fF pad into refbuf, whose
    refo clocks the ring's switched-capacitor bias. vreg_en (the regulator's en) rises at
    T_VREG_EN; ring_en stays low, as in the sequencer's VREG state, with band 16 and vtune at
    the filter's preset (0.30 V). The state is read where the sequencer raises ring_en:
    VREG_WAIT reference periods after vreg_en, at the register's reset value (read from
    rtl/gsc_regs.sv; 512 periods, 2.048 us); the run goes 1 ns further (a measure at the run's
    last point fails). The phases' loads draw from vdd and the held ring's phases stand
    still, so they are left out of this run (they are in step 2's decks). Largest step 50 ps,
    with breakpoints every 5 ps through each reference edge as in the loop deck
    (docs/notes/loop-timestep.md: refbuf's chain stops a larger step at its edges); retried
    at 20 ps, then with Gear, where ASAP7 stops it (PO_TRIES).
 2. The first window of the search. The vco bench's deck (benches/vco.py deck: vreg and ring
    from vdd, every phase with its loads in the loop, refo an ideal 250 MHz clock) at band 16
    and 0.30 V, started from the power-on run's state at ring_en (.ic on the reference's and
    the sink's slow nodes and the regulator's, STATE_NODES; the operating point solves the
    rest), ring_en rising at 50 ps; the frequency 1.45 to 2.6 ns after it from the ph0 - ph4
    crossings. The same deck started as every bench starts it (the averaged operating point
    moved to the switches' periodic state, benches/spicelib.py) gives the steady value. The
    bias moves on the sink gate's 10 us filter, so a few nanoseconds stand for the search's
    first window (8 periods to settle, 64 to count).
 3. The search. gsc_bandsearch's rule (rtl/gsc_bandsearch.sv) on the frequencies of step 2's
    deck from the power-on state at each trial band: binary over five bits from band 16 (keep
    a bit unless the count is above N * W / 16; W = 64 periods for bits 4..2, 1024 for 1
    and 0), then the nearer neighbour, walking at most four bands. A window's count of div16
    edges is taken as round(f * W * T_REF / 16) (the phase of the window's start is not
    simulated), and a ring that does not oscillate in the window counts 0. Every trial starts
    from the state at ring_en: the bias is taken as it is when the search starts (the search
    takes ~13 us, in which a bias that has not settled still moves).

Prints (figures): vreg_v, gf_v, gf_steady_v, gf_err_pct, o_v, o_steady_v (at ring_en, against
the steady state), f16_ghz, f16_steady_ghz, f_start_err_pct (the first window's frequency
against the steady one; the row poweron_start), band_found, band_found_ghz (its frequency at
0.30 V from the power-on state) and minutes; the trials and the slow nodes as comment lines.
Exits non-zero with a one-line reason when a run fails or a figure cannot be measured.

Usage: python3 benches/poweron.py [rundir]   (rundir defaults to $SIGNOFF_DIR or a temp folder)
"""
import math
import os
import pathlib
import re
import sys
import tempfile
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib  # noqa: E402
import vco       # noqa: E402

T_RAMP = 100e-9               # vdd from 0 to the corner's value
T_REF0 = 120e-9               # the reference's first rising edge starts here ...
REF_EDGE = 30e-12             # ... with edges this long (0-100 %)
T_REF = 4e-9                  # 250 MHz
T_VREG_EN = 200e-9            # vreg_en rises (the sequencer leaves IDLE)
F_TARGET_GHZ = 3.05           # N = 12.2
N_FX = 12.2
BAND_FIRST = 16               # the search's first trial band, and the band while held
VT_PRESET = 0.30              # vtune: the filter's preset (mid range)
STEP_PO = 50e-12              # power-on run: largest step ...
BRK_H = 5e-12                 # ... with breakpoints this far apart ...
BRK_WIN = (-5e-12, 100e-12)   # ... through this window around each reference edge
# The power-on run's tries (method, largest step): ASAP7 stopped the first at ff_cold with
# "timestep too small" at refin while vreg rose (396 ns, 2026-12-23); each retry prints a note.
PO_TRIES = (("trap", 50e-12), ("trap", 20e-12), ("gear", 20e-12))
T_PAST = 1e-9                 # the run goes this far past ring_en, where the state is read
CELLS_PO = ["refbuf", "vreg", "ring"]
# The slow nodes carried from the power-on run into the search's decks: the switched-capacitor
# reference's (a, c, o, vh and the amplifier's t, m), the sink's and the tuning path's gates,
# and the regulator's output and inner nodes.
STATE_NODES = ["xring." + n for n in ("a", "c", "o", "vh", "t", "m", "g", "gf", "gt", "tp", "st")] \
    + ["vreg"] + ["xvreg." + n for n in ("tr", "vref", "n1", "n2", "pg", "fb")]
WIN_BITS = (64, 64, 64, 1024, 1024)     # counting window of bits 4..0 (periods)
W_WALK = 1024
MAX_WALK = 4


class BenchError(Exception):
    pass


def vreg_wait_reset():
    """VREG_WAIT's reset value in periods, as rtl/gsc_regs.sv writes it."""
    text = (HERE.parent / "rtl" / "gsc_regs.sv").read_text()
    m = re.search(r"vreg_wait\s*<=\s*16'd(\d+)\s*;", text)
    if not m:
        raise BenchError("rtl/gsc_regs.sv: no reset value of vreg_wait found")
    return int(m.group(1))


def t_ring_en():
    return T_VREG_EN + vreg_wait_reset() * T_REF


def breakpoints(t_end):
    """A PWL on a dummy node whose corners are breakpoints every BRK_H through BRK_WIN around
    each edge of the reference up to t_end; its value alternates 0/1 mV into its own resistor."""
    pts, i = ["0 0"], 1
    k = 0
    while T_REF0 + k * T_REF < t_end:
        for edge in (0.0, T_REF / 2):
            t0 = T_REF0 + k * T_REF + edge
            n = int(round((BRK_WIN[1] - BRK_WIN[0]) / BRK_H))
            for m in range(n + 1):
                t = t0 + BRK_WIN[0] + m * BRK_H
                if t < t_end:
                    pts.append(f"{t:.6e} {'1e-3' if i % 2 else '0'}")
                    i += 1
        k += 1
    body = "\n".join("+ " + " ".join(pts[j:j + 8]) for j in range(0, len(pts), 8))
    return f"Vbrk brk 0 pwl(\n{body}\n+ )\nRbrk brk 0 1k\n"


def poweron_deck(header, cells, t_end, method="trap", step=STEP_PO):
    """The power-on run up to t_end + T_PAST; prints STATE_NODES at t_end (po_<node>)."""
    half = T_REF / 2 - REF_EDGE
    meas = [f"meas tran po_{n.replace('.', '_')} find v({n}) at={t_end:.6e}" for n in STATE_NODES]
    return "\n".join([
        "* poweron bench: refbuf, vreg and the held ring from a supply ramp (no initial condition)",
        header, cells,
        f"Vdd vdd 0 pwl(0 0 {T_RAMP:.4e} {{vdd}})",
        f"Vref refsrc 0 pulse(0 {{vdd}} {T_REF0:.4e} {REF_EDGE:.3e} {REF_EDGE:.3e} {half:.4e} {T_REF:.4e})",
        "Rref refsrc refin 50",
        "Cpad refin 0 100f",
        "Xrefbuf vdd 0 refin refo refbuf",
        f"Ven vreg_en 0 pwl(0 0 {T_VREG_EN:.4e} 0 {T_VREG_EN + 50e-12:.4e} {{vdd}})",
        "Vre ring_en 0 0",
        f"Vt vtune 0 pwl(0 0 {T_RAMP:.4e} {VT_PRESET})",
        f"Vb4 band4 0 pwl(0 0 {T_RAMP:.4e} {{vdd}})",     # band 16: band4 high, the rest low
        "Vb0 bandlo 0 0",
        "Xvreg vdd 0 vreg_en ring_en vreg vreg",
        "Xring vreg 0 vtune band4 bandlo bandlo bandlo bandlo ring_en refo "
        "p0 p1 p2 p3 p4 p5 p6 p7 ring",
        breakpoints(t_end + T_PAST),
        ".option rshunt=1e10" + ("" if method == "trap" else f" method={method}"),
        ".control", "set wr_singlescale",
        f"tran 4n {t_end + T_PAST:.6e} 0 {step:.3e}",
        "wrdata bias.txt v(vreg) v(xring.gf) v(xring.g) v(xring.o) v(xring.c) v(xring.a)",
        *meas,
        ".endc", ".end", ""])


def poweron_state(rundir, header):
    """{node: volts} of STATE_NODES where the sequencer raises ring_en, from the power-on run."""
    t_end = t_ring_en()
    cells = spicelib.netlist(CELLS_PO)
    sub = pathlib.Path(rundir) / "poweron"
    stops = []
    for k, (method, step) in enumerate(PO_TRIES):
        text = poweron_deck(header, cells, t_end, method, step)
        (sub / "bias.txt").unlink(missing_ok=True)
        try:
            # prepared: the deck runs as written, with no start state put in (spicelib.prepare
            # would start the reference from its averaged operating point)
            _, figs = spicelib.run(text, sub, "poweron", timeout=2400, prepared=True)
        except spicelib.SimError as e:
            if "imestep too small" not in str(e) or k == len(PO_TRIES) - 1:
                raise BenchError(vco.short_reason(sub / "bias.txt", t_end + T_PAST,
                                                  "power-on run", e))
            t = vco.last_time(sub / "bias.txt")
            stops.append(f"{t * 1e9:.1f} ns" if t is not None else "its start")
            continue
        if k:
            # the note names no ngspice error text: signoff reads such text in a bench's output
            # as a failed run
            print(f"# note: the power-on run ran with method {method} and {step * 1e12:g} ps "
                  f"steps; the earlier tries stopped on their time step at {', '.join(stops)}")
        break
    vco.read_rows(sub / "bias.txt", t_end + T_PAST, "power-on run")
    state = {}
    for n in STATE_NODES:
        k = "po_" + n.replace(".", "_")
        if k not in figs:
            raise BenchError(f"power-on run: {k} not printed")
        state[n] = figs[k]
    return state


def ic_lines(state):
    items = [f"v({n})={v:.7f}" for n, v in state.items()]
    return "\n".join((".ic " if i == 0 else "+ ") + " ".join(items[i:i + 5])
                     for i in range(0, len(items), 5)) + "\n"


def trial(band, rundir, name, header, cells, state=None):
    """(f in GHz or 0 when the ring does not oscillate in the window, crossings in it, gf and o
    at t = 0) of the vco bench's deck at band and VT_PRESET, started from state (.ic) or, when
    state is None, as every bench starts it."""
    sub = pathlib.Path(rundir) / name
    for step in vco.STEPS:
        text, tstop = vco.deck([(band, VT_PRESET)], header, cells, step)
        text = text.replace("wrdata wave.txt v(p0)-v(p4) v(vreg) i(Vdd)",
                            "wrdata wave.txt v(p0)-v(p4) v(vreg) i(Vdd) v(xring.gf) v(xring.o)")
        if state is not None:
            cut = text.index(".control")
            text = text[:cut] + "* start: the power-on run's state at ring_en\n" + \
                ic_lines(state) + text[cut:]
        (sub / "wave.txt").unlink(missing_ok=True)
        try:
            spicelib.run(text, sub, "trial", timeout=900)
            break
        except spicelib.SimError as e:
            if "imestep too small" not in str(e) or step == vco.STEPS[-1]:
                raise BenchError(vco.short_reason(sub / "wave.txt", tstop, f"{name} (band {band})", e))
    rows = vco.read_rows(sub / "wave.txt", tstop, f"{name} (band {band})")
    (_, w0, w1), = vco.windows(1)
    xs = [c for c in vco.crossings([r[0] for r in rows], [r[1] for r in rows]) if w0 <= c <= w1]
    if len(xs) < 4:
        f = 0.0
    else:
        n = len(xs)
        mx, my = (n - 1) / 2, sum(xs) / n
        slope = sum((k - mx) * (c - my) for k, c in enumerate(xs)) / \
            sum((k - mx) ** 2 for k in range(n))
        f = 1 / (2 * slope) / 1e9
    return f, len(xs), rows[0][4], rows[0][5]


def count_err(f_ghz, w):
    """err of gsc_bandsearch in VCO cycles: 16 * count - W * N, count = round(f W T_REF / 16)."""
    count = round(f_ghz * 1e9 * w * T_REF / 16)
    return 16 * count - w * N_FX


def search(freq):
    """The band that gsc_bandsearch ends on, given freq(band) -> GHz at the preset vtune, and
    the trials in order [(band, window, err)]."""
    log = []

    def err(b, w):
        e = count_err(freq(b), w)
        log.append((b, w, e))
        return e

    result = 0
    for bit, w in zip(range(4, -1, -1), WIN_BITS):
        trial_band = result | (1 << bit)
        result = trial_band & ~(1 << bit) if err(trial_band, w) > 0 else trial_band
    e_best = err(result, W_WALK)
    nb = result + (1 if e_best < 0 else -1)
    if not 0 <= nb <= 31:
        return result, log
    walks = 0
    while True:
        e = err(nb, W_WALK)
        if abs(e) < abs(e_best):
            same = (e < 0) == (e_best < 0)
            result, e_best = nb, e
            nxt = nb + (1 if e < 0 else -1)
            if same and walks != MAX_WALK - 1 and 0 <= nxt <= 31:
                walks += 1
                nb = nxt
                continue
        return result, log


def main():
    rundir = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else
                          os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="poweron_"))
    t0 = time.time()
    header = spicelib.header()
    cells = spicelib.netlist(vco.CELLS)
    try:
        state = poweron_state(rundir, header)
        t_po = time.time() - t0
        f_ss, n_ss, gf_ss, o_ss = trial(BAND_FIRST, rundir, "steady", header, cells)
        if n_ss < 4:
            raise BenchError(f"steady start: the ring does not oscillate at band {BAND_FIRST}")
        cache = {}

        def freq(b):
            if b not in cache:
                cache[b] = trial(b, rundir, f"search_b{b:02d}", header, cells, state)
            return cache[b][0]

        freq(BAND_FIRST)
        band, log = search(freq)
        t_all = time.time() - t0
    except (BenchError, vco.BenchError) as e:
        print(f"poweron: {e}")
        sys.exit(1)
    f16, n16, gf0, _ = cache[BAND_FIRST]
    gf, o = state["xring.gf"], state["xring.o"]
    print(f"# poweron bench, corner {spicelib.corner()}, rundir {rundir}; ring_en at "
          f"{t_ring_en() * 1e6:.3f} us (VREG_WAIT {vreg_wait_reset()} periods after vreg_en)")
    print("# slow nodes at ring_en: " + ", ".join(f"{n} {v:.5f}" for n, v in state.items()))
    print(f"# first window, band {BAND_FIRST}: {n16} crossings from the power-on state, "
          f"{n_ss} from the steady start; gf at the decks' start {gf0:.5f} / {gf_ss:.5f} V")
    print("# search trials (band, window, err in VCO cycles, f GHz): " +
          "; ".join(f"{b} {w} {e:+.1f} {cache[b][0]:.4f}" for b, w, e in log))
    print(f"# minutes: power-on {t_po / 60:.1f}, in all {t_all / 60:.1f}")
    print(f"vreg_v = {state['vreg']:.5f}")
    print(f"gf_v = {gf:.6f}")
    print(f"gf_steady_v = {gf_ss:.6f}")
    print(f"gf_err_pct = {100 * (gf / gf_ss - 1):.3f}")
    print(f"o_v = {o:.6f}")
    print(f"o_steady_v = {o_ss:.6f}")
    print(f"f16_ghz = {f16:.5f}")
    print(f"f16_steady_ghz = {f_ss:.5f}")
    print(f"f_start_err_pct = {100 * (f16 / f_ss - 1):.3f}")
    print(f"band_found = {band}")
    print(f"band_found_ghz = {cache[band][0]:.5f}")
    print(f"minutes = {t_all / 60:.2f}")


if __name__ == "__main__":
    main()
