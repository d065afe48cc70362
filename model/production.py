"""The production test on the model: injected tank mismatch, the controller's search, the error left.

For each injected error (deg, at the pin codes) stage 1's coil error is found with the exact
solve (model/core.py, dl_for_error), then the controller's search (model/search.py) runs with a
comparator that sees the model's error at the trial codes through the detector's measured gain
and offset in each polarity (model/detector.py), the buffers' phase at the solve's amplitudes
included (Detector.seen_deg). The error after the search is taken at the macro outputs (tanks +
the buffers at the solve's amplitudes and frequency, Detector.out_deg), at the codes the search
returns.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from typing import Callable

import numpy as np

from model import core
from model.core import CornerParams
from model.detector import Detector
from model.search import SearchResult, search


@dataclass(frozen=True)
class Point:
    inj_deg: float       # injected error at the pin codes
    dl: float            # stage 1's coil error that injects it
    code1: int
    code2: int
    sat: bool
    err_after_deg: float  # at the macro outputs, found codes
    decisions: int


class Plant:
    """The model at any codes, for one coil error (solves cached): the error the detector sees
    (seen) and the error at the macro outputs (out), both in deg."""

    def __init__(self, p: CornerParams, det: Detector, dl: float, vtune: float = core.VTUNE):
        self.p, self.det, self.dl, self.vtune = p, det, dl, vtune
        self._guess = core.solve(p, core.CODE1_PIN, core.CODE2_PIN, dl1=dl, vtune=vtune)
        self.sol = lru_cache(maxsize=None)(self._sol)

    def _sol(self, code1: int, code2: int) -> core.Solution:
        return core.solve(self.p, code1, code2, dl1=self.dl, vtune=self.vtune, guess=self._guess)

    def seen(self, code1: int, code2: int) -> float:
        return self.det.seen_deg(self.sol(code1, code2))

    def out(self, code1: int, code2: int) -> float:
        return self.det.out_deg(self.sol(code1, code2))


def trial(err: Callable[[int, int], float], det: Detector, extra_v: float = 0.0,
          out: Callable[[int, int], float] | None = None) -> tuple[SearchResult, float]:
    """The controller's search on a plant err(code1, code2) (deg, the error the detector sees) through
    the detector; returns the search's result and the error at the macro outputs at its codes (out, or
    err + the detector's one skew). extra_v: an added offset at the comparator's input (V), the same in
    both polarities, as an offset behind the mixer is."""
    def cmp(trial1: int, code2: int, inv: int) -> int:
        return int(det.offset[inv] + extra_v + det.slope[inv] * err(trial1, code2) > 0)

    r = search(cmp, core.CODE2_PIN)
    return r, (out(r.code1, r.code2) if out else err(r.code1, r.code2) + det.skew_deg)


def run_point(p: CornerParams, det: Detector, inj_deg: float, extra_v: float = 0.0,
              dl: float | None = None) -> Point:
    """One production test at an injected error (deg at the pin codes) on the model."""
    if dl is None:
        dl = core.dl_for_error(p, inj_deg)
    plant = Plant(p, det, dl)
    r, after = trial(plant.seen, det, extra_v, plant.out)
    return Point(inj_deg, dl, r.code1, r.code2, r.sat, after, len(r.decisions))


def sweep(p: CornerParams, det: Detector, n: int = 21, span: float = 5.0) -> list[Point]:
    return [run_point(p, det, float(x)) for x in np.linspace(-span, span, n)]
