"""The benches' reading of the ring's start (review R25, issue 22): the loop bench's bias-node
list against the ring's netlist text and its vreg step, and the model bench's wake frequency
error from a vreg trace. Synthetic data only; no simulation."""
import math
import pathlib
import sys

import pytest

np = pytest.importorskip("numpy")
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

RING = """.subckt ring vreg vss vtune ring_en ph0
Nsk sd gf vss vss nmos_lvt nfin=10 l=42n $ a sink on gf
* gt named only in a comment
Ncas vsr vcas sd vss nmos_lvt nfin=10 l=21n
.ends ring
"""


def test_bias_nodes_follow_the_ring_text(capsys):
    loop = pytest.importorskip("loop")
    found = loop.ring_bias_nodes(RING)
    assert [n for n, _ in found] == ["gf", "vsr", "vcas"]
    assert all(x == f"xcore.xring.{n}" for n, x in found)
    out = capsys.readouterr().out
    assert "no node gt" in out and "no node g " in out


def test_vreg_step_reads_the_one_period_mean(tmp_path):
    loop = pytest.importorskip("loop")
    t = np.arange(0.0, 120e-9, 1e-12)
    t_en = 30e-9
    step = np.where(t > t_en, 0.4e-3 * np.exp(-(t - t_en) / 20e-9), 0.0)
    vreg = 0.53 + step + 1e-3 * np.sin(2 * np.pi * t / loop.T_VCO) * (t > t_en)
    np.savetxt(tmp_path / "bias.txt", np.c_[t, vreg, np.full_like(t, 0.24)])
    s = loop.start_step(tmp_path / "bias.txt", t_en, ["gf"])
    assert s["vreg"]["held_v"] == pytest.approx(0.53, abs=1e-7)
    assert s["vreg"]["d1_mv"] == pytest.approx(0.4 * math.exp(-1 / 20), abs=0.01)
    assert s["vreg"]["d40_mv"] == pytest.approx(0.4 * math.exp(-2), abs=0.01)
    assert s["gf"]["max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wake_ferr_is_kvreg_times_vreg_less_its_end():
    pytest.importorskip("scipy")
    model = pytest.importorskip("model")
    bins = [0.532 + 0.3e-3 * math.exp(-(i + 0.5) * 0.5 / 5.0) for i in range(39)]
    end = sum(bins[-4:]) / 4
    p = {"kvreg_hz_per_v": 1e9, "wake": {"trace_dt_s": 0.5e-9, "per_wake": [
        {"vreg_bins_v": bins, "vreg_end_v": end, "vreg_before": 0.532}]}}
    fe = model.wake_ferr(p)
    assert fe["ferr_hz"][0] == pytest.approx(1e9 * (bins[0] - end))
    assert fe["max_hz"] == fe["ferr_hz"][0]
    assert fe["step_end_v"] == pytest.approx(end - 0.532)
    assert 4e-9 <= fe["decay_s"] <= 6e-9          # 1/e of the largest near 5 ns
    assert model.wake_ferr({"kvreg_hz_per_v": 1e9}) is None
