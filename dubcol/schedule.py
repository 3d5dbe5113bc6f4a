"""Timing of the top-cell benches."""
from __future__ import annotations

from dataclasses import dataclass

RAMP = 100e-9
PG_RISE = 1e-6
EDGE = 1e-9
CLK_DELAY = 50e-9      # first rising edge of the clock's grid; falling edges sit half a period later
CLK_LEAD = 150e-9      # the bench's clock starts on the grid at least this long before PG
OFFSET_AFTER_DONE = 0.3e-6  # offset after trim read this long after DONE, just before a strobe
WL_AFTER_STROBE = 30e-9
WL_AFTER_STROBE_10M = 15e-9  # at 10 MS/s: decisions at 0.5 mV overdrive take 5.4 ns at worst
SEARCH_PERIOD = 200e-9  # the trim search's pace at either rate
CAL_CYCLES_MAX = 16    # PG synchroniser (2), settle (1), polarity and five bits (12), end (1): 16 search periods
I_TEST = 20e-6         # R_F probe current drawn from BL after the reads


@dataclass(frozen=True)
class Schedule:
    period: float = 200e-9
    wl_delay: float = WL_AFTER_STROBE
    rate: int = 0          # the RATE pin: 0 at 5 MS/s, 1 at 10 MS/s

    def rising(self, n: int) -> float:
        return CLK_DELAY + n * self.period

    @property
    def clock_start(self) -> float:
        """First rising edge the benches drive: on the grid, CLK_LEAD or more before PG."""
        n = 0
        while self.rising(n + 1) <= PG_RISE - CLK_LEAD + 1e-12:
            n += 1
        return self.rising(n)

    @property
    def done_latest(self) -> float:
        """The latest DONE the logic may give: PG plus CAL_CYCLES_MAX search periods."""
        return PG_RISE + CAL_CYCLES_MAX * SEARCH_PERIOD

    @property
    def first_read_index(self) -> int:
        n = 0
        while self.rising(n) <= self.done_latest + 1e-12:
            n += 1
        return n

    def read_strobe(self, k: int) -> float:
        """Strobe that reads vector k (k = 0..)."""
        return self.rising(self.first_read_index + k)

    def vector_start(self, k: int) -> float:
        """Word lines of vector k change wl_delay after the strobe before its own (vector 0 is the
        all-off state held through calibration)."""
        return 0.0 if k == 0 else self.read_strobe(k - 1) + self.wl_delay

    def code_sample(self, k: int) -> float:
        """Q is held and read at the falling edge after the strobe."""
        return self.read_strobe(k) + self.period / 2 - 2e-9

    def level_sample(self, k: int) -> float:
        """V(OUT) just before the strobe."""
        return self.read_strobe(k) - 1e-9

    def rf_window(self, nvec: int) -> tuple[float, float, float, float]:
        """After the reads: all word lines off from t0; V(OUT) - V(BL) read at t1 with no test
        current; test current on at t2 (edge EDGE); read again at t3 (the run's end)."""
        t0 = self.read_strobe(nvec - 1) + self.wl_delay
        t1 = t0 + 2 * self.period - 2e-9
        t2 = t0 + 2 * self.period
        t3 = t2 + 2 * self.period - 2e-9
        return t0, t1, t2, t3


READ_5M = Schedule()
READ_10M = Schedule(100e-9, WL_AFTER_STROBE_10M, 1)
