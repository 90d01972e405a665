# DQS strobe path measurements

import math
import os

from newel import measure_rx, spice

PERIOD_PS = 1000.0
CODES = 128
FINE_CODES = 8
COARSE_TAPS = 16
FINE_BITS = 3

# Largest step that the specification allows between neighbouring codes
STEP_LIMIT_PS = 25.0

# Strobe-domain code register, bit 0 first: cb2..cb0 fine in binary, cb6..cb3 coarse in Gray
REGISTER_NETS = [f"cb{bit}" for bit in range(7)]

# What the line uses: the one-hot tap selects, then the fine unit lines in binary
LINE_NETS = [f"sel{tap}" for tap in range(COARSE_TAPS)] + [f"fine{bit}" for bit in range(FINE_BITS)]

# Load timing, in ns. The first load of a deck leaves the power-up code, which may be any
# distance away, so it is held high long enough for the strobe phase to jump. Later loads are
# high for 1.25 ns and then low, so both levels outlast a strobe period plus a tap.
FIRST_LOAD_NS = 2.3
FIRST_SLOT_NS = 5.0
FIRST_LOAD_HIGH_NS = 3.0
LOAD_HIGH_NS = 1.25
CODE_DELAY_NS = 0.5

# Output rises counted from the rise of the register's clock (sync2) to the timed one. The
# pipelined line puts a new code on the third (2.4 ns at ss), so the fifth is its third.
SETTLED_EDGE = 5

# The timed edge and the edge before it, one strobe period apart on a settled code, may differ by this
SETTLE_PS = 1.0

# The register takes a code 1.3 to 2.5 ns after load rises at every corner, because the
# synchronizer clocks from a buffer pair two gates behind bus, so 3 ns is allowed. The timed fall
# comes four and a half periods after the first rise that follows sync2, about 5 ns after sync2,
# and up to a tap later (0.15 ns at ss) when the load moves the line a tap up.
TAKEN_LATEST_NS = 3.0
TIMED_LATEST_NS = 5.2

# Loads follow each other by six and a half periods, so each load meets the strobe half a period
# from where the one before it did, and the register takes the next code about a period after
# this code's timed fall (0.98 ns at the least over every table deck of a CI run), which the decks
# check. The next load passes the synchronizer during the timed edges, which the settled-edge check
# would show. In 4.5 ns slots the next code reached the pipeline register
# about when the timed fall came, and code 52 at ff failed that check by 1.10 ps. Whole periods
# left no margin at ss, where a load met the synchronizer's clock edge and the next code was
# taken 0.08 ns after the timed fall.
SLOT_NS = 6.5

# Figures of each code in a deck, in time order
EDGE_FIGURES = ("taken", "before_rise", "rise", "before_fall", "fall")

# Codes measured in one deck of the full table. Two decks side by side take as long as four of 32
# codes two at a time, and spend half as much on power-up and the first load.
CODES_PER_DECK = 64

# Thevenin source of the POD driver against the ODT (34 ohm and 48 ohm)
TRANSMIT_OHM = 34.0
ODT_OHM = 48.0

BENCH_CELLS = """
.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt bench_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* Tree seen from the delay line: the root buffer, then the eight split inputs and the tree wires
.subckt bench_tree_root a vdd vss
xroot a root vdd vss dqs_tree_buffer
xsplit_n vss root vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsplit_p vdd root vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.15 ad=8.352 as=8.352 pd=58.18 ps=58.18
cwire_tree root vss 90f
.ends
"""


# The receiver's load: the delay line's first cell with the loads on its two nodes at code 0.
# Against the whole line as the load, the receiver's delay moved by 0.06 ps at most over the nine
# committed parameter sets, and the whole line took twelve times as long, because every tap and
# flop in it switches.
LINE_INPUT_NETS = {"in": "out", "mid0": "mid0", "tap0": "tap0"}
LINE_INPUT_CELLS = """* delay line input: cell 0, the idle select flop that it clocks, cell 1 and the tap 0 select
xcell0 out mid0 tap0 vdd 0 dqs_delay_tap
xclock_load0 0 tap0 mid0 clock_idle0 vdd 0 dqs_delay_flop
xcell1 tap0 mid1 tap1 vdd 0 dqs_delay_tap
xselect0 vdd tap0 mux0 vdd 0 dqs_delay_mux_select"""

# A drawn line has no cell of its own and no estimated wire, so the whole extracted line loads the
# receiver, with the tree root behind it. Its code pins and load stay low, because the selected
# tap does not change what the line puts on its input.
LINE_WHOLE = """* delay line, extracted, with the tree root
xline out 0 0 0 0 0 0 0 0 line_out vdd 0 dqs_delay_line
xline_load line_out vdd 0 bench_tree_root"""


def line_input_load(netlist_text):
    """The line's first cell with the wire loads that the line's netlist puts on those nets, or the
    whole line when its netlist carries no estimated wire, as an extracted one does not."""
    body = spice.subcircuit_body(netlist_text, "dqs_delay_line")
    if not any(line.lower().startswith("cwire_") for line in body):
        return LINE_WHOLE
    wires = {}
    for line in body:
        words = line.split()
        if words[0].lower().startswith("c") and len(words) >= 4 and words[1] in LINE_INPUT_NETS and words[2] == "vss":
            wires[words[1]] = words[3]
    missing = [net for net in LINE_INPUT_NETS if net not in wires]
    if missing:
        raise spice.SimulationError("the delay line gives no wire load on " + ", ".join(missing))
    lines = [LINE_INPUT_CELLS, "* wires, from the line's netlist"]
    lines += [f"cwire_{net} {LINE_INPUT_NETS[net]} 0 {wires[net]}" for net in LINE_INPUT_NETS]
    return "\n".join(lines)


def supply():
    return spice.corner()["vdd"]


def say(text):
    print(f"dqs: {text}", flush=True)


def workers_default(workers):
    return workers or int(os.environ.get("NEWEL_JOBS", "2"))


# Code read-back

def gray_to_binary(gray, width):
    value = 0
    bit = 0
    for position in reversed(range(width)):
        bit ^= (gray >> position) & 1
        value |= bit << position
    return value


def register_code(volts, vdd):
    """The code held in cb0..cb6 (volts, bit 0 first); a level between the rails is an error."""
    if len(volts) != len(REGISTER_NETS):
        raise ValueError(f"expected {len(REGISTER_NETS)} register levels, got {len(volts)}")
    bits = 0
    for position, level in enumerate(volts):
        if level is None or math.isnan(level):
            raise ValueError(f"cb{position} was not read")
        if level > 0.8 * vdd:
            bits |= 1 << position
        elif level >= 0.2 * vdd:
            raise ValueError(f"cb{position} at {level:.3f} V is neither low nor high")
    fine = bits & (FINE_CODES - 1)
    return (gray_to_binary(bits >> FINE_BITS, 7 - FINE_BITS) << FINE_BITS) | fine


def missing_line_nets(netlist_text):
    """LINE_NETS that the dqs_delay_line subcircuit of a netlist never names, in order."""
    named = set()
    for line in spice.subcircuit_body(netlist_text, "dqs_delay_line"):
        named.update(word.lower() for word in line.split()[1:])
    return [net for net in LINE_NETS if net not in named]


def line_code(volts, vdd):
    """The code that the line uses, from sel0..sel15 and fine0..fine2 (volts, in LINE_NETS order).

    Exactly one select must be high, and no level may lie between the rails.
    """
    if len(volts) != len(LINE_NETS):
        raise ValueError(f"expected {len(LINE_NETS)} line levels, got {len(volts)}")
    high = []
    for net, level in zip(LINE_NETS, volts):
        if level is None or math.isnan(level):
            raise ValueError(f"{net} was not read")
        if level > 0.8 * vdd:
            high.append(net)
        elif level >= 0.2 * vdd:
            raise ValueError(f"{net} at {level:.3f} V is neither low nor high")
    taps = [int(net[3:]) for net in high if net.startswith("sel")]
    if len(taps) != 1:
        raise ValueError(f"{len(taps)} tap selects are high, not one")
    fine = sum(1 << int(net[4:]) for net in high if net.startswith("fine"))
    return taps[0] * FINE_CODES + fine


# Decks

def strobe_source(node, vdd):
    """A 1 GHz strobe with 60 ps edges, restored by two inverters as the receiver would."""
    return "\n".join([
        f"vstrobe strobe_source 0 pulse(0 {vdd} 0 60p 60p 440p 1n)",
        "xstrobe1 strobe_source strobe_inverted vdd 0 bench_inverter",
        f"xstrobe2 strobe_inverted {node} vdd 0 bench_inverter",
        f"cwire_receiver {node} 0 5f",
    ])


def slot_starts(count):
    return [FIRST_LOAD_NS + (FIRST_SLOT_NS + (index - 1) * SLOT_NS if index else 0.0) for index in range(count)]


def load_high_ns(index):
    return FIRST_LOAD_HIGH_NS if index == 0 else LOAD_HIGH_NS


def code_sources(codes, starts_ns, vdd):
    """Code pins through 500 ohm, each code set 0.5 ns after its load rises and held until 0.5 ns
    after the next load rises, the window in which the line takes it."""
    lines = []
    for bit in range(7):
        points = ["0 0"]
        level = 0.0
        for code, start in zip(codes, starts_ns):
            change = start + CODE_DELAY_NS
            new = vdd if (code >> bit) & 1 else 0.0
            points += [f"{change:.4f}n {level}", f"{change + 0.06:.4f}n {new}"]
            level = new
        lines.append(f"vcode{bit} code_source{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rcode{bit} code_source{bit} code{bit} 500")
    return "\n".join(lines)


def load_source(starts_ns, vdd):
    """Load pulses, 60 ps edges, restored by two inverters like a logic output."""
    points = ["0 0"]
    for index, start in enumerate(starts_ns):
        high = load_high_ns(index)
        points += [f"{start:.4f}n 0", f"{start + 0.06:.4f}n {vdd}",
                   f"{start + high:.4f}n {vdd}", f"{start + high + 0.06:.4f}n 0"]
    return "\n".join([
        f"vload load_source 0 pwl({' '.join(points)})",
        "xload1 load_source load_inverted vdd 0 bench_inverter",
        "xload2 load_inverted load vdd 0 bench_inverter",
    ])


def line_deck(codes, starts_ns, stop_ns, control, load="xtree out vdd 0 bench_tree_root", probes=None):
    """The line between the bench's strobe, load and code sources and its load.

    probes, where given, are the only nodes that the run keeps, so that ngspice does not
    store every node at every time point.
    """
    vdd = supply()
    return "\n".join([
        BENCH_CELLS,
        f"vdd vdd 0 {vdd}",
        strobe_source("in", vdd),
        load_source(starts_ns, vdd),
        code_sources(codes, starts_ns, vdd),
        "xline in code6 code5 code4 code3 code2 code1 code0 load out vdd 0 dqs_delay_line",
        load,
        ".options klu",
        f".tran 10p {stop_ns:.3f}n",
        ".control",
        *([f"save {' '.join(probes)}"] if probes else []),
        "run",
        control,
        "quit",
        ".endc",
    ])


def codes_job(name, title, codes):
    """One deck that loads each code in turn and times a settled output rise and fall with it.

    The first code is loaded twice, so the power-up state of the register is gone before
    the first measurement. Each code is timed on the rise SETTLED_EDGE after the register
    takes it and on the fall after that rise, and again one period earlier, and is read back
    from the tap selects and unit lines at its last timed edge.
    """
    vdd = supply()
    threshold = vdd / 2
    sequence = [codes[0]] + list(codes)
    starts = slot_starts(len(sequence))
    control = [
        f"meas tran in_rise when v(in)={threshold} rise=3",
        f"meas tran in_fall when v(in)={threshold} fall=3",
    ]
    need = ["in_rise", "in_fall"]
    for index, start in enumerate(starts[1:]):
        control += [
            f"meas tran taken{index} when v(xline.sync2)={threshold} rise=1 td={start:.4f}n",
            f"let after_taken{index} = taken{index}",
            f"meas tran before_rise{index} when v(out)={threshold} rise={SETTLED_EDGE - 1} td=$&after_taken{index}",
            f"meas tran rise{index} when v(out)={threshold} rise={SETTLED_EDGE} td=$&after_taken{index}",
            f"let after_before_rise{index} = before_rise{index}",
            f"let after_rise{index} = rise{index}",
            f"meas tran before_fall{index} when v(out)={threshold} fall=1 td=$&after_before_rise{index}",
            f"meas tran fall{index} when v(out)={threshold} fall=1 td=$&after_rise{index}",
            f"let at_fall{index} = fall{index}",
        ]
        control += [f"meas tran read{index}_{position} find v(xline.{net}) at=$&at_fall{index}"
                    for position, net in enumerate(LINE_NETS)]
        need += [f"{edge}{index}" for edge in EDGE_FIGURES]
        need += [f"read{index}_{position}" for position in range(len(LINE_NETS))]

    # Stop once the last code's timed fall has passed, however late its register took it
    stop = starts[-1] + TAKEN_LATEST_NS + TIMED_LATEST_NS
    probes = ["in", "out", "xline.sync2"] + [f"xline.{net}" for net in LINE_NETS]
    body = line_deck(sequence, starts, stop, "\n".join(control), probes=probes)
    return (name, title, body, need), list(codes)


def phase_ps(seconds, reference):
    return ((seconds - reference) * 1e12) % PERIOD_PS


def unwrap_near(value, target):
    """Add whole periods to value until it lies within half a period of target."""
    return value + PERIOD_PS * round((target - value) / PERIOD_PS)


def deck_figure(figures, name):
    value = figures.get(name)
    if value is None or math.isnan(value):
        raise ValueError(f"the deck printed no {name}")
    return value


def settled_edges(figures, index, code, next_taken=None):
    """The timed rise and fall of one code, checked against the edges a period before them."""
    taken, before_rise, rise, before_fall, fall = (deck_figure(figures, f"{edge}{index}") for edge in EDGE_FIGURES)
    if not taken < before_rise < rise or not before_rise < before_fall < rise < fall:
        raise ValueError(f"code {code}: timed edges out of order")
    period = PERIOD_PS * 1e-12
    for edge, earlier, later in (("rising", before_rise, rise), ("falling", before_fall, fall)):
        moved = (later - earlier - period) * 1e12
        if abs(moved) > SETTLE_PS:
            raise ValueError(f"code {code}: not settled, {edge} edges a period apart differ by {moved:.2f} ps")
    if next_taken is not None and fall >= next_taken:
        raise ValueError(f"code {code}: the register took the next code before its timed fall")
    return rise, fall


def deck_delays(figures, codes, vdd, previous=None):
    """Rise and fall delays of the codes of one deck, each settled and proved by its read-back.

    previous is the rise delay that the first code lies within half a period of; without it
    the first rise delay is taken as less than one period.
    """
    in_rise = deck_figure(figures, "in_rise")
    in_fall = deck_figure(figures, "in_fall")
    rise = []
    fall = []
    for index, code in enumerate(codes):
        read = line_code([figures.get(f"read{index}_{position}") for position in range(len(LINE_NETS))], vdd)
        if read != code:
            raise ValueError(f"code {code} was asked for, the line uses {read} at its timed fall")
        next_taken = deck_figure(figures, f"taken{index + 1}") if index + 1 < len(codes) else None
        rise_time, fall_time = settled_edges(figures, index, code, next_taken)
        delay = phase_ps(rise_time, in_rise)
        reference = rise[-1] if rise else previous
        if reference is not None:
            delay = unwrap_near(delay, reference)
        rise.append(delay)
        fall.append(unwrap_near(phase_ps(fall_time, in_fall), delay))
    return rise, fall


def run_code_decks(groups, workers, label):
    jobs = []
    code_lists = []
    for index, codes in enumerate(groups):
        job, codes = codes_job(f"dqs_{label}{index}", f"DQS delay line, {label} {index}", codes)
        jobs.append(job)
        code_lists.append(codes)
    results = spice.simulate_many(jobs, workers=workers_default(workers))
    return results, code_lists


# Table figures

def table_figures(rise, fall):
    """Row figures of a whole table; steps and range are taken on both edges."""
    if len(rise) != CODES or len(fall) != CODES:
        raise ValueError(f"expected {CODES} codes, got {len(rise)} rising and {len(fall)} falling delays")
    if any(value is None or math.isnan(value) for value in list(rise) + list(fall)):
        raise ValueError("a delay is missing")
    steps = []
    for table in (rise, fall):
        steps += [later - earlier for earlier, later in zip(table, table[1:])]
    difference = [r - f for r, f in zip(rise, fall)]
    return {
        "dqs_delay_rise_ps": list(rise),
        "dqs_delay_fall_ps": list(fall),
        "dqs_delay_ps": list(rise),
        "dqs_rise_minus_fall_ps": difference,
        "dqs_delay_step_ps": max(steps),
        "dqs_delay_min_step_ps": min(steps),
        "dqs_delay_range_ps": min(rise[-1] - rise[0], fall[-1] - fall[0]),
        "dqs_rise_minus_fall_worst_ps": max(difference, key=abs),
    }


def tap_steps(table):
    """Each tap's step to the next tap at fine code 0, and each tap's fine range (code 7 less code 0)."""
    steps = [table[(tap + 1) * FINE_CODES] - table[tap * FINE_CODES] for tap in range(COARSE_TAPS - 1)]
    ranges = [table[tap * FINE_CODES + FINE_CODES - 1] - table[tap * FINE_CODES] for tap in range(COARSE_TAPS)]
    return steps, ranges


def tap_ratio_figures(rise, fall):
    """Coarse tap against fine range, each tap on each edge, and the margin of the fine window.

    Monotonic steps need every fine range F at most the smallest tap step of its edge, and
    25 ps steps need it at least the largest tap step less 25 ps. The margin is the nearer
    side over both edges, negative when a fine range lies outside the window.
    """
    ratios = []
    margins = []
    for table in (rise, fall):
        steps, ranges = tap_steps(table)
        for tap, step in enumerate(steps):
            if ranges[tap] <= 0:
                raise ValueError(f"fine range of tap {tap} is not positive")
            ratios.append(step / ranges[tap])
        margins.append(min(min(steps) - max(ranges), min(ranges) - (max(steps) - STEP_LIMIT_PS)))
    return {"dqs_tap_ratio_min": min(ratios), "dqs_tap_ratio_max": max(ratios),
            "dqs_fine_window_margin_ps": min(margins)}


def tap_lines(rise, fall):
    """One line a tap: its step, fine range and ratio on each edge."""
    lines = ["tap  rise step  fine  ratio  fall step  fine  ratio"]
    rise_steps, rise_ranges = tap_steps(rise)
    fall_steps, fall_ranges = tap_steps(fall)
    for tap in range(COARSE_TAPS):
        columns = []
        for steps, ranges in ((rise_steps, rise_ranges), (fall_steps, fall_ranges)):
            if tap < len(steps):
                columns.append(f"{steps[tap]:9.1f} {ranges[tap]:5.1f} {steps[tap] / ranges[tap]:6.3f}")
            else:
                columns.append(f"{'':9} {ranges[tap]:5.1f} {'':6}")
        lines.append(f"{tap:3d}  {columns[0]}  {columns[1]}")
    return lines


def delay_line_table(workers=None):
    """All 128 codes on both edges, each code loaded through load and read back."""
    name = spice.corner()["name"]
    groups = [list(range(start, start + CODES_PER_DECK)) for start in range(0, CODES, CODES_PER_DECK)]
    say(f"delay line at {name}, {CODES} codes in {len(groups)} decks")
    results, code_lists = run_code_decks(groups, workers, "table")
    vdd = supply()
    rise = []
    fall = []
    for figures, codes in zip(results, code_lists):
        deck_rise, deck_fall = deck_delays(figures, codes, vdd, rise[-1] if rise else None)
        rise += deck_rise
        fall += deck_fall
    figures = table_figures(rise, fall)
    figures.update(tap_ratio_figures(rise, fall))
    for line in tap_lines(rise, fall):
        say(line)
    say(f"delay line at {name} done, range {figures['dqs_delay_range_ps']:.1f} ps, "
        f"steps {figures['dqs_delay_min_step_ps']:.1f} to {figures['dqs_delay_step_ps']:.1f} ps")
    return figures


# Reduced description

REDUCED_FINE_TAP = 0


def delay_line_reduced(workers=None):
    """The 16 taps at fine code 0 and the 8 fine codes of one tap, both edges, in 3 decks."""
    name = spice.corner()["name"]
    say(f"delay line at {name}, 16 taps and the fine codes of tap {REDUCED_FINE_TAP}")
    taps = [tap * FINE_CODES for tap in range(COARSE_TAPS)]
    fine = [REDUCED_FINE_TAP * FINE_CODES + code for code in range(FINE_CODES)]
    groups = [taps[:8], taps[8:], fine]
    results, code_lists = run_code_decks(groups, workers, "reduced")
    vdd = supply()
    low_rise, low_fall = deck_delays(results[0], code_lists[0], vdd)
    high_rise, high_fall = deck_delays(results[1], code_lists[1], vdd, low_rise[-1])
    fine_rise, fine_fall = deck_delays(results[2], code_lists[2], vdd, low_rise[REDUCED_FINE_TAP])
    say(f"delay line at {name}, reduced description done")
    return {
        "tap_rise_ps": low_rise + high_rise,
        "tap_fall_ps": low_fall + high_fall,
        "fine_rise_ps": fine_rise,
        "fine_fall_ps": fine_fall,
    }


def reduced_from_table(full):
    """The reduced description read off a full table: the 16 taps at fine code 0 and one tap's fine codes.

    Every entry of the table is a settled edge timed by the same deck as the lane's reduced
    decks, so the blocks bench takes its reduced description from its own table.
    """
    reduced = {}
    for edge in ("rise", "fall"):
        table = full.get(f"dqs_delay_{edge}_ps")
        if table is None or len(table) != CODES:
            raise ValueError(f"dqs_delay_{edge}_ps: the full table needs {CODES} values")
        base = REDUCED_FINE_TAP * FINE_CODES
        reduced[f"tap_{edge}_ps"] = [table[tap * FINE_CODES] for tap in range(COARSE_TAPS)]
        reduced[f"fine_{edge}_ps"] = list(table[base:base + FINE_CODES])
    return reduced


def expand_reduced(reduced):
    """The 128-code tables from the reduced description: tap delay plus the fine offset."""
    for key, count in (("tap_rise_ps", COARSE_TAPS), ("tap_fall_ps", COARSE_TAPS),
                       ("fine_rise_ps", FINE_CODES), ("fine_fall_ps", FINE_CODES)):
        values = reduced.get(key)
        if values is None or len(values) != count:
            raise ValueError(f"{key}: expected {count} values")
    tables = {}
    for edge in ("rise", "fall"):
        taps = reduced[f"tap_{edge}_ps"]
        fine = reduced[f"fine_{edge}_ps"]
        tables[edge] = [taps[code // FINE_CODES] + fine[code % FINE_CODES] - fine[0] for code in range(CODES)]
    return table_figures(tables["rise"], tables["fall"])


def reduced_error_ps(full, reduced):
    """Worst difference, both edges, between the expanded reduced description and the full table."""
    expanded = expand_reduced(reduced)
    worst = 0.0
    for key in ("dqs_delay_rise_ps", "dqs_delay_fall_ps"):
        if len(full.get(key, [])) != CODES:
            raise ValueError(f"{key}: the full table needs {CODES} values")
        worst = max(worst, max(abs(a - b) for a, b in zip(full[key], expanded[key])))
    return worst


# Receiver and tree

def receiver_job():
    """Receiver delay from the receive pads' crossing, with the strobe sent through the channel.

    The channel's loss slows the edges and shrinks the swing that the receiver sees, which
    adds about 15 ps at tt against a 60 ps ramp at the pads. Each transmitter is a 34 ohm
    source. Each receive pad carries the ODT legs at the code nearest 48 ohm, and the receiver
    drives what the delay line puts on its input.
    """
    vdd = supply()
    threshold = vdd / 2
    odt_code = measure_rx.odt_code_for(ODT_OHM)
    body = "\n".join([
        BENCH_CELLS,
        f".include {spice.ROOT / 'benches' / 'channel.spice'}",
        f"vdd vdd 0 {vdd}",
        "* strobe pair and the idle DQ pair from the transmitter",
        f"vtrue true_source 0 pulse(0 {vdd} 0 60p 60p 440p 1n)",
        f"vcomp comp_source 0 pulse({vdd} 0 0 60p 60p 440p 1n)",
        f"rtrue true_source tx_dqs_t {TRANSMIT_OHM:g}",
        f"rcomp comp_source tx_dqs_c {TRANSMIT_OHM:g}",
        f"rdq tx_dq vdd {TRANSMIT_OHM:g}",
        f"raggressor tx_aggr vdd {TRANSMIT_OHM:g}",
        "xchannel tx_dq tx_aggr tx_dqs_t tx_dqs_c dq aggr dqs_t dqs_c 0 channel",
        "* pads and termination",
        *[f"xpad_{pad} {pad} vdd 0 pad_esd" for pad in ("tx_dqs_t", "tx_dqs_c", "dqs_t", "dqs_c")],
        f"vodt_enable odt_enable 0 {vdd}",
        *measure_rx.code_sources("odt", odt_code, vdd),
        *[f"xodt_{pad} odt_enable odt5 odt4 odt3 odt2 odt1 odt0 {pad} vdd vdd 0 rx_odt"
          for pad in ("dq", "aggr", "dqs_t", "dqs_c")],
        "xreceiver dqs_t dqs_c out vdd 0 dqs_receiver",
        line_input_load(spice.netlist_of("dqs_delay_line").read_text()),
        ".tran 10p 9n",
        ".control",
        "run",
        "let differential = v(dqs_t) - v(dqs_c)",
        f"meas tran receiver_rise trig differential val=0 rise=6 targ v(out) val={threshold} rise=6",
        f"meas tran receiver_fall trig differential val=0 fall=6 targ v(out) val={threshold} fall=6",
        "quit",
        ".endc",
    ])
    return ("dqs_receiver", "DQS receiver delay through the channel", body, ["receiver_rise", "receiver_fall"])


def tree_job():
    vdd = supply()
    threshold = vdd / 2
    control = []
    need = []
    for pair in range(8):
        control += [
            f"meas tran clk_rise{pair} trig v(in) val={threshold} rise=3 targ v(clk{pair}) val={threshold} rise=3",
            f"meas tran clk_fall{pair} trig v(in) val={threshold} fall=3 targ v(clk{pair}) val={threshold} fall=3",
            f"meas tran clkb_fall{pair} trig v(in) val={threshold} rise=3 targ v(clkb{pair}) val={threshold} fall=3",
            f"meas tran clkb_rise{pair} trig v(in) val={threshold} fall=3 targ v(clkb{pair}) val={threshold} rise=3",
        ]
        need += [f"clk_rise{pair}", f"clk_fall{pair}", f"clkb_fall{pair}", f"clkb_rise{pair}"]
    clocks = " ".join(f"clk{k}" for k in range(8))
    complements = " ".join(f"clkb{k}" for k in range(8))
    body = "\n".join([
        BENCH_CELLS,
        f"vdd vdd 0 {vdd}",
        f"vstrobe strobe_source 0 pulse(0 {vdd} 0 60p 60p 440p 1n)",
        "xstrobe1 strobe_source strobe_inverted vdd 0 bench_inverter",
        "* delay line output stage as the driver",
        "xstrobe2 strobe_inverted in vdd 0 bench_driver",
        f"xtree in {clocks} {complements} vdd 0 dqs_tree",
        "\n".join(f"xdummy{k} clk{k} clkb{k} vdd 0 dqs_dummy_load" for k in range(8)),
        ".tran 2p 5n",
        ".control",
        "run",
        "\n".join(control),
        "quit",
        ".endc",
    ])
    return ("dqs_tree", "DQS tree delay and skew", body, need)


def receiver_figures(figures):
    rise = figures["receiver_rise"] * 1e12
    fall = figures["receiver_fall"] * 1e12
    return {
        "dqs_receiver_ps": rise,
        "dqs_receiver_fall_ps": fall,
        "dqs_receiver_delay_ps": max(rise, fall),
        "dqs_receiver_duty_error_ps": abs(rise - fall),
    }


def tree_figures(figures):
    pairs = range(8)
    clk_rise = [figures[f"clk_rise{pair}"] * 1e12 for pair in pairs]
    clk_fall = [figures[f"clk_fall{pair}"] * 1e12 for pair in pairs]
    clkb_fall = [figures[f"clkb_fall{pair}"] * 1e12 for pair in pairs]
    clkb_rise = [figures[f"clkb_rise{pair}"] * 1e12 for pair in pairs]
    rise_fall = [abs(clk_rise[pair] - clk_fall[pair]) for pair in pairs]
    rise_fall += [abs(clkb_rise[pair] - clkb_fall[pair]) for pair in pairs]
    true_complement = [abs(clk_rise[pair] - clkb_fall[pair]) for pair in pairs]
    true_complement += [abs(clk_fall[pair] - clkb_rise[pair]) for pair in pairs]
    return {
        "dqs_tree_ps": clk_rise[0],
        "dqs_tree_complement_ps": clkb_rise[0],
        "dqs_tree_delay_ps": max(clk_rise + clk_fall + clkb_rise + clkb_fall),
        "dqs_tree_skew_ps": max(rise_fall + true_complement),
        "dqs_tree_rise_fall_skew_ps": max(rise_fall),
        "dqs_tree_true_complement_skew_ps": max(true_complement),
        "dqs_tree_duty_error_ps": max(abs(clkb_rise[pair] - clk_rise[pair]) for pair in pairs),
        "dqs_tree_pair_spread_ps": max(clk_rise) - min(clk_rise),
    }


def strobe_path_delays(workers=None):
    """Receiver delay and duty error, tree delay and skew, from two short decks."""
    name = spice.corner()["name"]
    say(f"receiver and tree at {name}")
    receiver, tree = spice.simulate_many([receiver_job(), tree_job()], workers=workers_default(workers))
    figures = receiver_figures(receiver)
    figures.update(tree_figures(tree))
    say(f"receiver and tree at {name} done")
    return figures


def strobe_path_delay(workers=None):
    return strobe_path_delays(workers)


def duty_stack_ps(line, path):
    """Worst line rise less fall, tree skew and receiver duty error, added.

    The tree enters with the larger of its true-complement skew and the gap between the
    rising edges of clk and clkb, which is what the two slicers see.
    """
    tree = max(path["dqs_tree_true_complement_skew_ps"], path["dqs_tree_duty_error_ps"])
    return abs(line["dqs_rise_minus_fall_worst_ps"]) + tree + path["dqs_receiver_duty_error_ps"]


def code_zero_path_figures(line, path):
    """Receive pad to clk0 at code 0 on rising edges, and its receiver, line and tree parts.

    The parts are rounded to 0.01 ps first, so the printed parts add up to the printed path.
    """
    parts = {
        "dqs_code_zero_receiver_ps": round(path["dqs_receiver_ps"], 2),
        "dqs_code_zero_line_ps": round(line["dqs_delay_rise_ps"][0], 2),
        "dqs_code_zero_tree_ps": round(path["dqs_tree_ps"], 2),
    }
    parts["dqs_code_zero_path_ps"] = round(sum(parts.values()), 2)
    return parts


# Code walk

# Shortest clk0 phases that the walk accepts: what the slicers and the deserializer's divider
# are shown to need at ss (make strobe-pulse), 311.1 ps high and 317.3 ps low, with its 50 ps margin
STROBE_MINIMUM_HIGH_PS = 362.0
STROBE_MINIMUM_LOW_PS = 368.0


def crossings(time, values, threshold):
    """Rising and falling crossing times, interpolated between samples."""
    rising = []
    falling = []
    for index in range(len(values) - 1):
        before = values[index] - threshold
        after = values[index + 1] - threshold
        if (before < 0) == (after < 0):
            continue
        moment = time[index] + (time[index + 1] - time[index]) * before / (before - after)
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def walk_counts(time, strobe, output, threshold, window):
    """Input edges spanned and output edges seen over the window, and the shortest pulses.

    Each output rising edge is tied to the latest input rising edge; the delay may change by
    less than half a period between neighbouring edges, so the phase tells how many input
    edges lie between two output edges.
    """
    start, stop = window
    strobe_rise, _ = crossings(time, strobe, threshold)
    output_rise, output_fall = crossings(time, output, threshold)
    output_rise = [moment for moment in output_rise if start <= moment * 1e9 <= stop]
    output_fall = [moment for moment in output_fall if start <= moment * 1e9 <= stop]
    if len(output_rise) < 2 or not output_fall:
        raise ValueError("too few output edges in the window")

    period = PERIOD_PS * 1e-12
    anchors = []
    for moment in output_rise:
        earlier = [index for index, edge in enumerate(strobe_rise) if edge <= moment]
        if not earlier:
            raise ValueError("an output edge comes before the first input edge")
        anchors.append((earlier[-1], moment - strobe_rise[earlier[-1]]))
    spanned = 1
    for (index, phase), (next_index, next_phase) in zip(anchors, anchors[1:]):
        spanned += (next_index - index) + round((next_phase - phase) / period)

    highs = []
    for moment in output_rise:
        later = [edge for edge in output_fall if edge > moment]
        if later:
            highs.append(later[0] - moment)
    lows = []
    for moment in output_fall:
        later = [edge for edge in output_rise if edge > moment]
        if later:
            lows.append(later[0] - moment)
    if not highs or not lows:
        raise ValueError("no whole output pulse in the window")
    return {
        "input_edges": spanned,
        "output_edges": len(output_rise),
        "shortest_high_ps": min(highs) * 1e12,
        "shortest_low_ps": min(lows) * 1e12,
    }
