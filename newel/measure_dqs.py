# DQS strobe path measurements

import math

from newel import spice

PERIOD_PS = 1000.0
CODES = 128
FINE_CODES = 8
COARSE_TAPS = 16

# Load timing, in ns
FIRST_LOAD_NS = 2.3
LOAD_SLOT_NS = 3.5
WALK_SLOT_NS = 3.5
LOAD_HIGH_NS = 2.0
CODE_LEAD_NS = 0.9
SETTLE_NS = 3.5

# An output edge this long after the synchronizer has fired carries the new code
APPLIED_NS = 2.3

# Thevenin source of the POD driver against the ODT (34 ohm and 48 ohm)
POD_LOW_FRACTION = 34.0 / (34.0 + 48.0)
POD_SOURCE_OHM = 34.0 * 48.0 / (34.0 + 48.0)

BENCH_CELLS = """
.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt bench_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt bench_tap_input a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xn2 z y vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xp2 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
.ends
"""


def supply():
    return spice.corner()["vdd"]


def say(text):
    print(f"dqs: {text}", flush=True)


def strobe_source(node, vdd):
    """A 1 GHz strobe with 60 ps edges, restored by two inverters as the receiver would."""
    return "\n".join([
        f"vstrobe strobe_source 0 pulse(0 {vdd} 0 60p 60p 440p 1n)",
        "xstrobe1 strobe_source strobe_inverted vdd 0 bench_inverter",
        f"xstrobe2 strobe_inverted {node} vdd 0 bench_inverter",
    ])


def tree_with_loads(node):
    clocks = " ".join(f"clk{k}" for k in range(8))
    complements = " ".join(f"clkb{k}" for k in range(8))
    lines = [f"xtree {node} {clocks} {complements} vdd 0 dqs_tree"]
    lines += [f"xdummy{k} clk{k} clkb{k} vdd 0 dqs_dummy_load" for k in range(8)]
    return "\n".join(lines)


def code_sources(codes, starts_ns, vdd):
    """Code pins through 500 ohm, each code set shortly before its load pulse."""
    lines = []
    for bit in range(7):
        points = ["0 0"]
        for code, start in zip(codes, starts_ns):
            level = vdd if (code >> bit) & 1 else 0.0
            points += [f"{start - CODE_LEAD_NS:.4f}n {points[-1].split()[1]}",
                       f"{start - CODE_LEAD_NS + 0.06:.4f}n {level}"]
        lines.append(f"vcode{bit} code_source{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rcode{bit} code_source{bit} code{bit} 500")
    return "\n".join(lines)


def load_source(starts_ns, vdd):
    """Load pulses, 60 ps edges, restored by two inverters like a logic output."""
    points = ["0 0"]
    for start in starts_ns:
        points += [f"{start:.4f}n 0", f"{start + 0.06:.4f}n {vdd}",
                   f"{start + LOAD_HIGH_NS:.4f}n {vdd}", f"{start + LOAD_HIGH_NS + 0.06:.4f}n 0"]
    return "\n".join([
        f"vload load_source 0 pwl({' '.join(points)})",
        "xload1 load_source load_inverted vdd 0 bench_inverter",
        "xload2 load_inverted load vdd 0 bench_inverter",
    ])


def line_deck(codes, starts_ns, stop_ns, control):
    vdd = supply()
    return "\n".join([
        BENCH_CELLS,
        f"vdd vdd 0 {vdd}",
        strobe_source("in", vdd),
        load_source(starts_ns, vdd),
        code_sources(codes, starts_ns, vdd),
        "xline in code6 code5 code4 code3 code2 code1 code0 load out vdd 0 dqs_delay_line",
        tree_with_loads("out"),
        ".options klu",
        f".tran 10p {stop_ns:.3f}n",
        ".control",
        "run",
        control,
        "quit",
        ".endc",
    ])


def tap_job(tap):
    """One deck for a coarse tap that steps its fine codes through load."""
    vdd = supply()
    codes = [tap * FINE_CODES + fine for fine in range(FINE_CODES)]
    starts = [FIRST_LOAD_NS + index * LOAD_SLOT_NS for index in range(FINE_CODES)]
    threshold = vdd / 2
    control = [
        f"meas tran in_rise when v(in)={threshold} rise=3",
        f"meas tran in_fall when v(in)={threshold} fall=3",
    ]
    need = ["in_rise", "in_fall"]
    for index, start in enumerate(starts):
        # Take the first output pulse after the code has reached the taps
        control += [
            f"meas tran sync{index} when v(xline.sync2)={threshold} rise=1 td={start:.4f}n",
            f"let applied{index} = sync{index} + {APPLIED_NS}e-9",
            f"meas tran out_rise{index} when v(out)={threshold} rise=1 td=$&applied{index}",
            f"meas tran out_fall{index} when v(out)={threshold} fall=1 td=$&applied{index}",
        ]
        need += [f"sync{index}", f"out_rise{index}", f"out_fall{index}"]
    stop = starts[-1] + SETTLE_NS + APPLIED_NS + 1.0
    body = line_deck(codes, starts, stop, "\n".join(control))
    return (f"dqs_line_tap{tap:02d}", f"DQS delay line, coarse tap {tap}", body, need)


def phase_ps(seconds, reference):
    return ((seconds - reference) * 1e12) % PERIOD_PS


def unwrap_near(value, target):
    """Add whole periods to value until it lies within half a period of target."""
    return value + PERIOD_PS * round((target - value) / PERIOD_PS)


def assemble_table(results):
    """Delays and rise-fall differences from the per-tap runs, in code order."""
    rise = []
    difference = []
    for tap, figures in enumerate(results):
        for index in range(FINE_CODES):
            delay = phase_ps(figures[f"out_rise{index}"], figures["in_rise"])
            if rise:
                delay = unwrap_near(delay, rise[-1])
            rise.append(delay)
            fall = unwrap_near(phase_ps(figures[f"out_fall{index}"], figures["in_fall"]), delay)
            difference.append(delay - fall)
    return rise, difference


def table_figures(rise, difference):
    if len(rise) != CODES or len(difference) != CODES:
        raise ValueError(f"expected {CODES} codes, got {len(rise)} delays and {len(difference)} differences")
    if any(math.isnan(value) for value in rise + difference):
        raise ValueError("a delay is missing")
    steps = [later - earlier for earlier, later in zip(rise, rise[1:])]
    fine_steps = [steps[code] for code in range(CODES - 1) if (code + 1) % FINE_CODES]
    return {
        "dqs_delay_ps": rise,
        "dqs_rise_minus_fall_ps": difference,
        "dqs_delay_step_ps": max(steps),
        "dqs_delay_min_step_ps": min(steps),
        "dqs_delay_range_ps": rise[-1] - rise[0],
        "dqs_fine_step_ps": max(fine_steps),
        "dqs_rise_minus_fall_worst_ps": max(difference, key=abs),
    }


def delay_line_table(workers=4):
    """Delay at every code through load, loaded by the tree and its dummy loads."""
    name = spice.corner()["name"]
    say(f"delay line at {name}, {COARSE_TAPS} coarse taps of {FINE_CODES} fine codes")
    jobs = [tap_job(tap) for tap in range(COARSE_TAPS)]
    results = spice.simulate_many(jobs, workers=workers)
    rise, difference = assemble_table(results)
    figures = table_figures(rise, difference)
    say(f"delay line at {name} done, range {figures['dqs_delay_range_ps']:.1f} ps")
    return figures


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


def receiver_job():
    vdd = supply()
    low = vdd * POD_LOW_FRACTION
    threshold = vdd / 2
    body = "\n".join([
        BENCH_CELLS,
        f"vdd vdd 0 {vdd}",
        "* strobe pads, POD driver against the ODT as its Thevenin source",
        f"vtrue true_source 0 pulse({low} {vdd} 0 60p 60p 440p 1n)",
        f"vcomp comp_source 0 pulse({vdd} {low} 0 60p 60p 440p 1n)",
        f"rtrue true_source dqs_t {POD_SOURCE_OHM:.2f}",
        f"rcomp comp_source dqs_c {POD_SOURCE_OHM:.2f}",
        "cpad_t dqs_t 0 200f",
        "cpad_c dqs_c 0 200f",
        "xreceiver dqs_t dqs_c out vdd 0 dqs_receiver",
        "xnext out vdd 0 bench_tap_input",
        ".tran 2p 6n",
        ".control",
        "run",
        "let differential = v(dqs_t) - v(dqs_c)",
        f"meas tran receiver_rise trig differential val=0 rise=3 targ v(out) val={threshold} rise=3",
        f"meas tran receiver_fall trig differential val=0 fall=3 targ v(out) val={threshold} fall=3",
        "quit",
        ".endc",
    ])
    return ("dqs_receiver", "DQS receiver delay", body, ["receiver_rise", "receiver_fall"])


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
    body = "\n".join([
        BENCH_CELLS,
        f"vdd vdd 0 {vdd}",
        f"vstrobe strobe_source 0 pulse(0 {vdd} 0 60p 60p 440p 1n)",
        "xstrobe1 strobe_source strobe_inverted vdd 0 bench_inverter",
        "* delay line output stage as the driver",
        "xstrobe2 strobe_inverted in vdd 0 bench_driver",
        tree_with_loads("in"),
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
        "dqs_tree_delay_ps": max(clk_rise + clk_fall + clkb_rise + clkb_fall),
        "dqs_tree_skew_ps": max(rise_fall + true_complement),
        "dqs_tree_rise_fall_skew_ps": max(rise_fall),
        "dqs_tree_true_complement_skew_ps": max(true_complement),
        "dqs_tree_pair_spread_ps": max(clk_rise) - min(clk_rise),
    }


def strobe_path_delay(workers=2):
    """Receiver delay and duty error, tree delay and skew."""
    name = spice.corner()["name"]
    say(f"receiver and tree at {name}")
    receiver, tree = spice.simulate_many([receiver_job(), tree_job()], workers=workers)
    figures = receiver_figures(receiver)
    figures.update(tree_figures(tree))
    say(f"receiver and tree at {name} done")
    return figures
