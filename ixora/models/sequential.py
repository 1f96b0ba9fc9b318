# Flip-flop characterisation

import dataclasses
import itertools

from ixora.models import ngspice

# A constraint holds when Q's 50 % delay is at most this share longer than the reference's.
PUSH_OUT = 0.10

# every storage node within this share of VDD of a rail before a measurement, and Q at its rail after a trial
RAIL_SHARE = 0.10

# a delay point's output settled within this share of VDD of its rail, as for the combinational cells
SETTLED = 0.02

# bisection: the bracket's width at which it stops (s)
RESOLUTION = 0.5e-12

# settling time of each lead-in phase, in clock-to-Q delays of the kit cell at its first slew and load
SETTLE_FACTOR = 3.0

# A delay point waits this many of the kit cell's output transitions at its load before its clock edge, so
# that Q has reached its rail after the lead-in: with the lead-in alone, Q started its fall at tt into
# 0.162 pF from 1.43 V.
LOAD_SETTLE_FACTOR = 4.0

# lead-in: CLK's first edge starts here (s), and a trial's first event follows the storage check by GAP
LEAD = 0.1e-9
GAP = 10e-12

# every waveform holds its last level up to this time (s)
END = 10.0

# delay windows: first guess, margin and growth by count, as for the combinational cells
FIRST_GUESS = 0.5e-9
WINDOW_FACTOR = 3.0
WINDOW_MARGIN = 20e-12
RETRY_GROWTH = 3.0
TRIES = 4
STEPS_PER_WINDOW = 500

# A delay point caps its step at this share of Q's transition too, the one of the point a slew lower at the
# same load, or the kit cell's in the first row: with 500 steps alone, the 20 % to 80 % time of Q rising at
# ss after a 5 ns clock slew into 0.5 fF came out 17 % long against 3000 steps.
EDGE_STEP_SHARE = 0.2

# Constraint and pulse trials cap their step at 1/250 of the window and at TRIAL_FINEST (s). The window holds
# the lead-in, so at slow clock slews 1/250 of it alone is too coarse against the steep push-out: at ss with a
# 5 ns clock it is about 120 ps, and the hold of D rising came out 10.9 ps short.
TRIAL_STEPS = 250
TRIAL_FINEST = 10e-12

# Leakage: each state is held this long and its currents are averaged over the second half, because a node
# between two off devices settles over milliseconds (at tt, CLK = D = Q = 1 drew 15.3 pW 100 us after its
# lead-in and 21.0 pW after 10 ms and after 1 s).
LEAK_STOP = 1.0
LEAK_FROM = 0.5
LEAK_STEPS = 50

EDGES = ("rise", "fall")
KINDS = ("setup", "hold")
PHASES = ("high", "low")


class SequentialError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    """Fixed times of a flip-flop deck, in seconds."""
    vdd: float
    fast: float         # 0 to 100 % time of the lead-in's edges
    settle: float       # length of each lead-in phase
    transitions: tuple  # the kit cell's output transition at each load

    @property
    def lead_end(self):
        return LEAD + 2 * self.fast + self.settle

    @property
    def pre(self):
        """Start of the edge that moves D or CLK into the start state, after the lead-in."""
        return self.lead_end + self.settle

    @property
    def pre_second(self):
        """Start of a second such edge, for a leakage state that moves both."""
        return self.pre + self.fast + self.settle

    @property
    def check(self):
        """Time at which every storage node is read, before any trial event."""
        return self.pre_second

    @property
    def start(self):
        return self.check + GAP

    def delay_check(self, j):
        return self.check + LOAD_SETTLE_FACTOR * self.transitions[j]

    def delay_start(self, j):
        return self.start + LOAD_SETTLE_FACTOR * self.transitions[j]


@dataclasses.dataclass
class Selection:
    """Parts of the deck to run; None runs every point of that part."""
    delays: set = None          # (out_edge, i, j)
    clock_power: set = None     # (level, i)
    data_power: set = None      # (clock level, q, i)
    leakage: set = None         # (clk, d, q)
    pulses: set = None          # (phase, q_old, i)
    constraints: set = None     # (kind, edge, i, j)

    @classmethod
    def only(cls, **parts):
        empty = {field.name: set() for field in dataclasses.fields(cls)}
        return cls(**{**empty, **parts})

    def wants(self, part, key):
        chosen = getattr(self, part)
        return chosen is None or key in chosen


@dataclasses.dataclass(frozen=True)
class KitTiming:
    """The kit cell's clock-to-Q delay at its first slew and load, and its output transition at each load (ns)."""
    delay: float
    transitions: tuple


@dataclasses.dataclass
class Indices:
    delay_slews: list       # ns, the kit cell's delay index_1
    loads: list             # pF, its index_2
    clock_slews: list       # ns, its constraint index_1
    data_slews: list        # ns, its constraint index_2


@dataclasses.dataclass
class Result:
    """Figures of one flip-flop at one corner, in seconds, joules, farads and amperes."""
    delays: dict            # (out_edge, i, j) -> (delay, slew, energy)
    clock_power: dict       # (level, i) -> (rise energy, fall energy, rise charge, fall charge)
    data_power: dict        # (clock level, q, i) -> (rise energy, fall energy, rise charge, fall charge)
    leakage: dict           # "cdq" -> (supply, clock, data) currents
    pulses: dict            # (phase, q_old, i) -> width
    constraints: dict       # (kind, edge, i, j) -> value
    references: dict        # (kind, edge, i, j) or (phase, q_old, i) -> reference clock-to-Q
    trials: int


# ngspice text

def pwl(points):
    """PWL vector for alter, from (time, level) pairs of numbers or $& references."""
    words = []
    for point in points:
        for value in point:
            words.append(value if isinstance(value, str) else f"{value:.10g}")
    return "[ " + " ".join(words) + " ]"


def lead_in(plan, stay_high=False):
    """CLK's lead-in pulse, which stores D; with stay_high, CLK rises once and stays high."""
    vdd = plan.vdd
    if stay_high:
        return [(0, 0), (LEAD, 0), (LEAD + plan.fast, vdd)]
    return [(0, 0), (LEAD, 0), (LEAD + plan.fast, vdd), (LEAD + plan.fast + plan.settle, vdd),
            (plan.lead_end, 0)]


def level(bit, vdd):
    return vdd if bit else 0.0


def storage_check(plan, nodes, at, tag):
    """Read every storage node at one time, and stop the run naming the first far from a rail."""
    half = plan.vdd / 2
    limit = RAIL_SHARE * plan.vdd
    lines = []
    for name in nodes:
        vector = f"sn_{name}"
        lines += [f"let {vector} = {half:.6g}",
                  f"meas tran {vector} find v(xdut.{name}) at={at}",
                  f"if {half:.6g} - abs({vector} - {half:.6g}) > {limit:.6g}",
                  f'  echo "S {tag} {name} $&{vector}"',
                  "  quit",
                  "end"]
    return lines


def output_check(plan, rail, at, tag):
    """Stop the run unless Q is within SETTLED of VDD of its start rail before a measurement."""
    return ["let qstart = -1",
            f"meas tran qstart find v(q) at={at}",
            f"if abs(qstart - {rail:.6g}) > {SETTLED * plan.vdd:.6g}",
            f'  echo "U {tag} $&qstart"',
            "  quit",
            "end"]


def run_window(tstop, steps=STEPS_PER_WINDOW, finest=None):
    """Transient to tstop (a vector name), with the step capped at a share of the window, or at finest.

    finest is an expression in seconds."""
    lines = [f"let tmax = {tstop} / {steps}"]
    if finest is not None:
        lines += [f"let finest = {finest}", "if tmax > finest", "  let tmax = finest", "end"]
    return lines + [f'set tstop = "$&{tstop}"',
                    "tran $&tmax $tstop 0 $&tmax"]


def judge_q(plan, q_edge, limit):
    """Delay from CLK's first rising 50 % after the check to Q's 50 %, and the trial's verdict.

    limit is an expression for the longest passing delay, or None for a reference."""
    vdd = plan.vdd
    half = vdd / 2
    rail = vdd if q_edge == "rise" else 0.0
    lines = ["let tdel = 1e30",
             f"meas tran tdel trig v(clk) val={half:.6g} rise=1 td={plan.check:.10g} "
             f"targ v(q) val={half:.6g} {q_edge}=1 td={plan.check:.10g}",
             "let twice = 1e30",
             f"meas tran twice when v(q)={half:.6g} cross=2 td={plan.check:.10g}",
             "let vend = v(q)[length(v(q)) - 1]",
             "let pass = 0"]
    bound = "1e29" if limit is None else limit
    lines += [f"if tdel < {bound} & twice > 1e29 & abs(vend - {rail:.6g}) < {RAIL_SHARE * vdd:.6g}",
              "  let pass = 1",
              "end",
              'set pass = "$&pass"',
              'set tdel = "$&tdel"',
              'set twice = "$&twice"',
              'set vend = "$&vend"']
    return lines


# the deck

def write_deck(spec, corner, ports, netlist, lib, header, indices, kit, options="", selection=None):
    """One ngspice deck for every figure of a flip-flop at one corner; kit is the kit cell's KitTiming."""
    selection = selection or Selection()
    plan = make_plan(corner.vdd, header, indices, kit)
    lines = deck_head(spec, corner, ports, netlist, lib, options)
    lines += leakage_lines(plan, spec, selection)
    lines += delay_lines(plan, spec, header, indices, selection)
    lines += clock_power_lines(plan, spec, header, indices, selection)
    lines += data_power_lines(plan, spec, header, indices, selection)
    lines += pulse_lines(plan, spec, header, indices, selection)
    lines += constraint_lines(plan, spec, header, indices, selection)
    lines += deck_tail()
    return "\n".join(lines)


def deck_head(spec, corner, ports, netlist, lib, options=""):
    """Title, models, sources, the cell and the start of the control section."""
    clock, data, out = spec.clock.lower(), spec.next_state.lower(), spec.output.lower()
    if (clock, data) != ("clk", "d") or out != "q":
        raise SequentialError(f"{spec.name}: the flip-flop deck drives CLK and D and reads Q, "
                              f"not {spec.clock}, {spec.next_state} and {spec.output}")
    nodes = ["clk", "d", "q"] + [f"xdut.{name}" for name in spec.storage]
    lines = ngspice.deck_head(spec.name, corner, netlist, lib, options)
    lines += ["vclk clk 0 pwl(0 0 1 0)",
              "vd d 0 pwl(0 0 1 0)",
              f"xdut {' '.join(ngspice.node(port) for port in ports)} {spec.name}",
              "cload q 0 1e-15",
              ".control",
              "set noaskquit",
              "save " + " ".join(f"v({name})" for name in nodes) + " i(vpwr) i(vclk) i(vd)"]
    return lines


def deck_tail():
    return ['echo "END"', ".endc", ".end", ""]


def make_plan(vdd, header, indices, kit):
    if len(kit.transitions) != len(indices.loads):
        raise SequentialError(f"{len(kit.transitions)} kit transitions for {len(indices.loads)} loads")
    fast = liberty_ramp(indices.clock_slews[0], header, "rise")
    transitions = tuple(transition * 1e-9 for transition in kit.transitions)
    return Plan(vdd, fast, SETTLE_FACTOR * kit.delay * 1e-9, transitions)


def liberty_ramp(slew, header, edge):
    """0 to 100 % time in seconds of a straight ramp whose thresholds span slew (ns)."""
    return slew * 1e-9 * header.derate / (header.slew_high(edge) - header.slew_low(edge))


def leakage_lines(plan, spec, selection):
    """Each state of CLK, D and Q held for LEAK_STOP, with its currents averaged over the second half."""
    vdd = plan.vdd
    lines = []
    for c, d, q in itertools.product([0, 1], repeat=3):
        if not selection.wants("leakage", (c, d, q)):
            continue
        label = f"{c}{d}{q}"
        clock = lead_in(plan) + ([(plan.pre, 0), (plan.pre + plan.fast, vdd)] if c else []) + [(END, level(c, vdd))]
        moves = [(plan.pre_second, level(q, vdd)), (plan.pre_second + plan.fast, level(d, vdd))] if d != q else []
        data = [(0, level(q, vdd))] + moves + [(END, level(d, vdd))]
        lines += [f"* leakage with CLK={c} D={d} Q={q}",
                  f"alter @vclk[pwl] = {pwl(clock)}",
                  f"alter @vd[pwl] = {pwl(data)}",
                  "alter @cload[capacitance] = 1e-15",
                  f"tran {LEAK_STOP / LEAK_STEPS:g} {LEAK_STOP:g} 0 {LEAK_STOP / LEAK_STEPS:g}"]
        lines += storage_check(plan, spec.storage, f"{LEAK_FROM:g}", f"leakage {label}")
        lines += [f"meas tran isupply avg i(vpwr) from={LEAK_FROM:g} to={LEAK_STOP:g}",
                  f"meas tran iclock avg i(vclk) from={LEAK_FROM:g} to={LEAK_STOP:g}",
                  f"meas tran idata avg i(vd) from={LEAK_FROM:g} to={LEAK_STOP:g}",
                  f"meas tran vq find v(q) at={LEAK_FROM:g}",
                  f'echo "L {label} $&isupply $&iclock $&idata $&vq"',
                  "destroy all"]
    return lines


def delay_lines(plan, spec, header, indices, selection):
    """CLK to Q on the delay grid: the lead-in stores the old Q, D then takes the new value."""
    vdd = plan.vdd
    half = vdd / 2
    lines = []
    for out_edge in EDGES:
        old = 0 if out_edge == "rise" else 1
        low = vdd * header.slew_low(out_edge)
        high = vdd * header.slew_high(out_edge)
        first, second = (low, high) if out_edge == "rise" else (high, low)
        rail = level(1 - old, vdd)
        data = [(0, level(old, vdd)), (plan.pre, level(old, vdd)), (plan.pre + plan.fast, level(1 - old, vdd)),
                (END, level(1 - old, vdd))]
        lines += [f"* CLK to Q {out_edge}", f"alter @vd[pwl] = {pwl(data)}"]
        for j in range(len(indices.loads)):
            lines += [f"set est{j} = {FIRST_GUESS:g}", f"set edge{j} = {plan.transitions[j]:.6g}"]
        for i, slew in enumerate(indices.delay_slews):
            ramp = liberty_ramp(slew, header, "rise")
            for j, load in enumerate(indices.loads):
                if not selection.wants("delays", (out_edge, i, j)):
                    continue
                start, check = plan.delay_start(j), plan.delay_check(j)
                clock = lead_in(plan) + [(start, 0), (start + ramp, vdd), (END, vdd)]
                lines.append(f"alter @vclk[pwl] = {pwl(clock)}")
                if i == 0 and j > 0:
                    scale, previous = load / indices.loads[j - 1], f"$est{j - 1}"
                else:
                    scale, previous = 1.0, f"$est{j}"
                tag = f"{out_edge} {i} {j}"
                lines += [f"alter @cload[capacitance] = {load * 1e-12:.6g}",
                          f"let window = {start + ramp + WINDOW_MARGIN:.10g} + {WINDOW_FACTOR * scale:.6g} * "
                          f"{previous}",
                          'set window = "$&window"',
                          "set tries = 0",
                          "set ok = 0",
                          "while $ok = 0",
                          "  let window = $window"]
                lines += ["  " + line for line in run_window("window", finest=f"{EDGE_STEP_SHARE:g} * $edge{j}")]
                lines += ["  " + line for line in storage_check(plan, spec.storage, f"{check:.10g}", f"delay {tag}")]
                lines += ["  " + line for line in output_check(plan, level(old, vdd), f"{check:.10g}", f"delay {tag}")]
                lines += ["  let tdel = 1e30",
                          "  let tslew = 1e30",
                          f"  meas tran tdel trig v(clk) val={half:.6g} rise=1 td={check:.10g} "
                          f"targ v(q) val={half:.6g} {out_edge}=1 td={check:.10g}",
                          f"  meas tran tslew trig v(q) val={first:.6g} {out_edge}=1 td={check:.10g} "
                          f"targ v(q) val={second:.6g} {out_edge}=1 td={check:.10g}",
                          f"  meas tran qsupply integ i(vpwr) from={start:.10g}",
                          f"  meas tran vstart find v(q) at={start:.10g}",
                          "  let vend = v(q)[length(v(q)) - 1]",
                          "  let ok = 0",
                          f"  if tdel < 1e29 & tslew < 1e29 & abs(vend - {rail:.6g}) < {SETTLED * vdd:.6g}",
                          "    let ok = 1",
                          "  end",
                          f'  echo "D {tag} $&ok $&tdel $&tslew $&qsupply $&vstart $&vend $tstop $tries"',
                          '  set ok = "$&ok"',
                          "  if $ok = 1",
                          "    let next = tdel + tslew",
                          f'    set est{j} = "$&next"',
                          f'    set edge{j} = "$&tslew"',
                          "  else",
                          "    let tries = $tries + 1",
                          '    set tries = "$&tries"',
                          f"    if $tries >= {TRIES}",
                          "      quit",
                          "    end",
                          f"    let window = $window * {RETRY_GROWTH:g}",
                          '    set window = "$&window"',
                          "  end",
                          "  destroy all",
                          "end"]
    return lines


def clock_power_lines(plan, spec, header, indices, selection):
    """A rising and a falling CLK edge with D = Q, so that Q does not move."""
    vdd = plan.vdd
    lines = []
    for bit in (0, 1):
        lines += [f"* CLK edges with D = Q = {bit}",
                  f"alter @vd[pwl] = {pwl([(0, level(bit, vdd)), (END, level(bit, vdd))])}",
                  f"alter @cload[capacitance] = {indices.loads[0] * 1e-12:.6g}"]
        for i, slew in enumerate(indices.delay_slews):
            if not selection.wants("clock_power", (bit, i)):
                continue
            ramp = liberty_ramp(slew, header, "rise")
            first, second, stop = edge_times(plan, ramp)
            clock = lead_in(plan) + [(first, 0), (first + ramp, vdd), (second, vdd), (second + ramp, 0), (END, 0)]
            lines += toggle_lines(plan, spec, "vclk", clock, (first, second, stop), level(bit, vdd),
                                  f"clock power {bit} {i}", f"K {bit} {i}")
    return lines


def data_power_lines(plan, spec, header, indices, selection):
    """D toggles and returns with CLK held at either level, so that Q does not move."""
    vdd = plan.vdd
    lines = []
    for c, q in itertools.product([0, 1], repeat=2):
        clock = lead_in(plan) + ([(plan.pre, 0), (plan.pre + plan.fast, vdd)] if c else []) + [(END, level(c, vdd))]
        lines += [f"* D edges with CLK = {c}, Q = {q}",
                  f"alter @vclk[pwl] = {pwl(clock)}",
                  f"alter @cload[capacitance] = {indices.loads[0] * 1e-12:.6g}"]
        for i, slew in enumerate(indices.delay_slews):
            if not selection.wants("data_power", (c, q, i)):
                continue
            ramp = liberty_ramp(slew, header, "rise")
            first, second, stop = edge_times(plan, ramp)
            data = [(0, level(q, vdd)), (first, level(q, vdd)), (first + ramp, level(1 - q, vdd)),
                    (second, level(1 - q, vdd)), (second + ramp, level(q, vdd)), (END, level(q, vdd))]
            lines += toggle_lines(plan, spec, "vd", data, (first, second, stop), level(q, vdd),
                                  f"data power {c} {q} {i}", f"E {c} {q} {i}")
    return lines


def toggle_lines(plan, spec, source, wave, times, held, tag, key):
    """One input edge and its return with Q held: the run, its checks and the charges of both edges."""
    first, second, stop = times
    lines = [f"alter @{source}[pwl] = {pwl(wave)}",
             f"let tstop = {stop:.10g}"]
    lines += run_window("tstop")
    lines += storage_check(plan, spec.storage, f"{plan.check:.10g}", tag)
    lines += output_check(plan, held, f"{plan.check:.10g}", tag)
    lines += edge_integrals(first, second, stop, source)
    lines += [f'echo "{key} $&qsupply1 $&qpin1 $&qsupply2 $&qpin2 $&vq"', "destroy all"]
    return lines


def edge_times(plan, ramp):
    """Start of a pin's first and second edge and the window's end, for its energy and charge."""
    first = plan.start
    second = first + ramp + plan.settle
    return first, second, second + ramp + plan.settle


def edge_integrals(first, second, stop, source):
    return [f"meas tran qsupply1 integ i(vpwr) from={first:.10g} to={second:.10g}",
            f"meas tran qpin1 integ i({source}) from={first:.10g} to={second:.10g}",
            f"meas tran qsupply2 integ i(vpwr) from={second:.10g} to={stop:.10g}",
            f"meas tran qpin2 integ i({source}) from={second:.10g} to={stop:.10g}",
            "let vq = v(q)[length(v(q)) - 1]"]


def pulse_shape(start_level, vdd, t50, ramp, width):
    """ngspice lines that set the vector list of a CLK pulse of width (50 % to 50 %, a vector name).

    A pulse narrower than its ramp is a clipped triangle with the same 50 % points."""
    base, peak_sign = (0.0, 1) if start_level == 0 else (vdd, -1)
    start = t50 - ramp / 2
    return [f"if {width} < {ramp:.10g}",
            f"  let climb = ({ramp:.10g} + {width}) / 2",
            "else",
            f"  let climb = {ramp:.10g}",
            "end",
            f"let tpeak = {start:.10g} + climb",
            f"let vpeak = {base:.6g} + {peak_sign * vdd:.6g} * climb / {ramp:.10g}",
            f"let tdrop = tpeak + {width} - {ramp:.10g} + 1e-15",
            f"if {width} < {ramp:.10g}",
            "  let tdrop = tpeak + 1e-15",
            "end",
            "let tback = tdrop + climb"]


def pulse_lines(plan, spec, header, indices, selection):
    """Minimum CLK pulse width, high and low, with Q rising or falling, bisected on the 10 % push-out."""
    vdd = plan.vdd
    lines = []
    for phase, q_old, i in itertools.product(PHASES, (0, 1), range(len(indices.clock_slews))):
        if not selection.wants("pulses", (phase, q_old, i)):
            continue
        slew = indices.clock_slews[i]
        ramp = liberty_ramp(slew, header, "rise")
        q_edge = "rise" if q_old == 0 else "fall"
        t50 = plan.start + ramp / 2
        longest = ramp + plan.settle
        reference = ramp + 3 * plan.settle
        if phase == "high":
            head = lead_in(plan)
            start_level = 0
        else:
            head = lead_in(plan, stay_high=True)
            start_level = 1
        data = [(0, level(q_old, vdd)), (plan.pre, level(q_old, vdd)), (plan.pre + plan.fast, level(1 - q_old, vdd)),
                (END, level(1 - q_old, vdd))]
        clock = head + [(f"{plan.start:.10g}", level(start_level, vdd)), ("$&tpeak", "$&vpeak"),
                        ("$&tdrop", "$&vpeak"), ("$&tback", level(start_level, vdd)), (END, level(start_level, vdd))]
        tag = f"{phase} {q_old} {i}"

        def trial(width, limit):
            body = [f"let width = {width}"]
            body += pulse_shape(start_level, vdd, t50, ramp, "width")
            body += [f"alter @vclk[pwl] = {pwl(clock)}"]
            if limit is None:
                body.append(f"let tstop = tback + {4 * plan.settle + WINDOW_MARGIN:.10g}")
            else:
                body.append(f"let tstop = tback + 4 * $tref + {WINDOW_MARGIN:.10g}")
            body += run_window("tstop", TRIAL_STEPS, f"{TRIAL_FINEST:g}")
            body += storage_check(plan, spec.storage, f"{plan.check:.10g}", f"pulse {tag}")
            body += output_check(plan, level(q_old, vdd), f"{plan.check:.10g}", f"pulse {tag}")
            body += judge_q(plan, q_edge, limit)
            body += ['set trial = "$&width"', "destroy all"]
            return body

        lines += [f"* pulse {phase}, Q from {q_old}, clock slew {slew:g} ns",
                  f"alter @vd[pwl] = {pwl(data)}",
                  f"alter @cload[capacitance] = {indices.loads[0] * 1e-12:.6g}"]
        lines += bisection("P", tag, trial, reference, longest, 0.0)
    return lines


def constraint_lines(plan, spec, header, indices, selection):
    """Setup and hold of D against CLK's rising edge, bisected on the 10 % push-out."""
    lines = []
    for kind, edge, i, j in itertools.product(KINDS, EDGES, range(len(indices.clock_slews)),
                                              range(len(indices.data_slews))):
        if not selection.wants("constraints", (kind, edge, i, j)):
            continue
        point = constraint_point(plan, spec, header, indices, kind, edge, i, j)
        lines += point.preamble
        lines += bisection("C", point.tag, point.trial, point.reference, point.longest, point.shortest)
    return lines


@dataclasses.dataclass
class Point:
    """One setup or hold point: its set-up lines, its trial and its bracket (s)."""
    tag: str
    preamble: list
    trial: object           # (offset expression, limit expression or None) -> lines
    reference: float
    longest: float
    shortest: float


def constraint_point(plan, spec, header, indices, kind, edge, i, j):
    """A setup or hold trial of D's edge at clock slew i and data slew j.

    The offset runs from D's 50 % point to CLK's for setup, and from CLK's to D's for hold, so that a
    longer offset is always the safer one."""
    vdd = plan.vdd
    clock_ramp = liberty_ramp(indices.clock_slews[i], header, "rise")
    data_ramp = liberty_ramp(indices.data_slews[j], header, edge)
    reach = clock_ramp / 2 + data_ramp / 2 + plan.settle
    reference = reach + plan.settle
    t50 = plan.start + data_ramp / 2 + reference
    clock = lead_in(plan) + [(t50 - clock_ramp / 2, 0), (t50 + clock_ramp / 2, vdd), (END, vdd)]
    before, after = (0, 1) if edge == "rise" else (1, 0)
    if kind == "setup":
        # D takes the new value before the edge, and Q follows it
        q_edge, q_old = edge, before
        head = [(0, level(before, vdd))]
    else:
        # D holds the value that Q takes until after the edge; the lead-in stores the other one
        q_edge, q_old = ("fall" if edge == "rise" else "rise"), after
        head = [(0, level(after, vdd)), (plan.pre, level(after, vdd)), (plan.pre + plan.fast, level(before, vdd))]
    data = head + [("$&dstart", level(before, vdd)), ("$&dend", level(after, vdd)), (END, level(after, vdd))]
    tag = f"{kind} {edge} {i} {j}"

    def trial(value, limit):
        body = [f"let offset = {value}"]
        if kind == "setup":
            body.append(f"let dstart = {t50 - data_ramp / 2:.10g} - offset")
        elif limit is None:
            # the reference's D does not move again
            body.append(f"let dstart = {END / 2:g}")
        else:
            body.append(f"let dstart = {t50 - data_ramp / 2:.10g} + offset")
        body += [f"let dend = dstart + {data_ramp:.10g}",
                 f"alter @vd[pwl] = {pwl(data)}"]
        if limit is None:
            body.append(f"let tstop = {t50 + clock_ramp / 2 + 4 * plan.settle + WINDOW_MARGIN:.10g}")
        else:
            body.append(f"let tstop = {t50 + clock_ramp / 2 + WINDOW_MARGIN:.10g} + 4 * $tref")
            if kind == "hold":
                body += ["let late = dend + 2 * $tref",
                         "if late > tstop",
                         "  let tstop = late",
                         "end"]
        body += run_window("tstop", TRIAL_STEPS, f"{TRIAL_FINEST:g}")
        body += storage_check(plan, spec.storage, f"{plan.check:.10g}", tag)
        body += output_check(plan, level(q_old, vdd), f"{plan.check:.10g}", tag)
        body += judge_q(plan, q_edge, limit)
        body += ['set trial = "$&offset"', "destroy all"]
        return body

    preamble = [f"* {kind} of D {edge}, clock slew {indices.clock_slews[i]:g} ns, "
                f"data slew {indices.data_slews[j]:g} ns",
                f"alter @vclk[pwl] = {pwl(clock)}",
                f"alter @cload[capacitance] = {indices.loads[0] * 1e-12:.6g}"]
    return Point(tag, preamble, trial, reference, reach, -reach)


def bisection(letter, tag, trial, reference, longest, shortest):
    """Reference, both ends of the bracket, then halving until RESOLUTION; echo the shortest passing value."""
    limit = f"{1 + PUSH_OUT:g} * $tref"
    lines = ["* reference with the input long settled"]
    lines += trial(f"{reference:.10g}", None)
    lines += ["if $pass = 0",
              f'  echo "F {letter} {tag} $tdel $twice $vend"',
              "  quit",
              "end",
              "set tref = $tdel",
              "* the bracket must pass at its long end"]
    lines += trial(f"{longest:.10g}", limit)
    lines += ["if $pass = 0",
              f'  echo "B {letter} {tag} long $tdel $tref $twice $vend"',
              "  quit",
              "end",
              "* and fail at its short end"]
    lines += trial(f"{shortest:.10g}", limit)
    lines += ["if $pass = 1",
              f'  echo "B {letter} {tag} short $tdel $tref $twice $vend"',
              "  quit",
              "end",
              f"set high = {longest:.10g}",
              f"set low = {shortest:.10g}",
              "set trials = 3",
              f"while $high - $low > {RESOLUTION:g}"]
    lines += ["  " + line for line in trial("($high + $low) / 2", limit)]
    lines += ["  if $pass = 1",
              "    set high = $trial",
              "  else",
              "    set low = $trial",
              "  end",
              "  let trials = $trials + 1",
              '  set trials = "$&trials"',
              "end",
              f'echo "{letter} {tag} $high $tref $trials"']
    return lines


# results

def numbers(words, where, count):
    if len(words) != count:
        raise SequentialError(f"{where}: garbled result line '{' '.join(words)}'")
    try:
        return [float(word) for word in words]
    except ValueError as error:
        raise SequentialError(f"{where}: unparsed result line '{' '.join(words)}'") from error


def point_text(kind, key, indices):
    """The table point of a result line, in words."""
    if kind == "C":
        constraint, edge, i, j = key
        return (f"{constraint} of D {edge} at clock slew {indices.clock_slews[i]:g} ns, "
                f"data slew {indices.data_slews[j]:g} ns")
    phase, q_old, i = key
    return f"{phase} pulse width with Q from {q_old} at clock slew {indices.clock_slews[i]:g} ns"


def parse_key(kind, words):
    if kind == "C":
        return (words[0], words[1], int(words[2]), int(words[3])), words[4:]
    return (words[0], int(words[1]), int(words[2])), words[3:]


def read_lines(text, indices):
    """Result lines by kind and key; a stop line from ngspice raises at once."""
    found = {letter: {} for letter in "LDKEPC"}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        letter, rest = words[0], words[1:]
        if letter == "S" and len(rest) >= 3:
            tag, node, value = " ".join(rest[:-2]), rest[-2], rest[-1]
            raise SequentialError(f"storage node {node} is at {value} V, more than {RAIL_SHARE * 100:g} % of VDD from "
                                  f"either rail, before the measurement '{tag}'")
        if letter == "U" and len(rest) >= 2:
            raise SequentialError(f"Q is at {rest[-1]} V, more than {SETTLED * 100:g} % of VDD from its rail, before "
                                  f"the measurement '{' '.join(rest[:-1])}'")
        if letter in ("F", "B") and len(rest) >= 2 and rest[0] in ("C", "P"):
            kind = rest[0]
            try:
                key, tail = parse_key(kind, rest[1:])
            except (ValueError, IndexError) as error:
                raise SequentialError(f"garbled stop line '{line.strip()}'") from error
            where = point_text(kind, key, indices)
            if letter == "F":
                raise SequentialError(f"{where}: the reference clock-to-Q failed (delay {' '.join(tail[:1])} s, "
                                      f"second crossing {' '.join(tail[1:2])} s, Q ends at {' '.join(tail[2:3])} V)")
            end = tail[0] if tail else "?"
            verdict = "fails" if end == "long" else "passes"
            raise SequentialError(f"{where}: the bisection's bracket {verdict} at its {end} end "
                                  f"(delay {' '.join(tail[1:2])} s against the reference {' '.join(tail[2:3])} s, "
                                  f"Q ends at {' '.join(tail[4:5])} V)")
        if letter == "END" and not rest:
            ended = True
        elif letter in found and rest:
            try:
                if letter in ("C", "P"):
                    key, tail = parse_key(letter, rest)
                elif letter == "L":
                    key, tail = rest[0], rest[1:]
                elif letter == "D":
                    key, tail = (rest[0], int(rest[1]), int(rest[2])), rest[3:]
                elif letter == "K":
                    key, tail = (int(rest[0]), int(rest[1])), rest[2:]
                else:
                    key, tail = (int(rest[0]), int(rest[1]), int(rest[2])), rest[3:]
            except (ValueError, IndexError) as error:
                raise SequentialError(f"garbled result line '{line.strip()}'") from error
            found[letter][key] = tail
    return found, ended


def parse_output(text, spec, vdd, header, indices, kit, selection=None):
    """Figures of a flip-flop deck's standard output; every selected point must have its line."""
    selection = selection or Selection()
    plan = make_plan(vdd, header, indices, kit)
    found, ended = read_lines(text, indices)

    def take(letter, key, where, count):
        words = found[letter].get(key)
        if words is None:
            raise SequentialError(f"{where}: ngspice gave no result")
        return numbers(words, where, count)

    # leakage first: the energies take out each state's static current
    leakage = {}
    for c, d, q in itertools.product([0, 1], repeat=3):
        label = f"{c}{d}{q}"
        if not selection.wants("leakage", (c, d, q)):
            continue
        where = f"leakage with CLK={c} D={d} Q={q}"
        supply, clock, data, vq = take("L", label, where, 4)
        if abs(vq - level(q, vdd)) > RAIL_SHARE * vdd:
            raise SequentialError(f"{where}: Q is at {vq:.3g} V, not at its rail")
        leakage[label] = (supply, clock, data)

    def static(label, where):
        if label not in leakage:
            raise SequentialError(f"{where}: no leakage of the state CLK, D, Q = {', '.join(label)}")
        return leakage[label]

    delays = {}
    for out_edge, i, j in itertools.product(EDGES, range(len(indices.delay_slews)), range(len(indices.loads))):
        if not selection.wants("delays", (out_edge, i, j)):
            continue
        where = (f"CLK to Q {out_edge} at slew {indices.delay_slews[i]:g} ns, load {indices.loads[j]:g} pF")
        ok, delay, slew, supply, v_start, v_end, window, tries = take("D", (out_edge, i, j), where, 8)
        if ok != 1:
            if delay >= 1e29 or slew >= 1e29:
                raise SequentialError(f"{where}: Q never crossed its thresholds in {int(tries) + 1} windows up to "
                                      f"{window * 1e9:.3g} ns")
            raise SequentialError(f"{where}: Q did not settle at its rail in {int(tries) + 1} windows up to "
                                  f"{window * 1e9:.3g} ns")
        new = 1 if out_edge == "rise" else 0
        ramp = liberty_ramp(indices.delay_slews[i], header, "rise")
        before, after = static(f"0{new}{1 - new}", where), static(f"1{new}{new}", where)
        middle = ramp / 2
        static_charge = before[0] * middle + after[0] * (window - plan.delay_start(j) - middle)
        energy = -vdd * (supply - static_charge)
        if out_edge == "rise":
            energy -= indices.loads[j] * 1e-12 * vdd * (v_end - v_start)
        delays[(out_edge, i, j)] = (delay, slew, energy)

    clock_power = {}
    for bit, i in itertools.product((0, 1), range(len(indices.delay_slews))):
        if not selection.wants("clock_power", (bit, i)):
            continue
        where = f"CLK edges with D = Q = {bit} at slew {indices.delay_slews[i]:g} ns"
        ramp = liberty_ramp(indices.delay_slews[i], header, "rise")
        first, second, stop = edge_times(plan, ramp)
        supply1, pin1, supply2, pin2, vq = take("K", (bit, i), where, 5)
        if abs(vq - level(bit, vdd)) > RAIL_SHARE * vdd:
            raise SequentialError(f"{where}: Q moved to {vq:.3g} V")
        low, high = static(f"0{bit}{bit}", where), static(f"1{bit}{bit}", where)
        rise = edge_energy(supply1, pin1, low, high, ramp, second - first, vdd, 1)
        fall = edge_energy(supply2, pin2, high, low, ramp, stop - second, vdd, 1)
        clock_power[(bit, i)] = (rise[0], fall[0], rise[1], fall[1])

    data_power = {}
    for c, q, i in itertools.product((0, 1), (0, 1), range(len(indices.delay_slews))):
        if not selection.wants("data_power", (c, q, i)):
            continue
        where = f"D edges with CLK = {c}, Q = {q} at slew {indices.delay_slews[i]:g} ns"
        ramp = liberty_ramp(indices.delay_slews[i], header, "rise")
        first, second, stop = edge_times(plan, ramp)
        supply1, pin1, supply2, pin2, vq = take("E", (c, q, i), where, 5)
        if abs(vq - level(q, vdd)) > RAIL_SHARE * vdd:
            raise SequentialError(f"{where}: Q moved to {vq:.3g} V")
        held, moved = static(f"{c}{q}{q}", where), static(f"{c}{1 - q}{q}", where)
        first_edge = edge_energy(supply1, pin1, held, moved, ramp, second - first, vdd, 2)
        second_edge = edge_energy(supply2, pin2, moved, held, ramp, stop - second, vdd, 2)
        rise, fall = (first_edge, second_edge) if q == 0 else (second_edge, first_edge)
        data_power[(c, q, i)] = (rise[0], fall[0], rise[1], fall[1])

    pulses = {}
    references = {}
    trials = 0
    for phase, q_old, i in itertools.product(PHASES, (0, 1), range(len(indices.clock_slews))):
        if not selection.wants("pulses", (phase, q_old, i)):
            continue
        value, reference, count = take("P", (phase, q_old, i), point_text("P", (phase, q_old, i), indices), 3)
        pulses[(phase, q_old, i)] = value
        references[(phase, q_old, i)] = reference
        trials += int(count)

    constraints = {}
    for key in itertools.product(KINDS, EDGES, range(len(indices.clock_slews)), range(len(indices.data_slews))):
        if not selection.wants("constraints", key):
            continue
        value, reference, count = take("C", key, point_text("C", key, indices), 3)
        constraints[key] = value
        references[key] = reference
        trials += int(count)

    if not ended:
        raise SequentialError("ngspice stopped before the end of the deck")
    return Result(delays, clock_power, data_power, leakage, pulses, constraints, references, trials)


def edge_energy(supply, pin, before, after, ramp, window, vdd, column):
    """Energy from VPWR and charge into the pin over one edge's window, less the static currents.

    before and after are the (supply, clock, data) currents of the states on either side of the edge's
    midpoint; column picks the pin's current."""
    middle = ramp / 2
    static_supply = before[0] * middle + after[0] * (window - middle)
    static_pin = before[column] * middle + after[column] * (window - middle)
    return -vdd * (supply - static_supply), -(pin - static_pin)
