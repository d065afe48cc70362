"""model/buffers.py: the crossing delay reader, the grid's bookkeeping, the interpolation and the
errors at the outputs and at the detector (model/detector.py) that follow from them."""
import numpy as np
import pytest

from model import buffers
from model.buffers import Buffers
from model.core import Solution
from model.detector import Detector
from model.spice import SimError

F = 2.44e9


def wave(phase_deg: float, periods: int = 40, shape: float = 0.0, h3_deg: float = 0.0):
    """A sine lagging by phase_deg on the deck's grid, with a third harmonic of relative size shape."""
    t = np.arange(periods * buffers.PER_PERIOD) / (buffers.PER_PERIOD * F)
    w = 2 * np.pi * F * t - np.radians(phase_deg)
    return t, np.sin(w) + shape * np.sin(3 * w + np.radians(h3_deg))


@pytest.mark.parametrize("lag", [35.0, 7.5, 170.0])
def test_phase_delay_reads_a_known_lag(lag):
    t, u = wave(0.0)
    _, v = wave(lag, shape=0.3, h3_deg=60.0)    # a third harmonic moves the crossings, not the fundamental
    assert buffers.phase_delay(t, u, v, F, 30 / F) == pytest.approx(lag, abs=1e-6)


def test_phase_delay_of_a_leading_output_is_negative():
    t, u = wave(0.0)
    _, v = wave(-35.0)
    assert buffers.phase_delay(t, u, v, F, 30 / F) == pytest.approx(-35.0, abs=1e-6)
    assert buffers.phase_delay(t, v, u, F, 30 / F) == pytest.approx(35.0, abs=1e-6)


def test_phase_delay_fails_without_signal_or_points():
    t, u = wave(0.0)
    with pytest.raises(SimError):
        buffers.phase_delay(t, u, np.full_like(u, 0.3), F, 30 / F)     # a DC output
    with pytest.raises(SimError):
        buffers.phase_delay(t, u, u, F, 10 / F)                        # fewer than READ periods before
    with pytest.raises(SimError):
        buffers.phase_delay(t[::2], u[::2], u[::2], F, 30 / F)         # not the deck's grid


def test_tables_put_each_segment_in_its_place():
    pts = buffers.grid()
    di = np.array([100 * ai + 1000 * aq for ai, aq in pts])      # each reading names its amplitudes
    dq = np.array([100 * aq + 1000 * ai for ai, aq in pts])
    ti, tq = buffers._tables(di, dq)
    amp = buffers.AMPLITUDES
    for k, a in enumerate(amp):
        for j, r in enumerate(buffers.RATIOS):
            # own amplitude a, the other's a r, for each buffer; none where the grid has no such segment
            edge = (r > 1 and k == len(amp) - 1) or (r < 1 and k == 0)
            for t in (ti, tq):
                if edge:
                    assert np.isnan(t[j, k])
                else:
                    assert t[j, k] == pytest.approx(100 * a + 1000 * a * r)


def test_grid_steps_by_its_ratio():
    amp = np.array(buffers.AMPLITUDES)
    assert np.allclose(amp[1:] / amp[:-1], buffers.RATIO)
    assert len(buffers.grid()) == 3 * len(amp) - 2


def table(self_slope: float, cross_slope: float, q_extra: float = 0.0, f_slope: float = 0.0) -> Buffers:
    """d = 35 + self_slope (A - 0.8) + cross_slope (A_other - 0.8) (+ f_slope (f/f_d - 1)) deg."""
    amp, ratio = np.array(buffers.AMPLITUDES), np.array(buffers.RATIOS)
    d = np.array([[35 + self_slope * (a - 0.8) + cross_slope * (a * r - 0.8) for a in amp] for r in ratio])
    d[0, 0] = d[-1, -1] = np.nan          # as measured: no segment there (buffers._tables)
    fs = np.array([0.95, 1.0, 1.05]) * F
    df = np.array([[35 + (self_slope + cross_slope) * (a - 0.8) + f_slope * (f / F - 1) for a in amp] for f in fs])
    return Buffers(F, amp, ratio, d, d + q_extra, d, d + q_extra, fs, df, df + q_extra)


def test_skew_follows_each_buffers_amplitude_in_both_orders():
    b = table(self_slope=-7.0, cross_slope=-0.5)
    # d_Q(0.7, other 0.9) - d_I(0.9, other 0.7) = (s - c)(0.7 - 0.9)
    assert b.skew(0.9, 0.7, F) == pytest.approx(-6.5 * -0.2, abs=0.01)
    assert b.skew(0.7, 0.9, F) == pytest.approx(-6.5 * 0.2, abs=0.01)
    assert b.skew(0.8, 0.8, F) == pytest.approx(0.0, abs=1e-9)
    assert b.skew_test(0.9, 0.7) == pytest.approx(1.3, abs=0.01)


def test_skew_adds_a_buffers_own_offset_and_its_frequency():
    b = table(self_slope=-7.0, cross_slope=0.0, q_extra=0.25, f_slope=20.0)
    assert b.skew(0.8, 0.8, F) == pytest.approx(0.25, abs=1e-9)
    assert b.skew(0.8, 0.8, 1.03 * F) == pytest.approx(0.25, abs=1e-9)   # the same shift in both


def test_delay_outside_the_grid_raises():
    b = table(-7.0, 0.0)
    with pytest.raises(ValueError):
        b.skew(0.25, 0.3, F)                # below the smallest amplitude
    with pytest.raises(ValueError):
        b.skew(0.45, 1.0, F)                # ratio 2.2
    # beyond the grid's ratios (3/4 to 4/3) the end ratio's delay stands
    assert b.delay(b.d_i, 0.8, 0.8 * 1.5) == pytest.approx(b.delay(b.d_i, 0.8, 0.8 * buffers.RATIO), abs=1e-9)
    with pytest.raises(ValueError):
        b.skew(0.8, 0.8, 1.2 * F)


def test_detector_refers_unequal_amplitudes_to_its_own_measurement():
    b = table(self_slope=-7.0, cross_slope=-0.5)
    det = Detector((0.0, 0.0), (1e-3, -1e-3), 1e-4, skew_deg=0.1, amp=0.8, buffers=b)
    s = Solution(F, -np.pi / 2, 2.0, 0.9, 0.7)
    assert det.out_deg(s) == pytest.approx(2.0 + 1.3, abs=0.01)
    assert det.seen_deg(s) == pytest.approx(2.0 + 1.3, abs=0.01)      # skew_test(0.8, 0.8) = 0
    plain = Detector((0.0, 0.0), (1e-3, -1e-3), 1e-4, skew_deg=0.1)
    assert plain.out_deg(s) == pytest.approx(2.1)
    assert plain.seen_deg(s) == pytest.approx(2.0)
