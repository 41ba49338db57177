"""The project's own checks of its block files (docs/conventions.md), and of the open list.

They read the SPICE text only; every electrical figure is the benches' under signoff.
"""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Ports of each leaf block, in the architecture's order (MSB first). The ring adds refo after
# ring_en, the clock of its switched-capacitor bias (review R20; signoff/pending
# architecture-ring-port: the architecture's table is not the project's to edit).
PORTS = {
    "refbuf": "vdd vss refin refo",
    "dtc": "vdd vss refo code6 code5 code4 code3 code2 code1 code0 "
           "gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 refd",
    "ring": "vreg vss vtune band4 band3 band2 band1 band0 ring_en refo "
            "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7",
    "vreg": "vdd vss en ring_en vreg",
    "pmux": "vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 mp mn",
    "sspd": "vdd vss mp mn refd vsp vsn pulse cclk",
    "cmp": "vdd vss vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq",
    "sscp": "vdd vss vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vtune",
    "lpf": "vreg vss preset vtune",
    "presc": "vdd vss clkin div16",
    "outbuf": "vdd vss inp inn en outp outn",
    "phload": "vdd vss ph1 ph2 ph3 ph4 ph5 ph6 ph7",
}
SUPPLIES = {"vdd", "vss", "vreg", "0"}
# The ports each block drives: they carry the block's wire load like its internal nets.
OUTPUTS = {"refbuf": "refo", "dtc": "refd", "ring": "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7",
           "vreg": "", "pmux": "mp mn", "sspd": "vsp vsn pulse cclk", "cmp": "cmpq",
           "sscp": "", "lpf": "vtune", "presc": "div16", "outbuf": "outp outn",
           "phload": ""}


def logical_lines(path):
    """SPICE lines with continuations joined, as (text, comment-above) pairs."""
    out, above = [], False
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] = (out[-1][0] + " " + s[1:], out[-1][1])
            continue
        if not s:
            above = False
            continue
        if s.startswith("*"):
            above = True
            continue
        out.append((s, above))
    return out


def body(name):
    lines = logical_lines(ROOT / "blocks" / f"{name}.sp")
    heads = [i for i, (s, _) in enumerate(lines) if s.lower().startswith(".subckt")]
    assert len(heads) == 1, f"{name}: one .subckt a file"
    ends = [i for i, (s, _) in enumerate(lines) if s.lower().startswith(".ends")]
    assert ends, f"{name}: no .ends"
    return lines[heads[0]], lines[heads[0] + 1:ends[0]]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_in_architecture_order(name):
    (head, _), _ = body(name)
    words = head.split()
    ports = [w for w in words[2:] if "=" not in w]
    assert words[1] == name
    assert ports == PORTS[name].split()


@pytest.mark.parametrize("name", sorted(PORTS))
def test_devices_are_kit_finfets_with_reasons(name):
    _, lines = body(name)
    devices = [(s, above) for s, above in lines if s[0] in "Nn"]
    assert devices, f"{name}: a transistor subcircuit has devices"
    for s, above in devices:
        code = re.split(r"\s[;$]\s?", s)[0]
        assert re.search(r"\b[np]mos_lvt\b", code), f"{name}: {s}"
        assert "delvtrand" not in code, f"{name}: mismatch is the benches' ({s})"
        assert above or re.search(r"\s[;$]", s), f"{name}: no reason beside {s.split()[0]}"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_passives_scale_and_wires_carry_their_load(name):
    _, lines = body(name)
    nets, wired = set(), set()
    for s, _ in lines:
        code = re.split(r"\s[;$]\s?", s)[0]
        w = code.split()
        kind = w[0][0].upper()
        if kind == "C" and w[0].lower().startswith("cw"):
            assert re.search(r"\{\s*0\.15f\s*\*\s*wirex\s*\}", code), f"{name}: {s}"
            wired.add(w[1])
        elif kind == "R":
            assert "rscale" in code, f"{name}: ideal R without rscale: {s}"
        elif kind == "C":
            assert "cscale" in code, f"{name}: ideal C without cscale: {s}"
        if kind == "N":
            nets.update(w[1:5])
        elif kind in "RC":
            nets.update(w[1:3])
    ports = set(PORTS[name].split())
    need = (nets - SUPPLIES - ports) | set(OUTPUTS[name].split())
    unwired = sorted(need - wired)
    assert not unwired, f"{name}: nets without their 0.15 fF wire load: {unwired}"


def test_pending_keys_are_well_formed():
    rows = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert rows
    for row in rows:
        key, _, reason = row.partition(" ")
        assert reason.strip(), f"pending row without a reason: {row}"
        if ":" in key:
            assert re.fullmatch(r"pll:spec:\w+", key), key

