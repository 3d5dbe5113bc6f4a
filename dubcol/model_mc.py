"""Monte Carlo command bench of the column model (`python3 -m dubcol.model_mc`)."""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from dubcol import searchdeck
from dubcol.measures import MeasureError
from dubcol.model import (IBIAS, IREF, TRIM_PORTS, Corner, ModelError, block_parameters,
                          comparator_deck, compile_model, deck_head, figures, header_seed,
                          ngspice, read_offsets, report, run_tool, sweep_bridge)
from dubcol.raw import RawError, read_raw
from dubcol.vectors import ROWS

SAMPLES = 200
N_CORES = 10            # cores in unity gain: offset before trim, trim cells
CORES_A_DECK = 2        # set-up grows with the square of the instances in a deck: 10 in one took
                        # 156 s of CPU, five decks of two 40 s (ff_cold)
N_RF = 20               # copies of R_F (two units in series)
N_LADDERS = 4           # ladders: top tap and segments (14 segments each)
N_CMP = 30              # comparators of each type: a sigma from 8 scatters by 27 % (one standard
                        # error), from 30 by 13 % (design note "Model Monte Carlo: the DNL rose
                        # with a new draw of eight comparators")
CMP_A_DECK = 15         # comparators of one type in a deck
CMP_CM = {"p": 0.6, "n": 1.0}   # middle of each type's range
CELL_UNITS = (1, 2, 4, 8, 16)   # TRIM1..TRIM5


# ---------------------------------------------------------------- block spreads

def deck_seed(corner: Corner, k: int) -> int | None:
    """Deck k of a split run draws with a seed of its own; deck 0 keeps the run's."""
    return None if k == 0 else 100 * header_seed(corner) + k


def core_mc_deck(corner: Corner, cores: range, seed: int | None = None
                 ) -> tuple[list[str], list[str]]:
    """Cores in unity gain, each on its own bias current; the trim code is shared. One dc
    sweep of a selector: step 0 is code zero, step k turns TRIMk on alone (k = 1..5)."""
    lines = deck_head("core mismatch: offset and trim cells", corner, [], mismatch=True,
                      seed=seed) + [
        "Vdd VDD 0 {vdd}",
        "Vref REF 0 0.4",
        "Vcal CAL 0 0",
        "Vsel SEL 0 0",
        *[f"Bt{k} TRIM{k} 0 V = {{vdd}} * (abs(V(SEL) - {k}) < 0.5 ? 1 : 0)" for k in range(1, 6)],
        "Vt6 TRIM6 0 0",
        "Vt0 TRIM0 0 0",
        *sweep_bridge(),
    ]
    for c in cores:
        lines += [f"Ib{c} 0 IB{c} {IBIAS:g}",
                  f"Xcore{c} VDD 0 O{c} REF O{c} O{c} IB{c} CAL {TRIM_PORTS} BP{c} BN{c} 0 dubcol_core"]
    steps = ["code0"] + [f"cell{k}" for k in range(1, 6)]
    lines += [".control", "set num_threads=1", f"dc vsel 0 {len(steps) - 1} 1"]
    for i, name in enumerate(steps):
        for c in cores:
            lines += [f"let {name}_{c} = v(o{c})[{i}] - v(ref)[{i}]",
                      f"echo \"{name}_{c} = $&{name}_{c}\""]
    lines += [".endc", ".end"]
    return lines, [f"{name}_{c}" for name in steps for c in cores]


def passive_mc_deck(corner: Corner) -> tuple[list[str], list[str]]:
    """R_F copies carrying the R_F probe current, and whole ladders on their own IREF."""
    taps = lambda n: " ".join(f"T{n}_{k}" for k in range(1, ROWS + 1))  # noqa: E731
    lines = deck_head("passive mismatch: R_F and the ladder", corner, ["dubcol_ladder"],
                      mismatch=True) + [
        "Vdd VDD 0 {vdd}",
        "Vref REF 0 0.4",
        f"Ibias 0 IBIAS {IBIAS:g}",
        "* bias line of the ladders' regulators",
        "Xcore VDD 0 OUT REF OUT OUT IBIAS 0 0 0 0 0 0 0 0 BIASP BIASN 0 dubcol_core",
    ]
    names = []
    for r in range(N_RF):
        lines += [f"XRFa{r} REF rm{r} 0 sky130_fd_pr__res_high_po w=1.41 l=9.65",
                  f"XRFb{r} rm{r} RF{r} 0 sky130_fd_pr__res_high_po w=1.41 l=9.65",
                  f"Irf{r} 0 RF{r} 20u"]
        names.append(f"rf_{r}")
    for n in range(N_LADDERS):
        lines += [f"Iref{n} 0 IREF{n} {IREF:g}",
                  f"Xlad{n} VDD 0 REF IREF{n} BIASN {taps(n)} T{n}_{ROWS} dubcol_ladder"]
        names += [f"tap_{n}_{k}" for k in range(1, ROWS + 1)]
    lines += [".control", "set num_threads=1", "op"]
    for r in range(N_RF):
        lines += [f"let rf_{r} = (v(rf{r}) - v(ref))/20u", f"echo \"rf_{r} = $&rf_{r}\""]
    for n in range(N_LADDERS):
        for k in range(1, ROWS + 1):
            lines += [f"let tap_{n}_{k} = v(t{n}_{k}) - v(ref)",
                      f"echo \"tap_{n}_{k} = $&tap_{n}_{k}\""]
    lines += [".endc", ".end"]
    return lines, names


def sigma(x: np.ndarray) -> float:
    x = np.asarray(x, dtype=float)
    if len(x) < 3:
        raise ModelError(f"a spread from {len(x)} values")
    return float(np.std(x, ddof=1))


def core_spread(f: dict[str, float]) -> tuple[float, float]:
    """(offset sigma in mV, relative sigma of one DAC unit) from the cores' operating points.

    Each cell's worth in each core is set against that cell's mean over the cores; a cell of n
    units spreads 1/sqrt(n) of a unit, so the pooled unit variance is the mean of n * dev^2."""
    offsets = np.array([f[f"code0_{c}"] for c in range(N_CORES)])
    pooled = []
    for k, units in enumerate(CELL_UNITS, start=1):
        worth = np.array([f[f"cell{k}_{c}"] - f[f"code0_{c}"] for c in range(N_CORES)])
        if np.any(worth <= 0):
            raise ModelError(f"TRIM{k} does not raise the output in every core")
        dev = worth / worth.mean() - 1.0
        pooled.extend(units * dev ** 2)
    unit = math.sqrt(np.mean(pooled) * N_CORES / (N_CORES - 1))
    return sigma(offsets) * 1e3, unit


def ladder_spread(f: dict[str, float]) -> tuple[float, float, float]:
    """(R_F relative sigma, top tap sigma in mV, relative sigma of one segment)."""
    rf = np.array([f[f"rf_{r}"] for r in range(N_RF)])
    top = np.array([f[f"tap_{n}_{ROWS}"] for n in range(N_LADDERS)])
    seg = np.array([[f[f"tap_{n}_{k}"] - (f[f"tap_{n}_{k - 1}"] if k > 1 else 0.0)
                     for k in range(1, ROWS + 1)] for n in range(N_LADDERS)])
    if np.any(seg <= 0):
        raise ModelError("a ladder segment does not drop")
    # each ladder's segments as shares of its own span, against the mean share
    share = seg / seg.sum(axis=1, keepdims=True)
    dev = share / share.mean(axis=0) - 1.0
    seg_sigma = math.sqrt(np.sum(dev ** 2) / (dev.size - ROWS))
    return sigma(rf) / rf.mean(), sigma(top) * 1e3, seg_sigma


def comparator_spread(corner: Corner) -> tuple[float, float]:
    """N_CMP comparators of each type, CMP_A_DECK of one type a deck, each deck its own seed."""
    off: dict[str, float] = {}
    k = 0
    for kind, cm in CMP_CM.items():
        for first in range(0, N_CMP, CMP_A_DECK):
            cases = [(f"{kind}{i}", kind, cm) for i in range(first, min(first + CMP_A_DECK, N_CMP))]
            stem = f"cmp_mc{k}"
            deck = comparator_deck(corner, cases, f"comparator mismatch, {kind.upper()} type, "
                                   f"{first + 1} to {first + len(cases)}", mismatch=True,
                                   stem=stem, seed=deck_seed(corner, k),
                                   step=searchdeck.TYPE_STEP[kind])
            ngspice(deck, corner)
            (plot,) = read_raw(corner.rundir / f"{stem}.raw")
            off.update(read_offsets(plot, [c[0] for c in cases]))
            k += 1
    return tuple(sigma([off[f"{kind}{i}"] for i in range(N_CMP)]) * 1e3 for kind in CMP_CM)


def run_deck(corner: Corner, name: str, lines: list[str], names: list[str]) -> dict[str, float]:
    path = corner.rundir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return figures(ngspice(path, corner), names, path.name)


def spreads(corner: Corner) -> dict[str, float]:
    found: dict[str, float] = {}
    for k, first in enumerate(range(0, N_CORES, CORES_A_DECK)):
        lines, names = core_mc_deck(corner, range(first, min(first + CORES_A_DECK, N_CORES)),
                                    deck_seed(corner, k))
        found.update(run_deck(corner, f"core_mc{k}", lines, names))
    vos, unit = core_spread(found)
    lines, names = passive_mc_deck(corner)
    rf, top, seg = ladder_spread(run_deck(corner, "passive_mc", lines, names))
    cmp_p, cmp_n = comparator_spread(corner)
    return {"SIGMA_VOS_MV": vos, "SIGMA_RF": rf, "SIGMA_DAC_UNIT": unit, "SIGMA_T15_MV": top,
            "SIGMA_SEGMENT": seg, "SIGMA_CMP_P_MV": cmp_p, "SIGMA_CMP_N_MV": cmp_n}


# ---------------------------------------------------------------- the samples

@dataclass
class Sample:
    wrong: int
    lsb: float
    thresholds: list[float]     # ideal level at each comparator's transition, V


_SAMPLE = re.compile(r"^sample (\d+) wrong (\d+) trim ([01]{7}) lsb (\S+)$")
_THRESHOLD = re.compile(r"^threshold (\d+) (\d+) (\S+)$")


def parse_mc_log(text: str, count: int) -> list[Sample]:
    """Every sample's wrong codes, LSB and 15 thresholds; anything missing or doubled fails."""
    head: dict[int, tuple[int, float]] = {}
    thr: dict[int, dict[int, float]] = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if m := _SAMPLE.match(line):
            i = int(m.group(1))
            if i in head:
                raise ModelError(f"model log: sample {i} printed twice")
            head[i] = (int(m.group(2)), float(m.group(4)))
        elif m := _THRESHOLD.match(line):
            i, k = int(m.group(1)), int(m.group(2))
            if k in thr.setdefault(i, {}):
                raise ModelError(f"model log: threshold {k} of sample {i} printed twice")
            thr[i][k] = float(m.group(3))
        elif line == "end":
            ended = True
        elif "error" in line.lower() or line.startswith("FATAL"):
            raise ModelError(f"model log: {line}")
    if not ended:
        raise ModelError("model log: the bench did not reach its end")
    out = []
    for i in range(count):
        if i not in head or sorted(thr.get(i, {})) != list(range(ROWS)):
            raise ModelError(f"model log: sample {i} incomplete")
        values = [thr[i][k] for k in range(ROWS)]
        if not all(math.isfinite(v) for v in values) or not math.isfinite(head[i][1]):
            raise ModelError(f"model log: sample {i} holds a value that is not finite")
        out.append(Sample(head[i][0], head[i][1], values))
    if len(head) != count:
        raise ModelError(f"model log: {len(head)} samples, not {count}")
    return out


def dnl(sample: Sample) -> np.ndarray:
    """DNL of the 14 inner codes: spacing of adjacent transitions over the LSB, less one."""
    if sample.lsb <= 0:
        raise ModelError("a sample's LSB is not positive")
    return np.diff(np.asarray(sample.thresholds)) / sample.lsb - 1.0


def main_mc() -> dict[str, float]:
    corner = Corner.from_env()
    params = block_parameters(corner)
    params.sigma = spreads(corner)
    vvp = compile_model(corner.rundir, params, "model/tb_model_mc.sv", "tb_model_mc", SAMPLES)
    text = run_tool(["vvp", "-n", str(vvp)], corner.rundir, corner.rundir / "model_mc.log")
    samples = parse_mc_log(text, SAMPLES)
    all_dnl = np.array([dnl(s) for s in samples])
    worst = np.max(np.abs(all_dnl), axis=1)
    out = {"dnl_lsb": float(worst.max()),
           "wrong_code_share": float(np.mean([s.wrong > 0 for s in samples])),
           "samples": float(len(samples)),
           "dnl_sigma_lsb": float(np.std(all_dnl, ddof=1)),
           "dnl_median_worst_lsb": float(np.median(worst)),
           "wrong_codes": float(sum(s.wrong for s in samples))}
    out.update(params.sigma_printed())
    return out


def main(argv: list[str]) -> int:
    if argv:
        print("usage: python3 -m dubcol.model_mc", file=sys.stderr)
        return 2
    try:
        figs = main_mc()
    except (ModelError, MeasureError, RawError) as exc:
        print(f"model_mc: no figure: {exc}", file=sys.stderr)
        return 1
    report(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
