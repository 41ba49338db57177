#!/usr/bin/env python3
"""loop bench: the whole transistor loop at one corner, with the logic co-simulated, started
from the model's locked state and compared with the model on two reference phase steps.

Command bench of signoff/pll.toml (every block in `cell`). One script serves the model and the
loop (architecture, Benches): at the corner that signoff gives it ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR) it
  1. runs the model bench's stages that the loop needs (benches/model.py bench_all with
     LOOP_STAGES: the vco table, df/dvreg, the DTC, the detector characteristic, the pump-gain
     code's gm, the comparator, leakage and helper; no pushing, noise or wake, which its runs
     never read), benched here at this corner (benches share no results), builds the model
     around the real logic and runs its power-on at N = 12.2 with the logic's own band
     search, the sequencer's 512-period wait for the regulator included; the locked state
     at its end gives the band, the DTC gain, the offset trim and the pump-gain code, and its
     vtune (a model whose power-on did not lock stops the bench, naming the stage);
  2. finds vtune where vreg + ring run at 3.05 GHz at that band (vco.vtune_at: the vco
     bench's deck, the secant from the model's vtune to 50 kHz; the model's vtune comes from
     three benched points a band and is 2 to 10 mV off, a start 0.1 to 0.5 % off and a tail
     of the filter's integrating node longer than the run), less the vco deck's time-step
     error there (vco.freq_fine_ghz: its 4 ps step runs the ring 170 to 330 ppm slow, the
     loop deck's ring runs at the step-free frequency; docs/notes/loop-start-step-error.md),
     and the held ring's own operating point there (vco.held_state: the deck's .ic, review
     R22, docs/notes/loop-held-ring-ic.md);
  3. runs the model from the deck's start (the same register writes, one a period, vtune on
     both filter capacitors) once to find where the logic starts the pump, and again with
     the two steps (step_plan: 10 ps, inside the benched characteristic's linear range, then
     one beyond it) at the deck's periods;
  4. builds the logic (rtl/gsc_cosim.sv around gsc_ctrl) for d_cosim with `ngspice vlnggen`
     and runs blocks/pll_core.sp with every block as transistors, the reference (with the
     steps) through 50 ohm and a 100 fF pad, 40 fF on each output, the register writes
     (BAND, GAIN, OFS, PGAIN, VREG_WAIT 1, LOCK_WIN 4, OFS_CNT 4, CTRL = enable | band_ovr |
     pgain_ovr; N is the reset value 12.2) and vtune started at step 2's value. The LMS on the
     DTC gain and the offset loop run from the written codes; the logic starts the ring,
     finds its phase while the pump is blanked (gsc_phacq, 16 periods: the ring starts at the
     accumulator's phase) and closes the loop; the codes it took are read back from its
     outputs (a refused write stops the bench);
  5. prints, from the output's rising crossings against an ideal 12.2 x 250 MHz clock:
       f_start_err_pct  the ring's frequency from edge counts between its start (+5 ns)
                 and the pump's start (pump blanked, vtune held) against the vco deck's
                 step-free frequency at the same band and vtune (R22 asks within 0.2 %)
       vreg_held_v, vreg_step_1ns_mv, vreg_step_40ns_mv, vreg_step_max_mv  the vreg step
                 at the ring's start (review R25), beside f_start_err_pct: vreg just before
                 ring_en rises (its mean over the 1 ns before the logic's rise), and 1 ns and
                 40 ns after it (each the mean over one VCO period centred there, which
                 removes the ring's own ripple) less the held value, and the largest
                 deviation of that one-period mean over the first 50 ns; the deck writes vreg
                 and the ring's bias nodes (RING_BIAS_NODES: gf, gt, g, vsr, vcas; a node the
                 ring's subcircuit no longer has is skipped with a # line) over the whole
                 transient into bias.txt, and a # line a node gives its held value and moves
       locked    1 when the logic's lock flag is up at the end of the judged window (the 16
                 reference periods, one lock window, before the first step, K_JUDGE periods
                 after the pump's start) and over that window the time-interval error varies
                 by at most 5 ps in mean absolute value about its average, no cycle is
                 missing or doubled and the frequency error from edge counts is at most
                 10 ppm; else 0 (tie_locked prints the second test alone)
       power_mw  supply power of the loop over the judged window (logic excluded), printed
                 only when locked (the row is the locked loop's power)
       lock_us   from the start of the transient to lock (first 4 ns bin after which every
                 bin's mean |TIE - final mean| stays within 5 ps, to the judged window's end)
       step_err_pct  the largest gap between the transistors' and the model's response to
                 the two steps, in % of each step: both responses are the output's TIE at
                 the model's period ends, less its mean over the 8 periods before the first
                 step, over K_STEP1 and K_STEP2 periods (steps.txt keeps both)
       r2_violations  changes of sel, code or gain between refo - 0.2 ns and refd + 50 ps
                 (review R2), counted on the logic's own outputs
       lock_flag the logic's lock output at the end of the judged window
     with the device count, simulated time and step, and the minutes of each stage, and exits
     non-zero with a one-line reason naming the stage when a simulation fails, the model did
     not lock, a code was not taken or a figure cannot be measured.

Header facts (review R4, R22): the blocks' transistors as printed (561 on 2026-12-21's
blocks), the logic through d_cosim and its XSPICE bridges; the run's length by count: the pump
starts ~107 ns in (8 writes, VREG_WAIT 1, 16 blanked periods), the judged window ends 49
periods later, the steps' responses take 10 and 12 periods (~394 ns simulated); trap, one
thread; largest step 3 ps, with breakpoints every 5 ps through the windows where refbuf, the
DTC, the sampler, the comparator and the pump switch, moved with the reference's steps
(docs/notes/loop-timestep.md, loop-ff-cold-77ns.md); above 3 ps the transient stops on edges
off the ring's slow phases (docs/notes/loop-step-newton.md). The BSIM-CMG evaluation through
OSDI is the transient's whole cost (docs/attempts/loop_time.md): ~10 simulated ns a minute on
a loaded machine (320 ns took 28.3 to 33.1 minutes a variant with the bench's own benching in
the clean-clone sign-off run of 2026-12-21 19:03). Every run prints its own minutes by stage.

The logic's output vector is read from rtl/gsc_cosim.sv (its declared width, its fields and
their widths), so the bench follows it as it grows; pgain is bridged out as pg2..pg0 into
pll_core's pump-gain ports.

Development options (never under signoff): --band/--gain/--vtune start without the model (no
steps; OFS 16, PGAIN 4; the window ends at --tstop); --beh ring,dtc,... swaps blocks for the
ideal stand-ins of benches/beh/; --blocks DIR and --rtl DIR take the blocks and the logic from
snapshots (while others edit them); --rshunt restores the old 10 Gohm shunts; --no-brk and
--brk-h change the breakpoint windows (step studies); --method gear[:maxord] and --solver klu
change the integration method and the linear solver (both measured, neither adopted:
docs/notes/loop-step-newton.md); --replay reads the logs of decks already run in the run folder
(the same text) instead of rerunning them (a run whose figures were lost after its transient).
"""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicelib  # noqa: E402

ROOT = spicelib.ROOT
FREF = 250e6
N_INT, N_FRAC = 12, 13107          # N = 12.2 in the register's 16-bit fraction
N_TARGET = 12.2
T_REF = 1 / FREF
T_VCO = 1 / (N_TARGET * FREF)
STEP = 3e-12                       # largest time step (see the docstring)
# The run's length is set by count from the model's timeline (K_JUDGE, K_STEP1, K_STEP2 below,
# ~394 ns). TSTOP is the development start's (--band/--gain/--vtune: no model, no steps), judged
# over its last WINDOW (one lock window of LOCK_WIN_BENCH, 16 periods; also the signed-off
# run's judged window).
TSTOP = 320e-9
WINDOW = 16 * T_REF
# ngspice's time-out, a guard only (the run's length is set by count): ~394 ns take ~39
# minutes at ~10 simulated ns a minute on a loaded machine; the guard sits at 75, so that a
# slower machine gives the figure late rather than none (the bench prints its own minutes
# against review R22's 40).
SIM_TIMEOUT_MIN = 75

# d_cosim input vector din[24:0] of rtl/gsc_cosim.sv, MSB first
DIN = ["drefo", "drst_n", "dcmpq", "ddiv16", "dwe", "da3", "da2", "da1", "da0"] + \
      [f"dd{i}" for i in range(15, -1, -1)]
# SPICE node names of the logic's output fields (MSB first within a field); fields not named
# here are one bit and keep their own name
FIELD_NODES = {"sel": "sel", "code": "code", "gain": "gain", "band": "band", "ofs": "ofs",
               "pgain": "pg"}
# pll_core's control ports, in its order, after refin (vreg_en is tied on, see deck_text)
CORE_CTRL = ["sel2", "sel1", "sel0"] + [f"code{i}" for i in range(6, -1, -1)] + \
            [f"gain{i}" for i in range(7, -1, -1)] + [f"band{i}" for i in range(4, -1, -1)] + \
            [f"ofs{i}" for i in range(4, -1, -1)] + ["pg2", "pg1", "pg0"] + \
            ["pump_en", "fup", "fdn", "preset", "ring_en"]

# Breakpoints where the blocks switch. ngspice's step control does not see the transistors'
# charges (the BSIM-CMG devices through OSDI add nothing to the truncation-error estimate:
# trtol from 1 to 1e9 gives the same steps), so the step only shrinks at breakpoints. Without
# one, a step of 4 ps or more lands in the middle of refbuf's and the DTC's fast inverter
# edges and the next Newton iteration fails at any smaller step (docs/notes/loop-timestep.md).
# A breakpoint every BRK_H through each window restarts the step at BRK_H/10 (ngspice's rule
# after a breakpoint) and lets it double at most twice, so the edges are taken in steps of
# BRK_H/10 .. 0.4*BRK_H; windows are measured from the reference source's edges (rise at
# 1 ns + k*4 ns, fall 2 ns later) and cover refbuf, the DTC's detector, the sampler's hold,
# the comparator clock and the pump pulse at every code.
BRK_H = 5e-12
BRK_WINDOWS = [(1.0e-9 - 5e-12, 1.25e-9), (3.0e-9 - 5e-12, 3.16e-9)]

# The ring's bias nodes that the deck writes beside vreg over the whole transient (bias.txt;
# review R25: the start's frequency error is looked for in vreg and the ring's slow nodes): the
# sink's gates gf (filtered) and gt (tuning), the sink diode g, the ring's common node vsr and
# the cascode's gate vcas. Node names inside blocks/ring.sp, which may change: a name that the
# ring's subcircuit no longer has is skipped with a printed comment line (ring_bias_nodes).
RING_BIAS_NODES = ("gf", "gt", "g", "vsr", "vcas")
# The vreg step at the ring's start (printed at every corner): vreg just before ring_en rises
# (its mean over VREG_HELD_WIN before the logic's rise), and 1 ns and 40 ns after it, each the
# mean over one VCO period centred there (the ring's own ripple on vreg averages out), less the
# held value; the largest deviation of that one-period mean over the first VREG_STEP_SPAN.
VREG_HELD_WIN = 1e-9
VREG_STEP_AT = (1e-9, 40e-9)
VREG_STEP_SPAN = 50e-9


def wrapper_outputs(rtl_dir):
    """The logic's output vector, MSB first, as SPICE node names, read from the wrapper's
    declarations (`output logic [W-1:0] dout`, the fields' widths) and its
    `assign dout = {...}`, so that the bench follows the logic's output vector as it grows."""
    text = (pathlib.Path(rtl_dir) / "gsc_cosim.sv").read_text()
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"output\s+logic\s*\[(\d+):0\]\s*dout", text)
    a = re.search(r"assign\s+dout\s*=\s*\{([^}]*)\}", text)
    if not m or not a:
        fail("rtl/gsc_cosim.sv: no 'output logic [W:0] dout' or 'assign dout = {...}'")
    width = int(m.group(1)) + 1
    widths = {}
    for d in re.finditer(r"logic\s*\[(\d+):0\]\s*([\w\s,]+);", text):
        for name in d.group(2).replace(" ", "").split(","):
            widths[name] = int(d.group(1)) + 1
    nodes = []
    for field in (f.strip() for f in a.group(1).split(",")):
        w = widths.get(field, 1)
        if w == 1:
            nodes.append(field)
        else:
            base = FIELD_NODES.get(field, field)
            nodes += [f"{base}{i}" for i in range(w - 1, -1, -1)]
    if len(nodes) != width:
        fail(f"rtl/gsc_cosim.sv: dout is {width} bits but its fields make {len(nodes)}")
    m = re.search(r"input\s+logic\s*\[(\d+):0\]\s*din", text)
    if not m or int(m.group(1)) + 1 != len(DIN):
        fail(f"rtl/gsc_cosim.sv: din is not the {len(DIN)} bits this bench drives")
    for need in CORE_CTRL + ["vreg_en", "lock", "lol"]:
        if need not in nodes:
            fail(f"rtl/gsc_cosim.sv: dout has no {need}")
    return nodes


def pwl_card(head, pts, tail=""):
    """A PWL source card from (time, value text) points, folded into continuation lines."""
    lines, line = [], head + " PWL("
    first = True
    for t, v in pts:
        tok = f"{t:.8e} {v}"
        if len(line) + len(tok) > 95:
            lines.append(line)
            line = "+"
            first = True
        line += ("" if first and line.endswith("(") else " ") + tok
        first = False
    lines.append(line + ")" + tail)
    return "\n".join(lines) + "\n"


def ref_delays(nper, k_s1, k_s2, s1, s2):
    """The reference's delay at each period k (the phase steps: s1 from period k_s1, s1 + s2
    from k_s2; none when k_s1 is None)."""
    d = np.zeros(nper)
    if k_s1 is not None:
        d[k_s1:] = s1
        d[k_s2:] = s1 + s2
    return d


def ref_source(delays):
    """The reference 0..vdd, rising at 1 ns + k x 4 ns + delay[k] with 125 ps 0-100 % edges
    (100 ps 10-90 %) and 1.875 ns flat top: the earlier PULSE, with the phase steps."""
    pts = [(0.0, "0")]
    for k, d in enumerate(delays):
        t0 = 1e-9 + k * T_REF + d
        pts += [(t0, "0"), (t0 + 125e-12, "{vdd}"), (t0 + 2.0e-9, "{vdd}"), (t0 + 2.125e-9, "0")]
    return pwl_card("Vref refsrc 0", pts)


def breakpoint_source(delays):
    """A PWL on a dummy node whose corners are the breakpoints of BRK_WINDOWS in every
    reference period, moved with the reference's delay; its value alternates 0/1 mV and
    drives only its own resistor."""
    pts, i = [(0.0, "0")], 1
    for k, d in enumerate(delays):
        for a, b in BRK_WINDOWS:
            n = int(round((b - a) / BRK_H))
            for m in range(n + 1):
                pts.append((k * T_REF + d + a + m * BRK_H, "1e-3" if i % 2 else "0"))
                i += 1
    return pwl_card("Vbrk brk 0", pts) + "Rbrk brk 0 1k\n"


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def build_logic(rundir, rtl_dir):
    """Verilate the logic for d_cosim in the run folder (benches/cosim_smoke.sh --build, which
    patches ngspice 45's shim for outputs wider than 32 bits); returns the library's stem.
    A development run with --rtl builds from a snapshot: the script is copied beside it."""
    script = ROOT / "benches" / "cosim_smoke.sh"
    if pathlib.Path(rtl_dir).resolve() != (ROOT / "rtl").resolve():
        tree = rundir / "rtl-tree"
        shutil.rmtree(tree, ignore_errors=True)
        (tree / "benches").mkdir(parents=True)
        shutil.copy(script, tree / "benches" / "cosim_smoke.sh")
        (tree / "rtl").symlink_to(pathlib.Path(rtl_dir).resolve())
        script = tree / "benches" / "cosim_smoke.sh"
    p = subprocess.run(["bash", str(script), "--build", str(rundir)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=900)
    (rundir / "vlnggen.log").write_bytes(p.stdout)
    if p.returncode != 0 or not (rundir / "gsc_cosim.so").exists():
        fail(f"building the logic for d_cosim failed (exit {p.returncode}); see vlnggen.log")
    return "./gsc_cosim"


# The bench's register settings beside N (rtl/gsc_regs.sv):
#   VREG_WAIT (9) = 1 period: the bench starts after power-up, with the regulator settled
#     from the operating point, so the sequencer's 512-period wait for it (review R17, the
#     reset value) would only cost simulated time; the model's power-on, from which the
#     codes come, runs the whole wait;
#   LOCK_WIN (10) = 4: lock windows of 16 periods, the shortest the register takes, so that
#     the lock flag can rise inside the run (the reset value is 1024 periods, 4.1 us). A
#     16-period window passes a VCO up to 150 MHz off (VCO fast; 193 MHz slow) and fails every
#     one from 284 MHz (rtl/gsc_lockdet.sv, the logic bench's [lockwin] case): the flag says
#     the logic's tests pass, the bench's TIE and edge-count tests say the phase is locked;
#   CTRL (2) = enable | band_ovr: the band is the one benched here (the band search is the
#     model's and the logic bench's to run), while the LMS on the DTC gain and the offset loop
#     run from the GAIN and OFS start values written below (review R17).
#   OFS_CNT (12) = 4: the offset loop steps the comparator's trim on 4 accumulated signs, not
#     64 (the reset value). At lock the loop sits on the pump's null, which lies some trim
#     steps off the comparator's threshold: in 240 ns runs at ss_cold, ff_cold and ss_hot all
#     16 decisions of the judged window read late (build/loopfix, 2026-12-21) and the trim had
#     not moved, so the balanced-signs test could not pass inside the run. The trim acts on
#     the comparator alone (cmp.sp), so its speed leaves the loop's dynamics as they are.
#   PGAIN (8) with CTRL.pgain_ovr: the pump-gain code of the model's locked state (its
#     calibration's result at this corner; the logic's calibration would start only after
#     4096 locked periods, far beyond the run).
#   N_INT and N_FRAC are not written: their reset values are N = 12.2 (rtl/gsc_regs.sv), and
#     two writes fewer start the ring 8 ns sooner.
VREG_WAIT_BENCH, LOCK_WIN_BENCH, OFS_CNT_BENCH = 1, 4, 4
CTRL_BENCH = 0b1000011


def register_writes(band, gain, ofs, pgain, ctrl):
    """(address, data) of the start-up, written one a reference period from period 1."""
    return [(3, band), (4, gain), (5, ofs), (8, pgain), (9, VREG_WAIT_BENCH),
            (10, LOCK_WIN_BENCH), (12, OFS_CNT_BENCH), (2, ctrl)]


def d_source_file(path, writes, t_first_rise):
    """Vectors for rst_n, reg_we, reg_addr, reg_wdata, changing just after refo's rising
    edges so that each is stable at the falling edge that writes it."""
    def vec(rst, we, addr, data):
        bits = [rst, we] + [(addr >> i) & 1 for i in range(3, -1, -1)] + \
               [(data >> i) & 1 for i in range(15, -1, -1)]
        return " ".join(f"{b}s" for b in bits)
    # Verilator starts every flop at 0 and the asynchronous reset acts on its falling edge:
    # rst_n starts high, falls, and is held low through one falling edge of refo.
    lines = [f"0 {vec(1, 0, 0, 0)}", f"0.2e-9 {vec(0, 0, 0, 0)}",
             f"{t_first_rise - 0.5e-9:.4e} {vec(1, 0, 0, 0)}"]
    for k, (a, d) in enumerate(writes):
        t = t_first_rise + k * T_REF + 0.5e-9
        lines.append(f"{t:.4e} {vec(1, 1, a, d)}")
    t = t_first_rise + len(writes) * T_REF + 0.5e-9
    lines.append(f"{t:.4e} {vec(1, 0, 0, 0)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return t


# The held ring's state for the operating point. Held, the ring's ph1..ph3 and vsr sit on
# subthreshold currents alone (ph0 0.08 to 0.15 V, ph1..ph3 0.31 to 0.34 V), and at ss_cold and
# ff_cold the whole loop deck's Newton iteration finds no operating point unless the phases,
# vsr and the Vgs/R reference's a, b and c are given as .ic (.nodeset does not do it;
# docs/notes/loop-cold-operating-point.md; the design fix, a hold that puts every ring node at
# a rail, is review R24's: signoff/pending ring-held-state). The values are the circuit's own:
# vco.held_state() takes them from the operating point of the vco bench's deck (vreg + ring with
# the phases' loads, ring held) at this corner, band and vtune, every node of the ring that
# the .ic names, the sink's gates g, gf and gt among them. Constant values written by hand
# (this bench until 2026-12-21) froze the sink's filtered gate gf 1.6 mV high through its
# 10 us filter, and the ring ran 3.0 to 3.5 % (tt) and 5.5 to 6.5 % (ss_hot) above the vco
# bench's frequency for the same band and vtune (design review R22;
# docs/notes/loop-held-ring-ic.md).


def held_ring_ic(band, vtune0, rundir):
    """.ic lines for the held ring in the loop deck, from the operating point of vco.deck()
    (regulator, ring and the phases' loads; ring_en low) at this corner, band and vtune0."""
    import vco
    try:
        state = vco.held_state(band, vtune0, rundir)
    except (vco.BenchError, spicelib.SimError) as e:
        fail(f"held ring's operating point: {e}")
    return ("* the held ring's state for the operating point: the circuit's own, from the vco\n"
            "* bench's deck at this corner, band and vtune (benches/vco.py, held_state)\n" +
            vco.held_ic(state, "xcore.ph{k}", "xcore.xring.{n}")), state


def subckt_text(cells, name):
    """The text of subcircuit `name` in the deck's cells (inline, or in a file they .include),
    without comment lines and trailing $ comments; None when it is not there."""
    texts = [cells]
    for m in re.finditer(r"(?mi)^\.include\s+(\S+)", cells):
        path = pathlib.Path(m.group(1).strip("'\""))
        if path.exists():
            texts.append(path.read_text())
    for text in texts:
        m = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
        if m:
            lines = [ln.split("$")[0] for ln in m.group(0).splitlines()
                     if ln.strip() and not ln.lstrip().startswith("*")]
            return "\n".join(lines)
    return None


def ring_bias_nodes(cells):
    """The nodes of RING_BIAS_NODES that the ring's subcircuit still has (a node is there when
    a device line or the port list names it), each with its name in the deck; a comment line
    is printed for each one skipped."""
    text = subckt_text(cells, "ring")
    if text is None:
        print("# bias trace: the cells hold no subcircuit ring; only vreg is written")
        return []
    names = set()
    for line in text.replace("\n+", " ").splitlines():
        toks = line.split()
        names.update(t for t in toks[1:] if "=" not in t)
    found = []
    for n in RING_BIAS_NODES:
        if n.lower() in {t.lower() for t in names}:
            found.append((n, f"xcore.xring.{n}"))
        else:
            print(f"# bias trace: the ring has no node {n} (blocks/ring.sp changed); not written")
    return found


def deck_text(cells, core, outputs, vtune0, tstop, tstep_max, t_meas, delays, so_stem,
              wirex, rshunt, held_ic, method="trap", solver="sparse", bias=()):
    hdr = spicelib.header(wirex=wirex)
    din = " ".join(DIN)
    dout = " ".join("d" + n for n in outputs)
    bridged = [n for n in outputs if n not in ("lock", "lol")]
    ana = " ".join(bridged)
    dig = " ".join("d" + n for n in bridged)
    t0w, t1w = t_meas
    # The regulator is on from the operating point: the bench starts after power-up, with
    # vreg settled (its start-up takes 0.5 to 1.3 us on its 1.2 nF decoupling capacitor,
    # longer than the sequencer's wait; see signoff/pending). The logic's vreg_en is traced.
    ports = ("vdd vss refin " + " ".join(CORE_CTRL) +
             " vdd refo refd cmpq div16 vtune outp outn")
    shunt = ""
    if rshunt:
        shunt = """* Development only (--rshunt): 10 Gohm from every node to ground, as the deck needed before
* presc set its own start state (docs/notes/loop-operating-point.md).
.option rshunt=1e10
"""
    opt = ""
    if method != "trap":
        # Development only (--method): the integration method, e.g. gear (maxord 2)
        kind, _, order = method.partition(":")
        opt = f".option method={kind}" + (f" maxord={order}" if order else "") + "\n"
    if solver != "sparse":
        # Development only (--solver): the direct linear solver (klu); no tolerance changes
        opt += f".option {solver}\n"
    return f"""* loop bench: transistor PLL at N = 12.2 with gsc_ctrl through d_cosim
{hdr}
{cells}
.include {core}
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
* reference 0..vdd, 100 ps 10-90 % edges (125 ps 0-100 %), behind 50 ohm into a 100 fF pad,
* with the phase steps (ref_source)
{ref_source(delays)}Rref refsrc refin 50
Cpad refin 0 100f
Xcore {ports} pll_core
Clp outp 0 40f
Cln outn 0 40f
* the logic: register writes from a vector file, refo/cmpq/div16 bridged in, controls out
.model regsrc d_source input_file="regs.txt"
Aregs [{" ".join(DIN[1:2] + DIN[4:])}] regsrc
.model adcb adc_bridge in_low={{vdd*0.45}} in_high={{vdd*0.55}} rise_delay=10p fall_delay=10p
Abr1 [refo cmpq div16 refd] [drefo dcmpq ddiv16 drefd] adcb
.model gsc d_cosim simulation="{so_stem}" delay=10p
Alogic [{din}] [{dout}] gsc
.model dacb dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
Abr2 [{dig}] [{ana}] dacb
* breakpoints through the windows where refbuf, the DTC, the sampler, the comparator and the
* pump switch, every reference period (BRK_WINDOWS in benches/loop.py; a dummy node)
{breakpoint_source(delays)}{shunt}{opt}{held_ic}.ic v(vtune)={vtune0}
.tran 1p {tstop} 0 {tstep_max}
.meas tran ivdd avg i(Vvdd) from={t0w} to={t1w}
* bias.txt: vreg and the ring's bias nodes over the whole transient, one time column
* (RING_BIAS_NODES in benches/loop.py)
.control
run
rusage tranpoints traniter rejected trantime loadtime
wrdata out.txt v(outp)-v(outn)
wrdata vtune.txt v(vtune)
wrdata samp.txt v(xcore.vsp)-v(xcore.vsn) v(refd)
eprvcd drefo drefd dcmpq {dig} dlock dlol > ctl.vcd
set wr_singlescale
wrdata bias.txt v(xcore.vreg){"".join(f" v({x})" for _, x in bias)}
quit
.endc
.end
"""


def crossings(t, v):
    """Rising zero crossings, linearly interpolated."""
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def analyse_tie(tc, t_end, window):
    """locked, lock time and the figures of the window ending at t_end (the first phase
    step, or the run's end without steps) from the output's rising crossings. The wrapped
    TIE is returned for every crossing of the run (the lock plot's)."""
    tc_all = tc
    tc = tc[tc <= t_end]
    w = tc[tc >= t_end - window]
    if len(w) < 100:
        fail(f"only {len(w)} output crossings in the last {window*1e9:.0f} ns")
    n = np.round((w - w[0]) / T_VCO)
    if np.any(np.diff(n) != 1):
        slip = "cycles missing or doubled in the window"
    else:
        slip = ""
    # frequency from edge counts (right also when cycles slip): rising crossings counted over
    # the window, first to last
    ferr_ppm = ((len(w) - 1) / (w[-1] - w[0]) * T_VCO - 1) * 1e6
    tie = w - (w[0] + n * T_VCO)
    mad = np.mean(np.abs(tie - tie.mean()))
    locked = int(mad <= 5e-12 and abs(ferr_ppm) <= 10 and not slip)
    # lock time: TIE of every crossing against the ideal clock of the window, wrapped
    ref = w[0] + tie.mean()
    tie_all = (tc - ref + T_VCO / 2) % T_VCO - T_VCO / 2
    bins = np.floor(tc / T_REF).astype(int)
    lock_t = None
    nb = bins.max() + 1
    bad = np.zeros(nb, bool)
    for k in range(nb):
        sel = bins == k
        if sel.any() and np.mean(np.abs(tie_all[sel])) > 5e-12:
            bad[k] = True
    if not bad[-1]:
        last_bad = np.nonzero(bad)[0]
        lock_t = (last_bad.max() + 1) * T_REF if len(last_bad) else 0.0
    tie_run = (tc_all - ref + T_VCO / 2) % T_VCO - T_VCO / 2
    return locked, ferr_ppm, mad, lock_t, slip, tie_run


START_SETTLE = 5e-9     # the ring's start, vreg's step and the bias settle (vco bench: 1.4 ns)


def edge_rate(tc, t0, t1):
    """Frequency from the rising crossings between t0 and t1: (count - 1) / (last - first)."""
    w = tc[(tc >= t0) & (tc <= t1)]
    if len(w) < 20:
        return None
    return (len(w) - 1) / (w[-1] - w[0])


def window_mean(t, v, centres, width):
    """The mean of v over [c - width/2, c + width/2] for each centre c (trapezoids on the
    deck's own time points)."""
    cum = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    c = np.asarray(centres, float)
    return (np.interp(c + width / 2, t, cum) - np.interp(c - width / 2, t, cum)) / width


def start_step(bias_path, t_en, names):
    """The vreg step at the ring's start and the bias nodes' moves, from bias.txt (time, vreg,
    then the nodes of `names`) and the logic's ring_en rise t_en: a dict of vreg_held_v,
    vreg_step_1ns_mv, vreg_step_40ns_mv, vreg_step_max_mv (with its time after ring_en) and,
    per bias node, its held value and its moves 1 ns and 40 ns after ring_en (mV)."""
    try:
        d = np.loadtxt(bias_path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"transient: bias.txt unreadable: {str(e).splitlines()[0][:120]}")
    if d.shape[1] != 2 + len(names) or d[-1, 0] < t_en + VREG_STEP_SPAN:
        fail(f"transient: bias.txt has {d.shape[1]} columns (want {2 + len(names)}) or ends "
             f"before {((t_en + VREG_STEP_SPAN) * 1e9):.0f} ns")
    t = d[:, 0]
    out = {}
    for j, name in enumerate(["vreg"] + list(names)):
        v = d[:, 1 + j]
        held = window_mean(t, v, [t_en - VREG_HELD_WIN / 2], VREG_HELD_WIN)[0]
        at = window_mean(t, v, [t_en + a for a in VREG_STEP_AT], T_VCO)
        grid = t_en + np.arange(T_VCO / 2, VREG_STEP_SPAN, 0.05e-9)
        dev = window_mean(t, v, grid, T_VCO) - held
        k = int(np.argmax(np.abs(dev)))
        out[name] = {"held_v": held, "d1_mv": (at[0] - held) * 1e3, "d40_mv": (at[1] - held) * 1e3,
                     "max_mv": dev[k] * 1e3, "t_max_ns": (grid[k] - t_en) * 1e9}
    return out


def ring_start(vcd):
    """Times at which the logic raised ring_en and pump_en (their first rise in the trace)."""
    ev = read_vcd(vcd)
    ts = vcd_timescale(vcd)
    out = []
    for name in ("dring_en", "dpump_en"):
        if name not in ev:
            fail(f"ctl.vcd has no trace of {name}")
        rises = [t * ts for t, v in ev[name] if v == "1"]
        if not rises:
            fail(f"the logic never raised {name[1:]}")
        out.append(rises[0])
    return out


def read_vcd(path):
    names, events, t = {}, {}, 0
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.strip()
        if line.startswith("$var"):
            parts = line.split()
            names[parts[3]] = parts[4]
            events[parts[4]] = []
        elif line.startswith("#"):
            t = int(line[1:])
        elif line and line[0] in "01xzXZ" and line[1:] in names:
            events[names[line[1:]]].append((t, line[0]))
    return events


def vcd_timescale(path):
    m = re.search(r"\$timescale\s*(\d+)\s*(\w+)", pathlib.Path(path).read_text())
    if not m:
        fail("ctl.vcd has no timescale")
    unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[m.group(2)]
    return int(m.group(1)) * unit


def r2_violations(vcd, t_start):
    ev = read_vcd(vcd)
    ts = vcd_timescale(vcd)
    for need in ("drefo", "drefd"):
        if need not in ev or not ev[need]:
            fail(f"ctl.vcd has no events of {need}")
    rises = [t * ts for t, v in ev["drefo"] if v == "1" and t * ts > t_start]
    drises = np.array([t * ts for t, v in ev["drefd"] if v == "1"])
    changes = []
    for name in ["dsel2", "dsel1", "dsel0"] + [f"dcode{i}" for i in range(7)] + \
            [f"dgain{i}" for i in range(8)]:
        if name not in ev:
            fail(f"ctl.vcd has no trace of {name}")
        changes += [t * ts for t, v in ev[name][1:]]
    changes = np.array(sorted(changes))
    count = 0
    for tr in rises:
        later = drises[drises > tr]
        if not len(later):
            continue
        lo, hi = tr - 0.2e-9, later[0] + 50e-12
        count += int(np.sum((changes >= lo) & (changes <= hi)))
    return count, len(rises)


def flag_rise(vcd):
    """Time at which the logic's lock output last rose (None if it never did)."""
    ev = read_vcd(vcd).get("dlock") or []
    ts = vcd_timescale(vcd)
    rises = [t * ts for t, v in ev if v == "1"]
    return rises[-1] if rises else None


def cmp_ones(vcd, t0, t1):
    """Comparator decisions between t0 and t1: (ones, count), each read at refd + 1.5 ns."""
    ev = read_vcd(vcd)
    ts = vcd_timescale(vcd)
    for need in ("dcmpq", "drefd"):
        if need not in ev:
            fail(f"ctl.vcd has no trace of {need}")
    cq = [(t * ts, v) for t, v in ev["dcmpq"]]
    ones = n = 0
    for t, v in ev["drefd"]:
        tr = t * ts
        if v != "1" or tr < t0 or tr > t1:
            continue
        val = "0"
        for tc, vc in cq:
            if tc > tr + 1.5e-9:
                break
            val = vc
        n += 1
        ones += val == "1"
    return ones, n


def vcd_value(vcd, name, t):
    """A traced bit's value at time t (its last event at or before t)."""
    ev = read_vcd(vcd).get(name)
    if not ev:
        fail(f"ctl.vcd has no trace of {name}")
    ts = vcd_timescale(vcd)
    val = None
    for te, v in ev:
        if te * ts > t:
            break
        val = v
    if val is None or val not in "01":
        fail(f"{name[1:]} is undefined ({val}) at {t * 1e9:.2f} ns")
    return int(val)


def lock_flag(vcd, t):
    """The logic's lock output at time t."""
    return vcd_value(vcd, "dlock", t)


def vcd_word(vcd, base, width, t):
    """A bridged output field (MSB first: base{width-1} .. base0) at time t."""
    return sum(vcd_value(vcd, f"d{base}{i}", t) << i for i in range(width))


# ---- the model's half: the same script as the model bench (architecture, Benches) ------------
# The periods of the run after the pump's start (the logic's BLANK -> RUN), by count:
#   K_JUDGE  the first phase step comes this many periods after the pump starts; `locked`,
#            power_mw and the lock flag are judged over the LOCK_WIN_BENCH window that ends
#            there. 49 periods (196 ns): one period after the third 16-period lock window
#            ends, so that the flag carries that window's verdict (in the first runs of this
#            bench at 44, ss_cold's flag rose at the third window's end, 14 ns after the
#            judged window: the comparator's signs are one-sided for tens of periods while
#            the offset loop walks, docs/notes/loop-comparator-one-sided.md);
#   K_STEP1  periods of the response to the step inside the detector's linear range;
#   K_STEP2  periods of the response to the step beyond it (the run's end).
K_JUDGE, K_STEP1, K_STEP2 = 49, 10, 12
STEP1 = 10e-12          # inside the linear range (checked against the benched characteristic)
K_OFF = 1               # the model's period k is the transistor deck's period k + 1 (the deck
                        # resets the logic through its period 0; the model before its k = 0)


def model_side(rundir):
    """The model bench's stages that the loop needs (benches/model.py LOOP_STAGES: the
    blocks at this corner, no pushing, noise or wake), the model built around the real logic
    and its power-on at N = 12.2 with the logic's own band search. Returns the module, the
    parameters, the model's executable, its run folder and the locked state."""
    import model as mdl
    mdir = rundir / "model"
    mdir.mkdir(parents=True, exist_ok=True)
    try:
        p = mdl.bench_all(mdir, only=mdl.LOOP_STAGES)
        (mdir / "params.json").write_text(json.dumps(p, indent=1))
        mdl.STAGE[0] = "model parameters"
        mdl.write_params_txt(p, mdir / "params.txt")
        mdl.STAGE[0] = "model build"
        exe = mdl.build_model(mdir)
        mdl.STAGE[0] = "model power-on"
        if not mdl.logic_has("search"):
            fail("model stage: the logic has no band search, so the model has no power-on to "
                 "take the locked state from")
        sc, _ = mdl.poweron_scenarios(p, True)
        n, lines = sc["poweron_n12p2"]
        fires, per, tr = mdl.run_scenario(exe, mdir, "poweron_n12p2", lines)
    except SystemExit:
        raise
    except Exception as e:        # the model bench's, vco's, dtc's or spicelib's own errors
        fail(f"model stage ({getattr(mdl, 'STAGE', ['?'])[0]}): {type(e).__name__}: "
             f"{str(e).splitlines()[0] if str(e) else ''}")
    k_lock = mdl.logic_lock_period(tr)
    if k_lock is None:
        fail("model stage: the model's power-on at N = 12.2 did not lock (its lock flag is low "
             "at the end of its run): no locked state to start the transistor loop from")
    last = slice(-200, None)
    state = {"band": int(tr["band"][-1]), "gain": int(tr["gain"][-1]),
             "ofs": int(tr["ofs"][-1]), "pgain": int(tr["pgain"][-1]),
             "vtune": float(tr["vtune"][-1]), "x_lock": float(np.mean(tr["x_cyc"][last])),
             "k_lock": int(k_lock), "firings": int(fires)}
    return mdl, p, exe, mdir, state


def characteristic(p):
    """The benched detector characteristic q(x) (charge a period against the sampled phase in
    cycles, the model bench's own deck), periodic in x."""
    x = np.array(p["det"]["x"], float)
    q = np.array(p["det"]["q"], float)
    return lambda u: np.interp(u, x, q, period=1.0)


def step_plan(p, x_lock, f0):
    """The two reference phase steps from the benched characteristic at the model's lock
    point x_lock (cycles): the linear range is where q stays within 20 % of the tangent at
    the lock point (the step delays the sampling instant: x grows); the first step, 10 ps,
    must lie inside it; the second, 1.5 times the range's end, beyond it, capped at half the
    way from there to the characteristic's next zero (where the loop would slip a cycle)."""
    qf = characteristic(p)
    h = 0.005
    s0 = float((qf(x_lock + h) - qf(x_lock - h)) / (2 * h))
    q0 = float(qf(x_lock))
    u = np.arange(0.002, 0.75, 0.001)
    qu = qf(x_lock + u)
    dev = np.abs(qu - q0 - s0 * u) / np.abs(s0 * u)
    out = np.nonzero(dev > 0.2)[0]
    lin = float(u[out[0]]) if len(out) else float(u[-1])
    zero = np.nonzero(np.sign(qu - q0) != np.sign(s0))[0]
    x_zero = float(u[zero[0]]) if len(zero) else 0.75
    s1 = STEP1 * f0
    if s1 >= lin:
        fail(f"step plan: the detector's linear range ends {lin / f0 * 1e12:.1f} ps above the lock "
             f"point, below the {STEP1 * 1e12:.0f} ps step")
    s2 = min(1.5 * lin, lin + 0.5 * (x_zero - lin)) - s1
    return {"lin_ps": lin / f0 * 1e12, "zero_ps": x_zero / f0 * 1e12, "slope_fc": s0 * 1e15,
            "s1": STEP1, "s2": s2 / f0}


def model_run(mdl, exe, mdir, name, writes, vtune, k_end, steps=None):
    """The model from the loop deck's start: vtune on both filter capacitors, the same
    register writes one a period from k = 0 (the deck's period 1), the steps at their periods."""
    L = [f"0 VT 0 {vtune:.6f}"] + [f"{j} W {a} {d}" for j, (a, d) in enumerate(writes)]
    if steps:
        (k1, s1), (k2, s2) = steps
        L += [f"{k1} STEP 0 {s1:.6e}", f"{k2} STEP 0 {s1 + s2:.6e}"]
    L.append(f"{k_end} END 0 0")
    try:
        fires, per, tr = mdl.run_scenario(exe, mdir, name, L)
    except Exception as e:
        fail(f"model stage ({name}): {e}")
    return fires, tr


def first_rise(tr, col):
    on = np.nonzero(tr[col] > 0.5)[0]
    if not len(on):
        fail(f"model stage: {col} never rose in the model's run from the loop's start")
    return int(tr["k"][on[0]])


def tie_series(tc, t0):
    """The output's time-interval error at each rising crossing from t0 on, against an ideal
    12.2 x 250 MHz clock through the first of them; cycles counted interval by interval."""
    c = tc[tc >= t0]
    n = np.concatenate([[0], np.cumsum(np.round(np.diff(c) / T_VCO))])
    return c, c - (c[0] + n * T_VCO)


def step_compare(tc, tr, t_model0, k1, k2, k_end, s1, s2):
    """Both responses against the model's periods k (its VCO phase at the period's end,
    (k + 1) reference periods after its t = 0; the deck's time t_model0 + that), each less its
    mean over the 8 periods before the first step. Returns the largest gaps as % of each
    step, and the table of both responses."""
    k = tr["k"].astype(int)
    t_us = tr["t_us"]
    m = (k >= k1 - 8) & (k <= k_end)
    kk, tm = k[m], t_us[m] * 1e-6
    import model as mdl
    _, e_m = mdl.tie_s(tr, N_TARGET, k1 - 8, k_end)     # the model bench's own TIE
    c, tie = tie_series(tc, t_model0 + tm[0] - 2 * T_REF)
    t_at = t_model0 + tm
    if t_at[-1] > c[-1]:
        fail("step comparison: the deck's output ends before the model's last compared period")
    e_t = np.interp(t_at, c, tie)
    base = kk < k1
    r_m = e_m - e_m[base].mean()
    r_t = e_t - e_t[base].mean()
    gap = np.abs(r_t - r_m)
    w1 = (kk >= k1) & (kk < k2)
    w2 = (kk >= k2) & (kk <= k_end)
    pct1 = float(gap[w1].max() / s1 * 100)
    pct2 = float(gap[w2].max() / s2 * 100)
    table = np.column_stack([kk, t_at, r_t, r_m])
    return pct1, pct2, table


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--beh", default="", help="blocks to swap for benches/beh stand-ins")
    ap.add_argument("--band", type=int)
    ap.add_argument("--gain", type=int)
    ap.add_argument("--vtune", type=float)
    ap.add_argument("--tstop", type=float, default=TSTOP)
    ap.add_argument("--window", type=float, default=WINDOW)
    ap.add_argument("--step", type=float, default=STEP, help="largest time step")
    ap.add_argument("--rundir")
    ap.add_argument("--timeout-min", type=float, default=SIM_TIMEOUT_MIN,
                    help="ngspice's time-out in minutes (a run by hand may give it longer)")
    ap.add_argument("--ctrl", type=lambda s: int(s, 0), default=CTRL_BENCH,
                    help="development: the CTRL word (0b1111 holds band, gain and offset)")
    ap.add_argument("--blocks", help="development: a snapshot folder of blocks/ (not under signoff)")
    ap.add_argument("--rtl", help="development: a snapshot folder of rtl/ (not under signoff)")
    ap.add_argument("--rshunt", action="store_true", help="development: 10 Gohm on every node")
    ap.add_argument("--replay", action="store_true",
                    help="development: decks already run in the run folder (same text) are read, "
                         "not rerun (benches/model.py replay_runs)")
    ap.add_argument("--brk-h", type=float, help="development: breakpoint spacing in the windows")
    ap.add_argument("--no-brk", action="store_true", help="development: no breakpoint windows")
    ap.add_argument("--solver", default="sparse", choices=["sparse", "klu"],
                    help="development: the linear solver (ngspice's default here is Sparse 1.3)")
    ap.add_argument("--method", default="trap",
                    help="development: integration method, trap (default) or gear[:maxord]")
    args = ap.parse_args()
    global BRK_H, BRK_WINDOWS
    if args.brk_h:
        BRK_H = args.brk_h
    if args.no_brk:
        BRK_WINDOWS = []
    under_signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    if under_signoff and (args.blocks or args.rtl or args.rshunt or args.brk_h or args.no_brk or
                          args.method != "trap" or args.solver != "sparse" or args.replay):
        fail("--blocks, --rtl, --rshunt, --brk-h, --no-brk, --method, --solver and --replay are "
             "for development runs, not under signoff")
    if args.replay:
        import model as mdl_replay
        mdl_replay.replay_runs()
    blocks_dir = pathlib.Path(args.blocks).resolve() if args.blocks else ROOT / "blocks"
    rtl_dir = pathlib.Path(args.rtl).resolve() if args.rtl else ROOT / "rtl"
    spicelib.BLOCKS_DIR = blocks_dir
    outputs = wrapper_outputs(rtl_dir)
    t_begin = time.time()
    rundir = pathlib.Path(args.rundir or os.environ.get("SIGNOFF_DIR") or
                          ROOT / "build" / "loop-local" / spicelib.corner()).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    wirex = spicelib.param("wirex")
    beh = [b for b in args.beh.split(",") if b]
    for b in beh:
        if b not in spicelib.BLOCKS:
            fail(f"--beh names no block: {b}")
    # cells: signoff's netlist, with the chosen blocks swapped for stand-ins when developing
    cells = spicelib.netlist()
    if beh:
        if under_signoff:
            fail("--beh is for development runs, not under signoff")
        cells = "\n".join(
            f".include {ROOT}/benches/beh/{b}.sp" if b in beh else f".include {blocks_dir}/{b}.sp"
            for b in spicelib.BLOCKS) + "\n"

    # 1. the model's half at this corner: its stages, its power-on of the real logic at
    # N = 12.2, and the locked state (band, DTC gain, offset and pump-gain codes, vtune)
    dev_start = args.band is not None
    if dev_start and (args.gain is None or args.vtune is None):
        fail("--band needs --gain and --vtune (a development start without the model)")
    if dev_start and under_signoff:
        fail("--band, --gain and --vtune are for development runs, not under signoff")
    t_stage = time.time()
    stage_min = {}
    f0 = N_TARGET * FREF
    if dev_start:
        band, gain, vt_model = args.band, args.gain, args.vtune
        ofs, pgain = 16, 4
        mdl = None
        print("# development start: no model, no phase steps (step_err_pct not printed)")
    else:
        mdl, p, exe, mdir, st = model_side(rundir)
        band, gain, ofs, pgain, vt_model = st["band"], st["gain"], st["ofs"], st["pgain"], st["vtune"]
        print(f"# model: power-on at N = 12.2 locked from period {st['k_lock']} "
              f"({st['k_lock'] * T_REF * 1e6:.2f} us; the sequencer's 512-period wait for the "
              f"regulator included), {st['firings']} assertion firings; its state: band {band}, "
              f"gain {gain}, ofs {ofs}, pgain {pgain}, vtune {vt_model:.4f} V, sampled phase "
              f"{st['x_lock']:.4f} cycle")
        for k, v in p.get("stage_cost", {}).items():
            print(f"# model stage {k}: {v}")
    stage_min["model"] = (time.time() - t_stage) / 60
    t_stage = time.time()
    # 2. the transistors' start at that band: vtune where vreg + ring run at 3.05 GHz (the
    # vco bench's deck, secant from the model's vtune, to 50 kHz), the vco bench's frequency
    # there and the held ring's operating point (the deck's .ic)
    f_vco = None
    if "ring" in beh:
        vtune0, held_ic = (vt_model if dev_start else 0.30), ""
    elif dev_start:
        vtune0 = args.vtune
    if "ring" not in beh:
        import vco
        try:
            if not dev_start:
                vt4, fg, kv = vco.vtune_at(band, f0 / 1e9, rundir / "vco", v0=vt_model)
                # the vco deck's 4 ps step runs the ring some 170 to 330 ppm slow (trap's
                # h^2 error); the loop deck's edges are taken in 0.5 to 3 ps steps and its
                # ring runs at the step-free frequency: vtune moves by that error
                ff, f3, f2 = vco.freq_fine_ghz(band, vt4, rundir / "vco")
                vtune0 = round(vt4 - (ff - f0 / 1e9) / kv, 5)
                f_vco = (ff + kv * (vtune0 - vt4)) * 1e9
                print(f"# vco deck at band {band}: {vt4:.5f} V gives {fg:.6f} GHz at 4 ps "
                      f"(secant, {kv:.3f} GHz/V), {f3:.6f} at 3 ps, {f2:.6f} at 2 ps, "
                      f"{ff:.6f} step-free ({(ff / fg - 1) * 1e6:+.0f} ppm); start at "
                      f"{vtune0:.5f} V, step-free {f_vco / 1e9:.6f} GHz there")
            else:
                f_vco = vco.freq_ghz(band, vtune0, rundir / "vco") * 1e9
        except (vco.BenchError, spicelib.SimError) as e:
            fail(f"vco stage at the model's band {band}: {e}")
        held_ic, held = held_ring_ic(band, vtune0, rundir / "held")
        print(f"# held ring (own op): gf {held['xring.gf']:.5f} V, g {held['xring.g']:.5f} V, "
              f"gt {held['xring.gt']:.5f} V, ph0 {held['p0']:.4f} V, vsr {held['xring.vsr']:.4f} V")
    print(f"# start: band {band}, gain {gain}, ofs {ofs}, pgain {pgain}, vtune0 {vtune0:.5f} V "
          f"(the model's {vt_model:.5f} V, {(vt_model - vtune0) * 1e3:+.2f} mV off)"
          + (f", vco deck there {f_vco / 1e9:.6f} GHz" if f_vco else ""))
    stage_min["vco"] = (time.time() - t_stage) / 60

    # 3. the timeline, from the model's run of the same start (the same logic and writes)
    writes = register_writes(band, gain, ofs, pgain, args.ctrl)
    if dev_start:
        k_s1 = k_s2 = None
        tstop = args.tstop
        t_judge = tstop
        plan = None
    else:
        _, tr0 = model_run(mdl, exe, mdir, "loopstart", writes, vt_model, 200)
        k_pump_m = first_rise(tr0, "pump_en")
        k1m = k_pump_m + K_JUDGE
        k2m = k1m + K_STEP1
        kem = k2m + K_STEP2
        plan = step_plan(p, st["x_lock"], f0)
        fires_m, trm = model_run(mdl, exe, mdir, "loopsteps", writes, vt_model, kem,
                                 ((k1m, plan["s1"]), (k2m, plan["s2"])))
        k_s1, k_s2 = k1m + K_OFF, k2m + K_OFF
        tstop = 1e-9 + (kem + K_OFF + 1) * T_REF + 0.5e-9
        t_judge = 1e-9 + k_s1 * T_REF
        print(f"# steps: {plan['s1'] * 1e12:.1f} ps at period {k_s1} ({t_judge * 1e9:.0f} ns), "
              f"{plan['s2'] * 1e12:.1f} ps more at {k_s2}; the benched characteristic at the "
              f"model's lock point: {plan['slope_fc']:.1f} fC/cycle, linear (within 20 %) to "
              f"{plan['lin_ps']:.1f} ps above it, its next zero {plan['zero_ps']:.1f} ps above")
    nper = int(math.ceil((tstop - 1e-9) / T_REF)) + 1
    delays = ref_delays(nper, k_s1, k_s2, plan["s1"] if plan else 0, plan["s2"] if plan else 0)

    # 4. the logic and the transistor loop
    so = build_logic(rundir, rtl_dir)
    t_writes_end = d_source_file(rundir / "regs.txt", writes, 1e-9 + T_REF)
    bias = ring_bias_nodes(cells)
    deck = deck_text(cells, blocks_dir / "pll_core.sp", outputs, vtune0, tstop, args.step,
                     (t_judge - args.window, t_judge), delays, so, wirex, args.rshunt, held_ic,
                     args.method, args.solver, bias)
    t_sim = time.time()
    try:
        log, figs = spicelib.run(deck, rundir, "loop", timeout=int(args.timeout_min * 60))
    except spicelib.SimError as e:
        fail(f"transient: {e}")
    if "ivdd" not in figs:
        fail("transient: the supply-current measure is missing")
    data = np.loadtxt(rundir / "out.txt")
    if data.ndim != 2 or data[-1, 0] < tstop * 0.999:
        fail("transient: it stopped short of its stop time")
    stage_min["transient"] = (time.time() - t_sim) / 60
    vcd = rundir / "ctl.vcd"
    # the codes the logic took from its registers (refused writes change nothing)
    t_chk = t_writes_end + 0.5 * T_REF
    got = {"band": vcd_word(vcd, "band", 5, t_chk), "gain": vcd_word(vcd, "gain", 8, t_chk),
           "ofs": vcd_word(vcd, "ofs", 5, t_chk)}
    if "pg2" in outputs:
        got["pgain"] = vcd_word(vcd, "pg", 3, t_chk)
    want = {"band": band, "gain": gain, "ofs": ofs, "pgain": pgain}
    for key, v in got.items():
        if v != want[key]:
            fail(f"register writes: the logic's {key} is {v} after the writes, not the written {want[key]}")
    tc = crossings(data[:, 0], data[:, 1])
    tie_locked, ferr, mad, lock_t, slip, tie = analyse_tie(tc, t_judge, args.window)
    t_en, t_run = ring_start(vcd)
    step = start_step(rundir / "bias.txt", t_en, [n for n, _ in bias])
    f_start = edge_rate(tc, t_en + START_SETTLE, t_run)
    f_first = edge_rate(tc, t_en + START_SETTLE, t_en + 100e-9)
    flag = lock_flag(vcd, t_judge)
    flag_end = lock_flag(vcd, tstop)
    locked = int(tie_locked and flag == 1)
    r2, nedges = r2_violations(vcd, t_writes_end + T_REF)
    vdd = spicelib.param("vdd")
    power_mw = -figs["ivdd"] * vdd * 1e3
    # the model's and the deck's timelines must agree before the steps mean the same thing
    pct = None
    if plan is not None:
        k_pump_t = int(math.floor((t_run - 1e-9) / T_REF))   # pump_en rises after refo's fall
        if k_pump_t != k_pump_m + K_OFF:
            fail(f"timeline: the deck's pump started in period {k_pump_t}, the model's in "
                 f"{k_pump_m} (+{K_OFF} expected)")
        ev = read_vcd(vcd)["drefo"]
        ts = vcd_timescale(vcd)
        rises = np.array([t * ts for t, v in ev if v == "1"])
        r1 = rises[np.argmin(np.abs(rises - (1e-9 + K_OFF * T_REF)))]
        t_model0 = r1 - delays[K_OFF]
        pct1, pct2, table = step_compare(tc, trm, t_model0, k1m, k2m, kem, plan["s1"], plan["s2"])
        pct = max(pct1, pct2)
        np.savetxt(rundir / "steps.txt", table, header="k_model t_deck_s r_transistors_s r_model_s")
    minutes = (time.time() - t_begin) / 60
    sim_minutes = stage_min["transient"]
    npts = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    niter = re.search(r"Transient iterations\s*=\s*(\d+)", log)
    np.savetxt(rundir / "tie.txt", np.column_stack([tc, tie]), header="t_s tie_s")
    ndev = device_count(cells)
    print(f"# judged window: the {args.window / T_REF:.0f} periods ending at {t_judge * 1e9:.1f} ns: "
          f"MAD of TIE {mad*1e12:.3f} ps, frequency error {ferr:.3f} ppm {slip}")
    print(f"# R2 window checked on {nedges} reference edges")
    print(f"# deck: {ndev} transistors ({', '.join(spicelib.BLOCKS)}), the logic through d_cosim; "
          f"{tstop * 1e9:.1f} ns simulated, largest step {args.step*1e12:g} ps, breakpoint windows "
          f"{'off' if not BRK_WINDOWS else f'every {BRK_H*1e12:g} ps'}; method {args.method}, "
          f"solver {args.solver}; blocks as stand-ins: {','.join(beh) or 'none'}; blocks from "
          f"{blocks_dir}, logic from {rtl_dir}")
    print("# minutes by stage: " + ", ".join(f"{k} {v:.1f}" for k, v in stage_min.items()) +
          f"; in all {minutes:.1f} (review R22's budget: 40)")
    print(f"# the loop's transient: {sim_minutes:.1f} minutes, "
          f"{tstop * 1e9 / max(sim_minutes, 1e-9):.2f} simulated ns a minute, "
          f"{npts.group(1) if npts else '?'} time points, "
          f"{niter.group(1) if niter else '?'} Newton iterations")
    print(f"# ring_en rose at {t_en*1e9:.2f} ns, the pump at {t_run*1e9:.2f} ns")
    t_flag = flag_rise(vcd)
    ones, ndec = cmp_ones(vcd, t_judge - args.window, t_judge)
    print(f"# lock flag last rose at {t_flag*1e9:.2f} ns" if t_flag is not None
          else "# the lock flag never rose")
    print(f"# lock flag at the judged window's end {flag}, at the run's end {flag_end}")
    print(f"# comparator: {ones} ones of {ndec} decisions in the judged window")
    if f_start is None:
        print("# start: too few output edges between the ring's start and the pump's")
    else:
        print(f"# start (pump blanked, vtune held): {f_start/1e9:.5f} GHz from edge counts")
        if f_vco:
            print(f"f_start_err_pct = {(f_start / f_vco - 1) * 100:.4f}")
    # the vreg step at the ring's start (review R25), beside the start's frequency error
    sv = step["vreg"]
    print(f"# vreg at the ring's start: held {sv['held_v']:.5f} V (mean over the "
          f"{VREG_HELD_WIN * 1e9:g} ns before ring_en), one-VCO-period means less the held value: "
          f"{sv['d1_mv']:+.3f} mV at 1 ns, {sv['d40_mv']:+.3f} mV at 40 ns, largest "
          f"{sv['max_mv']:+.3f} mV at {sv['t_max_ns']:.1f} ns (first {VREG_STEP_SPAN * 1e9:g} ns)")
    print(f"vreg_held_v = {sv['held_v']:.5f}")
    print(f"vreg_step_1ns_mv = {sv['d1_mv']:.4f}")
    print(f"vreg_step_40ns_mv = {sv['d40_mv']:.4f}")
    print(f"vreg_step_max_mv = {sv['max_mv']:.4f}")
    for name, _ in bias:
        b = step[name]
        print(f"# ring bias {name}: held {b['held_v']:.5f} V; {b['d1_mv']:+.3f} mV at 1 ns, "
              f"{b['d40_mv']:+.3f} mV at 40 ns, largest {b['max_mv']:+.3f} mV at "
              f"{b['t_max_ns']:.1f} ns after ring_en")
    if f_first is not None:
        print(f"# the first 100 ns after the ring's start: {f_first/1e9:.5f} GHz from edge counts")
    print(f"locked = {locked}")
    # power is the row's only for a locked loop; otherwise it is printed as a comment
    if locked:
        print(f"power_mw = {power_mw:.4f}")
    else:
        print(f"# supply power over the window, loop not locked: {power_mw:.4f} mW")
    if lock_t is not None:
        print(f"lock_us = {lock_t*1e6:.4f}")
    else:
        print("# lock_us: not locked at the judged window's end, no lock time")
    if pct is not None:
        print(f"# model agreement: the {plan['s1'] * 1e12:.1f} ps step's largest gap {pct1:.1f} % "
              f"of it over {K_STEP1} periods, the {plan['s2'] * 1e12:.1f} ps step's {pct2:.1f} % "
              f"over {K_STEP2} (both responses: the output's TIE less its mean over the 8 periods "
              f"before the first step; steps.txt); model firings in that run {fires_m}")
        print(f"step_err_pct = {pct:.3f}")
    print(f"r2_violations = {r2}")
    print(f"lock_flag = {flag}")
    print(f"tie_locked = {tie_locked}")
    print(f"tie_mad_ps = {mad*1e12:.4f}")
    print(f"freq_err_ppm = {ferr:.4f}")


def device_count(cells):
    """Transistors in the deck's blocks (lines of the included files that start with N or M)."""
    n = 0
    for m in re.finditer(r"(?m)^\.include\s+(\S+)", cells):
        for line in pathlib.Path(m.group(1)).read_text().splitlines():
            if line[:1] in "NnMm":
                n += 1
    return n


if __name__ == "__main__":
    main()
