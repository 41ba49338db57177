"""The switched-capacitor reference's start state (benches/spicelib.py, docs/notes/
ring-sc-start.md): a transient's .ic is the averaged operating point moved by the periodic
state's shift, once; the held-state fallback is not moved again. The simulator is not run:
the operating point's text and the shift are stand-ins."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spicelib = pytest.importorskip("spicelib")

DECK = """* a transient deck with the ring's switched capacitor, as signoff's netlist has it (no comments)
.subckt ring vreg vss a
Ns1 a ck1 xs vss nmos_lvt nfin=120 l=21n
Ns2 xs ck2 vss vss nmos_lvt nfin=60 l=21n
Csc xs vss {1.8p*cscale}
.ends ring
Xring vreg 0 a ring
.tran 1p 1n
.end
"""
OP = "vreg = 5.300000e-01\nxring.a = 1.600000e-01\nxring.c = 2.100000e-01\nxring.o = 2.870000e-01\n"
SHIFT = {"a": 1.0e-3, "c": 2.0e-4, "o": -1.0e-4}


def ic_values(text):
    out = {}
    for line in text.splitlines():
        node, val = line.replace(".ic v(", "").split(")=")
        out[node] = float(val)
    return out


def test_the_start_is_the_averaged_state_moved_by_the_shift(monkeypatch, tmp_path):
    monkeypatch.setattr(spicelib, "run_op_retrying", lambda *a, **k: OP)
    seen = []

    def shift(vreg, rundir, name, hdr=None, ring=None):
        seen.append(vreg)
        return SHIFT
    monkeypatch.setattr(spicelib, "sc_periodic_shift", shift)
    ic = ic_values(spicelib.sc_start_ic(DECK, tmp_path, "d"))
    assert seen and all(v == pytest.approx(0.53) for v in seen)
    assert ic["xring.a"] == pytest.approx(0.161)
    assert ic["xring.c"] == pytest.approx(0.2102)
    assert ic["xring.o"] == pytest.approx(0.2869)


def test_without_periodic_the_averaged_state_stands(monkeypatch, tmp_path):
    monkeypatch.setattr(spicelib, "run_op_retrying", lambda *a, **k: OP)
    monkeypatch.setattr(spicelib, "sc_periodic_shift",
                        lambda *a, **k: pytest.fail("no shift wanted"))
    ic = ic_values(spicelib.sc_start_ic(DECK, tmp_path, "d", periodic=False))
    assert ic["xring.a"] == pytest.approx(0.16)


def test_the_held_fallback_is_not_moved_twice(monkeypatch, tmp_path):
    def no_op(*a, **k):
        raise spicelib.SimError("no operating point")
    monkeypatch.setattr(spicelib, "run_op_retrying", no_op)
    monkeypatch.setattr(spicelib, "held_fallback", lambda *a, **k: (OP, SHIFT))
    monkeypatch.setattr(spicelib, "sc_periodic_shift",
                        lambda *a, **k: pytest.fail("the held state is shifted already"))
    ic = ic_values(spicelib.sc_start_ic(DECK, tmp_path, "d"))
    assert ic["xring.c"] == pytest.approx(0.21)


def test_the_periodic_deck_takes_no_fallback(monkeypatch, tmp_path):
    def no_op(*a, **k):
        raise spicelib.SimError("no operating point")
    monkeypatch.setattr(spicelib, "run_op_retrying", no_op)
    monkeypatch.setattr(spicelib, "held_fallback", lambda *a, **k: pytest.fail("no fallback"))
    with pytest.raises(spicelib.SimError):
        spicelib.sc_start_ic(DECK, tmp_path, "d", periodic=False, fallback=False)


def test_a_missing_vreg_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(spicelib, "run_op_retrying",
                        lambda *a, **k: OP.replace("vreg = 5.300000e-01\n", ""))
    monkeypatch.setattr(spicelib, "sc_periodic_shift", lambda *a, **k: SHIFT)
    with pytest.raises(spicelib.SimError, match="no vreg"):
        spicelib.sc_start_ic(DECK, tmp_path, "d")


def test_the_averaged_equivalent_comes_from_the_devices():
    text = spicelib.averaged(DECK)
    assert spicelib.has_sc(DECK)
    assert "* (averaged) Ns1 a ck1 xs" in text and "* (averaged) Ns2 xs ck2 vss" in text
    assert "Rsc_avg a vss {1/((1.8p*cscale)*250meg)}" in text
    assert "Rxs_avg xs vss {1k*rscale}" in text
    assert not spicelib.has_sc(DECK.replace("Ns2 ", "Nq2 "))


def test_a_deck_without_the_ring_has_no_switched_capacitor():
    cells = DECK.split("Xring")[0]            # signoff's netlist: the ring defined, not used
    assert not spicelib.has_sc(cells + "Xd a b dtc\n.tran 1p 1n\n.end\n")
    core = cells + ".subckt core a\nXr vreg 0 a ring\n.ends core\n"
    assert not spicelib.has_sc(core + ".tran 1p 1n\n.end\n")
    assert spicelib.has_sc(core + "Xc n core\n.tran 1p 1n\n.end\n")


def test_a_given_shift_is_used_and_no_periodic_deck_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(spicelib, "run_op_retrying", lambda *a, **k: OP)
    monkeypatch.setattr(spicelib, "sc_periodic_shift",
                        lambda *a, **k: pytest.fail("the seed takes the given shift"))
    given = {"a": 2.0e-3, "c": -1.0e-4, "o": 0.0}
    ic = ic_values(spicelib.sc_start_ic(DECK, tmp_path / "seed01", "d", shift=given))
    assert ic["xring.a"] == pytest.approx(0.162)
    assert ic["xring.c"] == pytest.approx(0.2099)
    assert spicelib.shift_used(tmp_path / "seed01") is given


def test_the_shift_used_is_kept_for_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(spicelib, "run_op_retrying", lambda *a, **k: OP)
    monkeypatch.setattr(spicelib, "sc_periodic_shift", lambda *a, **k: SHIFT)
    spicelib.sc_start_ic(DECK, tmp_path / "seed00", "d")
    assert spicelib.shift_used(tmp_path / "seed00") == SHIFT
    assert spicelib.shift_used(tmp_path / "elsewhere") is None


@pytest.fixture
def pss_decks(monkeypatch):
    """The periodic-state decks that sc_periodic_shift runs, recorded and not simulated (an
    empty cache, every node's state 0 V)."""
    decks = []

    def run(deck, rundir, name="deck", **k):
        decks.append(deck)
        return "", {f"pss_{n}": 0.0 for n in spicelib.SC_PSS_NODES}
    monkeypatch.setattr(spicelib, "run", run)
    monkeypatch.setattr(spicelib, "sc_start_ic", lambda *a, **k: "")
    monkeypatch.setattr(spicelib, "read_op_log", lambda sub: "")
    monkeypatch.setattr(spicelib, "figures",
                        lambda text, name: {f"xring.{n}": 0.0 for n in spicelib.SC_PSS_NODES})
    monkeypatch.setattr(spicelib, "_pss_cache", {})
    return decks


def test_the_periodic_deck_runs_once_a_tenth_of_a_millivolt(pss_decks, monkeypatch, tmp_path):
    decks = pss_decks
    monkeypatch.setattr(spicelib, "SC_PSS_REUSE_V", 0.0)      # as every bench but two has it
    for v in (0.53176, 0.53184):
        spicelib.sc_periodic_shift(v, tmp_path, "d", hdr="* hdr", ring="* ring")
    assert len(decks) == 1
    assert "Vreg vreg 0 0.5317600" in decks[0]          # the first caller's own vreg
    spicelib.sc_periodic_shift(0.53204, tmp_path, "d", hdr="* hdr", ring="* ring")
    assert len(decks) == 2


def test_after_the_held_fallback_the_held_states_shift_is_kept(monkeypatch, tmp_path):
    def no_op(*a, **k):
        raise spicelib.SimError("no operating point")
    monkeypatch.setattr(spicelib, "run_op_retrying", no_op)

    monkeypatch.setattr(spicelib, "held_fallback", lambda *a, **k: (OP, SHIFT))
    spicelib.sc_start_ic(DECK, tmp_path / "seed00", "d")
    assert spicelib.shift_used(tmp_path / "seed00") is SHIFT


def test_a_sticky_name_tries_the_shunt_it_needed_first(monkeypatch, tmp_path):
    calls = []

    def run(deck, rundir, name="deck", **k):
        calls.append(name)
        if "rshunt" not in name:
            raise spicelib.SimError("no operating point")
        return "op text", {}
    monkeypatch.setattr(spicelib, "run", run)
    monkeypatch.setattr(spicelib, "STICKY_SHUNT_NAMES", {"s_scop"})
    monkeypatch.setattr(spicelib, "_shunt_needed", {})
    assert spicelib.run_op_retrying(".end\n", tmp_path, "s_scop") == "op text"
    assert calls == ["s_scop", "s_scop_rshunt3e9"]
    spicelib.run_op_retrying(".end\n", tmp_path, "s_scop")
    assert calls[2:] == ["s_scop_rshunt3e9"]
    spicelib.run_op_retrying(".end\n", tmp_path, "other")     # not sticky: plain first
    assert calls[3:] == ["other", "other_rshunt3e9"]


def test_a_sticky_name_that_no_shunt_solved_tries_once(monkeypatch, tmp_path):
    calls = []

    def run(deck, rundir, name="deck", **k):
        calls.append(name)
        raise spicelib.SimError("no operating point")
    monkeypatch.setattr(spicelib, "run", run)
    monkeypatch.setattr(spicelib, "STICKY_SHUNT_NAMES", {"s_scop"})
    monkeypatch.setattr(spicelib, "_shunt_needed", {})
    with pytest.raises(spicelib.SimError):
        spicelib.run_op_retrying(".end\n", tmp_path, "s_scop")
    assert calls == ["s_scop", "s_scop_rshunt3e9", "s_scop_rshunt1e9"]
    with pytest.raises(spicelib.SimError):
        spicelib.run_op_retrying(".end\n", tmp_path, "s_scop")
    assert calls[3:] == ["s_scop"]


def test_a_bench_may_reuse_a_shift_half_a_millivolt_away(pss_decks, monkeypatch, tmp_path):
    decks = pss_decks
    monkeypatch.setattr(spicelib, "SC_PSS_REUSE_V", 0.5e-3)
    for v in (0.5318, 0.5321, 0.5314):
        spicelib.sc_periodic_shift(v, tmp_path, "d", hdr="* hdr", ring="* ring")
    assert len(decks) == 1 and "Vreg vreg 0 0.5318000" in decks[0]
    spicelib.sc_periodic_shift(0.5325, tmp_path, "d", hdr="* hdr", ring="* ring")
    assert len(decks) == 2
    spicelib.sc_periodic_shift(0.5318, tmp_path, "d", hdr="* other", ring="* ring")
    assert len(decks) == 3                       # another corner's header: its own run


def test_the_held_fallback_gives_the_shift_its_held_state_took(monkeypatch, tmp_path):
    import vco
    calls = []
    monkeypatch.setattr(spicelib, "_held16", {})
    monkeypatch.setattr(spicelib, "header", lambda wirex=None: "* hdr")
    monkeypatch.setattr(vco, "held_state", lambda *a, **k: calls.append(a) or
                        {"vreg": 0.53, "xring.a": 0.16, "xring.c": 0.21, "xring.o": 0.287})
    monkeypatch.setattr(spicelib, "sc_periodic_shift", lambda vreg, rundir, name, hdr=None:
                        SHIFT if (vreg, hdr) == (0.53, "* hdr") else pytest.fail("another shift"))
    for _ in range(2):
        text, shift = spicelib.held_fallback(DECK, tmp_path, "d", spicelib.SimError("x"))
        assert shift is SHIFT and "xring.a = 1.600000e-01" in text
    assert len(calls) == 1                       # the held state once a process
