"""Bad input to the vco bench's entry points, and runs whose transient stops short.

No ngspice runs here: spicelib.run is replaced, either by a stand-in that fails the test when a
refusal comes too late (after a run was started), or by one that writes a waveform ending
halfway through the deck's transient, as a run that stopped short leaves it.
"""
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicelib  # noqa: E402
import vco  # noqa: E402
import phases  # noqa: E402

BAD_BANDS = [(32, "32"), (-1, "-1"), (7.5, "7.5"), ("3", "'3'")]
BAD_VTUNES = [(0.5, "0.5"), (0.1, "0.1"), (math.nan, "nan")]


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started before the input was refused")
    monkeypatch.setattr(spicelib, "run", refuse)


def refused(call, *words):
    """call() raises vco.BenchError on one line that holds every word."""
    with pytest.raises(vco.BenchError) as e:
        call()
    msg = str(e.value)
    assert "\n" not in msg
    for w in words:
        assert w in msg, (w, msg)
    return msg


# ---- a band that is not an integer 0..31, a vtune outside 0.15 .. 0.45 V --------------------

@pytest.mark.parametrize("band,shown", BAD_BANDS)
def test_run_points_bad_band(no_ngspice, tmp_path, band, shown):
    refused(lambda: vco.run_points([(21, 0.30), (band, 0.30)], tmp_path), "run_points",
            f"band {shown} ", "0..31")


@pytest.mark.parametrize("vtune,shown", BAD_VTUNES)
def test_run_points_bad_vtune(no_ngspice, tmp_path, vtune, shown):
    refused(lambda: vco.run_points([(21, vtune)], tmp_path), "run_points",
            f"vtune {shown} V", "0.15 .. 0.45 V")


@pytest.mark.parametrize("band,shown", BAD_BANDS)
def test_freq_ghz_bad_band(no_ngspice, tmp_path, band, shown):
    refused(lambda: vco.freq_ghz(band, 0.30, tmp_path), "freq_ghz", f"band {shown} ")


@pytest.mark.parametrize("vtune,shown", BAD_VTUNES)
def test_freq_ghz_bad_vtune(no_ngspice, tmp_path, vtune, shown):
    refused(lambda: vco.freq_ghz(21, vtune, tmp_path), "freq_ghz", f"vtune {shown} V")


@pytest.mark.parametrize("band,shown", BAD_BANDS)
def test_vtune_at_bad_band(no_ngspice, tmp_path, band, shown):
    refused(lambda: vco.vtune_at(band, 3.05, tmp_path), "vtune_at", f"band {shown} ")


@pytest.mark.parametrize("vtune,shown", BAD_VTUNES)
def test_vtune_at_bad_vtune(no_ngspice, tmp_path, vtune, shown):
    refused(lambda: vco.vtune_at(21, 3.05, tmp_path, v0=vtune), "vtune_at", f"vtune {shown} V")


@pytest.mark.parametrize("band,shown", BAD_BANDS)
def test_pushing_bad_band(no_ngspice, tmp_path, band, shown):
    refused(lambda: vco.pushing(band, 0.30, 0.53, tmp_path), "pushing", f"band {shown} ")


@pytest.mark.parametrize("vtune,shown", BAD_VTUNES)
def test_pushing_bad_vtune(no_ngspice, tmp_path, vtune, shown):
    refused(lambda: vco.pushing(21, vtune, 0.53, tmp_path), "pushing", f"vtune {shown} V")


# find_band takes a target frequency, no band or vtune: its own bad input is the target (its
# runs go through freq_ghz, whose refusals are above).
@pytest.mark.parametrize("target,shown", [(-3.05, "-3.05"), (math.nan, "nan"), ("3.05", "'3.05'")])
def test_find_band_bad_target(no_ngspice, tmp_path, target, shown):
    refused(lambda: vco.find_band(target, tmp_path), "find_band", f"target {shown} GHz")


def test_good_points_pass_the_checks():
    assert vco.check_points([(0, 0.15), (31, 0.45), (21, 0.30)], "t") == \
        [(0, 0.15), (31, 0.45), (21, 0.30)]
    assert vco.check_vtune(0.15 + 0.30, "t") == pytest.approx(0.45)


# ---- a transient that stops short ------------------------------------------------------------

@pytest.fixture
def stops_halfway(monkeypatch):
    """spicelib.run writes the deck's wave.txt only up to half its transient's stop time."""
    def run(deck, rundir, name="deck", timeout=3600, tstop=None, **kw):
        m = re.search(r"(?m)^tran\s+\S+\s+(\S+)", deck)
        stop = float(m.group(1)) / 2
        rundir = pathlib.Path(rundir)
        rundir.mkdir(parents=True, exist_ok=True)
        n = int(stop / 2e-12)
        rows = (f"{k * 2e-12:.6e} {math.sin(k / 20):.4f} 0.53 -0.002" for k in range(n + 1))
        (rundir / "wave.txt").write_text("\n".join(rows) + "\n")
        return "", {}
    monkeypatch.setattr(spicelib, "run", run)


def test_vco_table_session_named(stops_halfway, tmp_path):
    pts = [(b, v) for b in range(vco.NBANDS) for v in vco.VTUNES]
    msg = refused(lambda: vco.run_points(pts, tmp_path, "table"),
                  "table session 1 (bands 0..11): transient stopped short at")
    t, stop = map(float, re.search(r"at ([\d.]+) of ([\d.]+) ns", msg).groups())
    assert stop == pytest.approx(2 * t, abs=0.2)


def main_says_one_line(main, argv, monkeypatch, capsys):
    """main() run with argv exits non-zero and prints one line; returns that line."""
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(v, raising=False)
    monkeypatch.setattr(sys, "argv", argv)
    with pytest.raises(SystemExit) as e:
        main()
    assert e.value.code != 0
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1
    return out[0]


def test_vco_main_exits_nonzero(stops_halfway, tmp_path, monkeypatch, capsys):
    line = main_says_one_line(vco.main, ["vco.py", str(tmp_path)], monkeypatch, capsys)
    assert line.startswith("vco: table session 1 (bands 0..11): transient stopped short at ")


def test_phases_seed_named(stops_halfway, tmp_path):
    starts = phases.schedule(phases.T_EARLY)
    with pytest.raises(phases.BenchError) as e:
        phases.run_sched("", 21, 0.35, "", tmp_path / "seed04", starts)
    assert re.fullmatch(r"seed 4: transient stopped short at [\d.]+ of [\d.]+ ns", str(e.value))


def test_phases_main_exits_nonzero(stops_halfway, tmp_path, monkeypatch, capsys):
    line = main_says_one_line(phases.main, ["phases.py", str(tmp_path)], monkeypatch, capsys)
    assert line.startswith("phases: band search: run 1 (bands 0..31): transient stopped short at ")
