"""benches/poweron.py's reading of gsc_bandsearch's rule on synthetic band tables (no
simulation): the band nearest 3.05 GHz on a monotonic table, a ring that does not oscillate
(band 31, the fault of issue 32), and the trial order of the binary part."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import poweron  # noqa: E402


def table(f0, step):
    return lambda b: f0 + step * b


def test_nearest_band_on_a_monotonic_table():
    # 3.05 GHz at band 16.25: band 16's 64-period count (48.64 -> 49) is one above N * 64 / 16
    # = 48.8, so the coarse decision clears bit 4 and the walk brings the result back up
    band, log = poweron.search(table(2.40, 0.04))
    assert band == 16
    assert [b for b, _, _ in log] == [16, 8, 12, 14, 15, 15, 16, 17]
    assert [w for _, w, _ in log[:5]] == [64, 64, 64, 1024, 1024]


def test_nearest_band_from_above():
    band, _ = poweron.search(table(2.40, 0.04 * 16.25 / 16.8))   # 3.05 GHz at band 16.8
    assert band == 17


def test_a_ring_that_does_not_run_ends_at_band_31():
    band, log = poweron.search(lambda b: 0.0)
    assert band == 31
    assert [b for b, _, _ in log] == [16, 24, 28, 30, 31, 31]


def test_vreg_wait_reset_is_read_from_the_registers():
    assert poweron.vreg_wait_reset() * poweron.T_REF > 1e-6
