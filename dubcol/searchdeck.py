"""Sources of the comparator search decks (offset benches and the model bench): clock, search
steps, the search loop around one comparator, and the step guide."""
from __future__ import annotations

PERIOD_NS = 200.0
FIRST_RISE_NS = 100.5

# 5 MHz, 1 ns edges (10 to 90 %), rising through VDD/2 at 0.1005 + 0.2 k us, low from the start;
# smooth: a pulse's falling edge stopped a run (Timestep too small)
CLOCK = (f"Bck clk 0 V = {{vdd}}*0.25*(1+tanh(70*sin(2*pi*{1e3 / PERIOD_NS:g}e6*(time-{FIRST_RISE_NS:g}n))))"
         "*(1+tanh((time-50n)/1n))")

# each comparator type's step against the guide's: the P type's decisions near balance follow the
# integration at the guide's step and converge at half of it; the N type's converge at the guide's
# (design note "Comparator offset benches: the offsets do not converge in the time step")
TYPE_STEP = {"p": 0.5, "n": 1.0}

# maximum step outside the guide's windows (a deck's tran line: tmax())
TMAX_NS = 1.0

# guide windows: from this long before a CLK edge to this long after it
GUIDE_BEFORE_NS = 2.0
GUIDE_AFTER_RISE_NS = 30.0      # decision and the SR latch, also at a fraction of a mV
GUIDE_AFTER_FALL_NS = 14.5      # reset and kickback
GUIDE_PERIOD_NS = 0.8


def search_source(first_ns: float, steps: int, first_step: float) -> str:
    """After strobe k a 10 ns window at first_ns + 200 k ns worth first_step / 2^k against the
    decision; tanh edges 0.5 ns wide, so the source sets no breakpoint."""
    terms = []
    for k in range(steps):
        a = first_ns + PERIOD_NS * k
        terms.append(f"{first_step / 2 ** k * 1e3:g}m*(tanh((time-{a:g}n)/0.5n)"
                     f"-tanh((time-{a + 10:g}n)/0.5n))")
    return "Bamp amp 0 V = 0.5*(" + " + ".join(terms) + ")"


def search_subckt(kind: str, start_mv: float | None = None) -> list[str]:
    """A comparator whose INP walks a binary search around its own threshold (bench loop)."""
    lines = [
        f".subckt search_{kind} vdd clk cm amp vb inp q",
        "* smooth in Q: a hard switch at VDD/2 chattered on an undecided Q and stopped the run",
        "Bs 0 d I = -v(amp)*1e-4*tanh((v(q) - 0.5*v(vdd))/0.05)",
        "Cs d 0 1p",
        "Rs d 0 1T",
    ]
    if start_mv is None:
        lines.append("Es inp cm d 0 1")
    else:
        lines += [
            "* the search starts half its last step off zero: with no offset, a nominal comparator",
            "* would otherwise decide at zero input",
            f"Vstart cms cm {start_mv:g}m",
            "Es inp cms d 0 1",
        ]
    lines += [
        f"Xc vdd 0 clk inp cm q vb dubcol_cmp_{kind}",
        "* a logic gate input",
        "Cq q 0 5f",
        ".ends",
    ]
    return lines


def _window(first_edge_ns: float, after_ns: float, period_ns: float = PERIOD_NS) -> str:
    """1 from GUIDE_BEFORE_NS before the edge to after_ns after it, 0 elsewhere, smooth; one
    window a period."""
    half = (GUIDE_BEFORE_NS + after_ns) / 2
    centre = first_edge_ns - GUIDE_BEFORE_NS + half
    return (f"0.5*(1+tanh(60*(cos(2*pi*(time-{centre:g}n)/{period_ns:g}n)"
            f"-cos(2*pi*{half:g}n/{period_ns:g}n))))")


def step_guide(first_rise_ns: float = FIRST_RISE_NS, period_ns: float = PERIOD_NS,
               scale: float = 1.0) -> list[str]:
    """Two 1 pF capacitors on sources that wiggle only around the CLK edges, where the latches
    decide and reset: their truncation error holds the step near 0.1 ns there, and elsewhere the
    step may grow to TMAX_NS. The clock's first rise and period default to the search decks';
    benches/cmp.sp holds the lines for its own clock (700.5 ns, 200 ns). scale multiplies the
    wiggle's period and the largest step it names (TYPE_STEP of a comparator type; the
    convergence run halves it again); the deck's tran line takes tmax(scale)."""
    rise = _window(first_rise_ns, GUIDE_AFTER_RISE_NS, period_ns)
    fall = _window(first_rise_ns + period_ns / 2, GUIDE_AFTER_FALL_NS, period_ns)
    wiggle = GUIDE_PERIOD_NS * scale
    return [
        "* STEP GUIDE",
        f"* {GUIDE_BEFORE_NS:g} ns before each CLK edge to {GUIDE_AFTER_RISE_NS:g} ns after a rising and "
        f"{GUIDE_AFTER_FALL_NS:g} ns after a falling one,",
        f"* two capacitors on sources with a {wiggle:g} ns wiggle (sine and cosine) hold the step "
        f"near {0.1 * scale:g} ns;",
        f"* elsewhere it may grow to {TMAX_NS * scale:g} ns. No node of the circuit touches them.",
        f"Bwr wr 0 V = {rise}",
        f"Bwf wf 0 V = {fall}",
        f"Bgs gs 0 V = 1 + 0.5*(v(wr)+v(wf))*sin(2*pi*time/{wiggle:g}n)",
        "Cgs gs 0 1p",
        f"Bgc gc 0 V = 1 + 0.5*(v(wr)+v(wf))*cos(2*pi*time/{wiggle:g}n)",
        "Cgc gc 0 1p",
    ]


def tmax(scale: float = 1.0) -> str:
    """The largest step outside the guide's windows, as the tran line writes it."""
    return f"{TMAX_NS * scale:g}n"


# ---- keeping the mismatch draws of a split deck
# ngspice draws every AGAUSS of the kit's mismatch models from one sequence seeded by signoff's
# `.option seed`, in the order the instances are expanded; the text around them (sources, step
# guide, comments, .control) draws nothing. So an instance's draw depends only on how many
# gaussians the instances before it took. Measured with ngspice 45 on this kit (a probe device
# after one instance against one after K placeholder gaussians, design note
# doc/notes/cmp-offset-bench-cost.md): each instance of these subcircuits takes this many.
GAUSS_DRAWS = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__nfet_01v8_lvt": 3,
    "sky130_fd_pr__pfet_01v8_lvt": 3,
    "sky130_fd_pr__res_high_po": 8,
    "sky130_fd_pr__cap_mim_m3_1": 4,
}


def gauss_draws(cell_text: str) -> int:
    """Gaussians that one instance of a leaf cell (its .subckt text, kit devices only) takes."""
    total = 0
    for line in cell_text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0][0] in "xX":
            continue
        device = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
        if device is None or device not in GAUSS_DRAWS:
            raise ValueError(f"{words[0]}: no known gaussian count for {device or words[-1]}")
        total += GAUSS_DRAWS[device]
    return total


def draw_placeholder(name: str, draws: int) -> list[str]:
    """A subcircuit that takes `draws` gaussians and loads nothing (1 TOhm to ground): its
    instances stand for comparators left out of a deck, so the ones after them keep the draws
    they had. A .param takes its draw only where something uses it, hence the resistor."""
    terms = "+".join(f"g{i}" for i in range(1, draws + 1))
    return [f".subckt {name} a",
            *(f".param g{i} = {{agauss(0,1,1)}}" for i in range(1, draws + 1)),
            f"R1 a 0 {{1e12*(1+0*({terms}))}}",
            ".ends"]
