#!/usr/bin/env python3
"""loop bench: the whole transistor loop at one corner, with the logic co-simulated.

Command bench of signoff/pll.toml (every block in `cell`). At the corner that signoff gives it
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) it
  1. benches what it needs itself (benches share no results): the band and vtune for
     3.05 GHz (vco bench's find_band on vreg + ring), the vco bench's frequency at that band
     and vtune, the held ring's own operating point there (vco.held_state: the loop deck's
     .ic, design review R22, docs/notes/loop-held-ring-ic.md), and the DTC gain that makes 128
     codes one 3.05 GHz phase step (dtc bench's find_gain);
  2. builds the logic (rtl/gsc_cosim.sv around gsc_ctrl) for d_cosim with `ngspice vlnggen`;
  3. runs blocks/pll_core.sp with every block as transistors, the reference through 50 ohm
     and a 100 fF pad, 40 fF on each output, the register writes of the start-up (N = 12.2,
     band, gain, offset trim, VREG_WAIT 4, LOCK_WIN 4, OFS_CNT 4, enable with band_ovr) and vtune started
     at the benched value (review R4: start near lock). The logic then starts the ring, finds
     its phase while the pump is blanked (gsc_phacq, 16 periods) and closes the loop with
     the LMS on the DTC gain and the offset loop running;
  4. prints, from the output's rising crossings against an ideal 12.2 x 250 MHz clock:
       f_start_err_pct  the ring's frequency from edge counts between its start (+5 ns)
                 and the pump's start (pump blanked, vtune held) against the vco bench's at
                 the same band and vtune (R22 asks within 0.2 %)
       locked    1 when the logic's lock flag is up at the end of the run and, over the last
                 WINDOW (16 reference periods, one lock window), the time-interval error
                 varies by at most 5 ps in mean absolute value about its average, no cycle
                 is missing or doubled and the frequency error from edge counts is at most
                 10 ppm; else 0 (tie_locked prints the second test alone)
       power_mw  supply power of the loop over that window (logic excluded), printed only
                 when locked (the row is the locked loop's power)
       lock_us   from the start of the transient to lock (first 4 ns bin after which every
                 bin's mean |TIE - final mean| stays within 5 ps)
       r2_violations  changes of sel, code or gain between refo - 0.2 ns and refd + 50 ps
                 (review R2), counted on the logic's own outputs
       lock_flag the logic's own lock output at the end of the run
     and exits non-zero with a one-line reason when a simulation fails or a figure cannot
     be measured. Not yet: the phase steps and their comparison with the model
     (step_err_pct, row model_agreement; signoff/pending).

Header facts (review R4, R22): 497 devices (sscp 129, ring 92, pmux 60, presc 42, sspd 32,
cmp 30, dtc 27, vreg 27, phload 26, outbuf 18, refbuf 8, lpf 6), the logic through d_cosim
and its XSPICE bridges; TSTOP = 320 ns simulated, the last 16 reference periods judged (the
ring starts at ~59 ns, the pump at ~123 ns; lock windows end at ~187, ~251 and ~315 ns); trap, one
thread; largest step 3 ps, with breakpoints every 5 ps through the windows where refbuf, the
DTC, the sampler, the comparator and the pump switch (docs/notes/loop-timestep.md,
loop-ff-cold-77ns.md); above 3 ps the transient stops on edges off the ring's slow phases
(docs/notes/loop-step-newton.md). Measured minutes (one core each, a machine at a load of ~10
on 8 cores, 2026-12-21): 256 ns at tt took 24.9 minutes of ngspice (10.3 simulated ns a minute)
and 28.2 in all under `signoff sim`; 400 ns took 39.0 (`make loop`). TSTOP takes ~31 minutes
of ngspice at tt; the whole bench took 28.3 to 33.1 minutes a variant in the clean-clone
sign-off run of 2026-12-21 19:03 (commit ed06f5e), within review R22's 40; ngspice's
time-out is 60. The BSIM-CMG evaluation through OSDI
is the whole cost (docs/attempts/loop_time.md). Every run prints its own minutes.

The logic's output vector is read from rtl/gsc_cosim.sv (its declared width, its fields and
their widths), so the bench follows it as it grows; pgain, when the logic has it, is bridged
out as pg2..pg0 into pll_core's pump-gain ports, and `lock_flag` prints the logic's
lock output at the end of the run.

Development options (never under signoff): --beh ring,dtc,... swaps blocks for the ideal
stand-ins of benches/beh/; --band/--gain/--vtune skip the benching; --blocks DIR and --rtl DIR
take the blocks and the logic from snapshots (while others edit them); --rshunt restores the
old 10 Gohm shunts; --no-brk and --brk-h change the breakpoint windows (step studies);
--method gear[:maxord] and --solver klu change the integration method and the linear solver
(both measured, neither adopted: docs/notes/loop-step-newton.md). Every run prints the loop
transient's own minutes, simulated ns a minute, time points and Newton iterations.
"""
import argparse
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
# The run's length, by count: TSTOP of simulated time, judged over its last WINDOW (one lock
# window of LOCK_WIN_BENCH). The ring starts ~59 ns into the run; the logic finds its phase in
# the 16 blanked periods and starts the pump at ~123 ns; the lock windows of 16 periods end at
# ~187, ~251 and ~315 ns. TSTOP is sized from the measured settling at tt (`make loop`, 0.4 us,
# build/loop/tt, ended 2026-12-21 19:01): the output's TIE is within 0.2 ps from ~190 ns, but
# the frequency error over a 16-period window ending at t, from edge counts, is -10.2 ppm at
# 256 ns, -8.1 at 288, -7.4 at 320 and -3.8 at 400 (the filter's integrating node taking up the
# ring's +0.018 % start offset); 320 ns leaves the 10 ppm test a quarter of margin at tt.
TSTOP = 320e-9
WINDOW = 16 * T_REF
# ngspice's time-out, a guard only (the run's length is TSTOP): 320 ns take ~31 minutes at tt
# at 10.3 simulated ns a minute on a loaded machine; the guard sits at 60, half again over
# review R22's budget of 40 a variant, so that a slower machine gives the figure late rather
# than none (the bench prints its own minutes against the 40).
SIM_TIMEOUT_MIN = 60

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


def breakpoint_source():
    """A PWL on a dummy node whose corners are the breakpoints of BRK_WINDOWS, repeated every
    reference period (r=0); its value alternates 0/1 mV and drives only its own resistor."""
    pts = [0.0]
    for a, b in BRK_WINDOWS:
        n = int(round((b - a) / BRK_H))
        pts += [a + i * BRK_H for i in range(n + 1)]
    pts.append(T_REF)
    body = " ".join(f"{t:.5e} {(i % 2) * 1e-3:g}" for i, t in enumerate(pts))
    lines, line = [], "Vbrk brk 0 PWL("
    for tok in body.split(" "):
        if len(line) + len(tok) > 95:
            lines.append(line)
            line = "+"
        line += (" " if line not in ("+", "Vbrk brk 0 PWL(") else "") + tok
    lines.append(line + ") r=0")
    return "\n".join(lines) + "\nRbrk brk 0 1k\n"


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
#   VREG_WAIT (9) = 4 periods: the bench starts after power-up, with the regulator settled
#     from the operating point, so the sequencer's 512-period wait for it (review R17, the
#     reset value) would only cost simulated time;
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
VREG_WAIT_BENCH, LOCK_WIN_BENCH, OFS_CNT_BENCH = 4, 4, 4
CTRL_BENCH = 0b0011


def register_writes(band, gain, ofs, ctrl):
    """(address, data) of the start-up, written one a reference period."""
    return [(0, N_INT), (1, N_FRAC), (3, band), (4, gain), (5, ofs), (9, VREG_WAIT_BENCH),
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


def deck_text(cells, core, outputs, band, gain, vtune0, tstop, tstep_max, window, so_stem,
              wirex, rshunt, held_ic, method="trap", solver="sparse"):
    hdr = spicelib.header(wirex=wirex)
    din = " ".join(DIN)
    dout = " ".join("d" + n for n in outputs)
    bridged = [n for n in outputs if n not in ("lock", "lol")]
    ana = " ".join(bridged)
    dig = " ".join("d" + n for n in bridged)
    t0w = tstop - window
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
* reference 0..vdd, 100 ps 10-90 % edges (125 ps 0-100 %), behind 50 ohm into a 100 fF pad
Vref refsrc 0 PULSE(0 {{vdd}} 1n 125p 125p 1.875n 4n)
Rref refsrc refin 50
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
{breakpoint_source()}{shunt}{opt}{held_ic}.ic v(vtune)={vtune0}
.tran 1p {tstop} 0 {tstep_max}
.meas tran ivdd avg i(Vvdd) from={t0w} to={tstop}
.control
run
rusage tranpoints traniter rejected trantime loadtime
wrdata out.txt v(outp)-v(outn)
wrdata vtune.txt v(vtune)
wrdata samp.txt v(xcore.vsp)-v(xcore.vsn) v(refd)
eprvcd drefo drefd dcmpq {dig} dlock dlol > ctl.vcd
quit
.endc
.end
"""


def crossings(t, v):
    """Rising zero crossings, linearly interpolated."""
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def analyse_tie(tc, tstop, window):
    """locked, lock time and the window's figures from the output's rising crossings."""
    w = tc[tc >= tstop - window]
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
    return locked, ferr_ppm, mad, lock_t, slip, tie_all


START_SETTLE = 5e-9     # the ring's start, vreg's step and the bias settle (vco bench: 1.4 ns)


def edge_rate(tc, t0, t1):
    """Frequency from the rising crossings between t0 and t1: (count - 1) / (last - first)."""
    w = tc[(tc >= t0) & (tc <= t1)]
    if len(w) < 20:
        return None
    return (len(w) - 1) / (w[-1] - w[0])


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


def lock_flag(vcd):
    """The logic's lock output at the end of the run (its last value in the trace)."""
    ev = read_vcd(vcd).get("dlock")
    if not ev:
        fail("ctl.vcd has no trace of the logic's lock output")
    last = ev[-1][1]
    if last not in "01":
        fail(f"the logic's lock output ends undefined ({last})")
    return int(last)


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
                          args.method != "trap" or args.solver != "sparse"):
        fail("--blocks, --rtl, --rshunt, --brk-h, --no-brk, --method and --solver are for "
             "development runs, not under signoff")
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

    # 1. bench what the loop needs at this corner
    band, vtune0, gain = args.band, args.vtune, args.gain
    if band is None or vtune0 is None:
        if "ring" in beh:
            band, vtune0 = 16, 0.30
        else:
            import vco
            try:
                band, vtune0 = vco.find_band(N_TARGET * FREF / 1e9, rundir / "vco")
            except (vco.BenchError, spicelib.SimError) as e:
                fail(f"band search: {e}")
    if gain is None:
        if "dtc" in beh:
            gain = round((T_VCO * 1e12 / 8 - 34) * 255 / 46)
        else:
            import dtc
            try:
                gain = dtc.find_gain(T_VCO * 1e12 / 8, rundir / "dtc")
            except (dtc.BenchError, spicelib.SimError) as e:
                fail(f"DTC gain trim: {e}")
    # the vco bench's own frequency at the loop's start point (band, vtune0), and the held
    # ring's operating point there (the loop deck's .ic, from the circuit itself)
    f_vco = None
    if "ring" in beh:
        held_ic = ""
    else:
        import vco
        try:
            f_vco = vco.freq_ghz(band, vtune0, rundir / "vco") * 1e9
        except (vco.BenchError, spicelib.SimError) as e:
            fail(f"vco point at the start: {e}")
        held_ic, held = held_ring_ic(band, vtune0, rundir / "held")
        print(f"# held ring (own op): gf {held['xring.gf']:.5f} V, g {held['xring.g']:.5f} V, "
              f"gt {held['xring.gt']:.5f} V, ph0 {held['p0']:.4f} V, vsr {held['xring.vsr']:.4f} V")
    print(f"# band {band}, vtune0 {vtune0:.4f} V, gain {gain}"
          + (f", vco bench there {f_vco/1e9:.5f} GHz" if f_vco else ""))

    # 2. the logic
    so = build_logic(rundir, rtl_dir)
    # 3. the loop
    ctrl = args.ctrl
    t_writes_end = d_source_file(rundir / "regs.txt", register_writes(band, gain, 16, ctrl),
                                 1e-9 + T_REF)
    deck = deck_text(cells, blocks_dir / "pll_core.sp", outputs, band, gain, vtune0, args.tstop,
                     args.step, args.window, so, wirex, args.rshunt, held_ic, args.method,
                     args.solver)
    t_sim = time.time()
    try:
        log, figs = spicelib.run(deck, rundir, "loop", timeout=int(args.timeout_min * 60))
    except spicelib.SimError as e:
        fail(str(e))
    if "ivdd" not in figs:
        fail("the supply-current measure is missing")
    data = np.loadtxt(rundir / "out.txt")
    if data.ndim != 2 or data[-1, 0] < args.tstop * 0.999:
        fail("the transient stopped short of its stop time")
    tc = crossings(data[:, 0], data[:, 1])
    tie_locked, ferr, mad, lock_t, slip, tie = analyse_tie(tc, args.tstop, args.window)
    t_en, t_run = ring_start(rundir / "ctl.vcd")
    f_start = edge_rate(tc, t_en + START_SETTLE, t_run)
    f_first = edge_rate(tc, t_en + START_SETTLE, t_en + 100e-9)
    flag = lock_flag(rundir / "ctl.vcd")
    locked = int(tie_locked and flag == 1)
    r2, nedges = r2_violations(rundir / "ctl.vcd", t_writes_end + T_REF)
    vdd = spicelib.param("vdd")
    power_mw = -figs["ivdd"] * vdd * 1e3
    minutes = (time.time() - t_begin) / 60
    sim_minutes = (time.time() - t_sim) / 60
    npts = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    niter = re.search(r"Transient iterations\s*=\s*(\d+)", log)
    np.savetxt(rundir / "tie.txt", np.column_stack([tc, tie]), header="t_s tie_s")
    print(f"# window: MAD of TIE {mad*1e12:.3f} ps, frequency error {ferr:.3f} ppm {slip}")
    print(f"# R2 window checked on {nedges} reference edges")
    print(f"# measured minutes {minutes:.1f}; blocks as stand-ins: {','.join(beh) or 'none'}; "
          f"blocks from {blocks_dir}, logic from {rtl_dir}; largest step {args.step*1e12:g} ps, "
          f"breakpoint windows {'off' if not BRK_WINDOWS else f'every {BRK_H*1e12:g} ps'}; "
          f"method {args.method}, solver {args.solver}")
    print(f"# the loop's transient: {sim_minutes:.1f} minutes, "
          f"{args.tstop * 1e9 / max(sim_minutes, 1e-9):.2f} simulated ns a minute, "
          f"{npts.group(1) if npts else '?'} time points, "
          f"{niter.group(1) if niter else '?'} Newton iterations")
    print(f"# ring_en rose at {t_en*1e9:.2f} ns, the pump at {t_run*1e9:.2f} ns")
    t_flag = flag_rise(rundir / "ctl.vcd")
    ones, ndec = cmp_ones(rundir / "ctl.vcd", args.tstop - args.window, args.tstop)
    print(f"# lock flag last rose at {t_flag*1e9:.2f} ns" if t_flag is not None
          else "# the lock flag never rose")
    print(f"# comparator: {ones} ones of {ndec} decisions in the judged window")
    if f_start is None:
        print("# start: too few output edges between the ring's start and the pump's")
    else:
        print(f"# start (pump blanked, vtune held): {f_start/1e9:.5f} GHz from edge counts")
        if f_vco:
            print(f"f_start_err_pct = {(f_start / f_vco - 1) * 100:.4f}")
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
        print("# lock_us: not locked at the end of the run, no lock time")
    print(f"r2_violations = {r2}")
    print(f"lock_flag = {flag}")
    print(f"tie_locked = {tie_locked}")
    print(f"tie_mad_ps = {mad*1e12:.4f}")
    print(f"freq_err_ppm = {ferr:.4f}")


if __name__ == "__main__":
    main()
