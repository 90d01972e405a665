# Transmitter measurements

import numpy

from newel.spice import corner, read_table, simulate

CODES = 64
LEG_TARGET_OHM = 240.0
LEGS = 7
UI_S = 500e-12
WORD_S = 4e-9
LAUNCH_S = 200e-12
EDGE_S = 60e-12
SOURCE_OHM = 100

# Three words whose eight bit columns are all different, so a swapped pair or a
# slipped bit cannot match. Word 1 and word 2 each start with a rising edge at d0.
PATTERN = [
    [0, 1, 1, 0, 1, 1, 0, 0],
    [1, 0, 1, 1, 0, 1, 0, 0],
    [1, 0, 0, 0, 1, 1, 0, 1],
]


_calibrations = {}
_legs = {}
_zq_offsets = {}


class TransmitError(RuntimeError):
    pass


def report(text):
    print(f"tx: {text}", flush=True)


def bits(code):
    """Code bits 5 down to 0."""
    return [(code >> k) & 1 for k in range(5, -1, -1)]


def code_nets(code):
    """Static nets for code bits 5..0, tied to the bench rails hi and lo."""
    return " ".join("hi" if bit else "lo" for bit in bits(code))


def pwl_bits(levels, vdd, start_s, period_s, edge_s=EDGE_S):
    """PWL text for a bit stream, each bit changing at start_s + n * period_s."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start_s + index * period_s
            points.append((edge, levels[index - 1] * vdd))
            points.append((edge + edge_s, levels[index] * vdd))
    return "pwl(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def clock_source(name, node, period_s):
    """Bench clock rising at t = 0 with 60 ps edges, through the source resistance."""
    high = period_s / 2 - EDGE_S
    return [f"v{name} {node}_source 0 pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {high:g} {period_s:g})",
            f"r{name} {node}_source {node} {SOURCE_OHM}"]


def data_source(name, node, wave):
    return [f"v{name} {node}_source 0 {wave}", f"r{name} {node}_source {node} {SOURCE_OHM}"]


def crossings(time, value, level):
    """Times where value crosses level, linearly interpolated, with the direction (+1 rising)."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise TransmitError("a trace needs matching time and value arrays of two points or more")
    if numpy.any(numpy.diff(time) <= 0):
        raise TransmitError("time must rise")
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = numpy.where(above[index + 1], 1, -1)
    return times, directions


def sample(time, value, at):
    return numpy.interp(at, time, value)


def edge_time(time, value, low, high, rising, after):
    """Time from level low to level high (or back) on the first such edge after a time."""
    start = numpy.searchsorted(time, after)
    time, value = time[start:], value[start:]
    first, second = (low, high) if rising else (high, low)
    t_first, d_first = crossings(time, value, first)
    t_second, d_second = crossings(time, value, second)
    sign = 1 if rising else -1
    t_first = t_first[d_first == sign]
    t_second = t_second[d_second == sign]
    if not len(t_first) or not len(t_second):
        raise TransmitError("no complete edge after {:.3g} s".format(after))
    end = t_second[t_second > t_first[0]]
    if not len(end):
        raise TransmitError("edge does not finish")
    return end[0] - t_first[0]


# Leg search and driver resistance

def leg_tables():
    """Resistance of tx_pullup_leg and tx_pulldown_leg at pad = VDDQ/2, every code, kept for the corner.

    Code 0 leaves only leakage, so its figure is large.
    """
    key = tuple(sorted(corner().items()))
    if key in _legs:
        return dict(_legs[key][0]), dict(_legs[key][1])
    name = corner()["name"]
    vdd = corner()["vdd"]
    lines = ["vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    for code in range(CODES):
        pullup_gates = " ".join("lo" if bit else "hi" for bit in bits(code))
        lines.append(f"xup{code} {pullup_gates} up{code} vddq 0 tx_pullup_leg")
        lines.append(f"vup{code} up{code} 0 {{vdd/2}}")
        lines.append(f"xdown{code} {code_nets(code)} down{code} vddq 0 tx_pulldown_leg")
        lines.append(f"vdown{code} vddq down{code} {{vdd/2}}")
    lines += [".control", "op"]
    for code in range(CODES):
        lines.append(f"let ohm = {vdd / 2} / i(vup{code})")
        lines.append(f'echo "pullup_leg_{code} = $&ohm"')
        lines.append(f"let ohm = {vdd / 2} / i(vdown{code})")
        lines.append(f'echo "pulldown_leg_{code} = $&ohm"')
    lines += ["quit", ".endc"]
    need = [f"{kind}_leg_{code}" for code in range(CODES) for kind in ("pullup", "pulldown")]
    report(f"driver legs at {name}, {CODES} codes each way")
    figures = simulate("tx_leg_search", "* Driver leg search", "\n".join(lines), need=need)
    pullup = {code: figures[f"pullup_leg_{code}"] for code in range(CODES)}
    pulldown = {code: figures[f"pulldown_leg_{code}"] for code in range(CODES)}
    for table in (pullup, pulldown):
        if any(not ohm > 0 for ohm in table.values()):
            raise TransmitError("a leg conducts the wrong way, see tx_leg_search")
    _legs[key] = (pullup, pulldown)
    return dict(pullup), dict(pulldown)


def pick_codes(pullup, pulldown, target=LEG_TARGET_OHM):
    """Pull-up code nearest the target, then the pull-down code nearest that pull-up leg.

    Code 0 turns the leg off and is never chosen.
    """
    pullup = {code: ohm for code, ohm in pullup.items() if code > 0}
    pulldown = {code: ohm for code, ohm in pulldown.items() if code > 0}
    if not pullup or not pulldown:
        raise TransmitError("empty leg table")
    code_pu = min(sorted(pullup), key=lambda code: abs(pullup[code] - target))
    code_pd = min(sorted(pulldown), key=lambda code: abs(pulldown[code] - pullup[code_pu]))
    return code_pu, code_pd


def driver_body(code_pu, code_pd, d_net, pad_net, name, enable="hi"):
    return (f"x{name} {d_net} {enable} {code_nets(code_pu)} {code_nets(code_pd)} "
            f"{pad_net} vdd vddq 0 tx_driver")


def driver_calibration():
    """ZQ codes found on the legs, and the whole driver measured with them.

    The result is kept per corner, so serializer_check() after it does not search again.
    """
    key = tuple(sorted(corner().items()))
    if key in _calibrations:
        return dict(_calibrations[key])
    name = corner()["name"]
    vdd = corner()["vdd"]
    pullup, pulldown = leg_tables()
    code_pu, code_pd = pick_codes(pullup, pulldown)
    report(f"codes at {name}: pull-up {code_pu} ({pullup[code_pu]:.1f} ohm), "
           f"pull-down {code_pd} ({pulldown[code_pd]:.1f} ohm)")

    # Hold both pads at VDDQ/2, one driver sending a one and one a zero
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             driver_body(code_pu, code_pd, "hi", "up", "up"),
             "vup up 0 {vdd/2}",
             driver_body(code_pu, code_pd, "lo", "down", "down"),
             "vdown vddq down {vdd/2}",
             "* Disabled drivers sending a one and a zero",
             driver_body(code_pu, code_pd, "hi", "offup", "offup", enable="lo"),
             "voffup offup 0 {vdd/2}",
             driver_body(code_pu, code_pd, "lo", "offdown", "offdown", enable="lo"),
             "voffdown offdown 0 {vdd/2}",
             ".control", "op",
             f"let ohm = {vdd - vdd / 2} / i(vup)", 'echo "driver_up = $&ohm"',
             f"let ohm = {vdd / 2} / i(vdown)", 'echo "driver_down = $&ohm"',
             "let leak = 1e6 * max(abs(i(voffup)), abs(i(voffdown)))", 'echo "driver_off = $&leak"',
             "quit", ".endc"]
    report(f"whole driver at {name}, pad held at VDDQ/2")
    figures = simulate("tx_driver_ohm", "* Driver resistance", "\n".join(lines),
                       need=["driver_up", "driver_down", "driver_off"])
    result = {
        "driver_code_pu": code_pu,
        "driver_code_pd": code_pd,
        "driver_pullup_ohm": figures["driver_up"],
        "driver_pulldown_ohm": figures["driver_down"],
        "driver_leg_pullup_ohm": pullup[code_pu],
        "driver_leg_pulldown_ohm": pulldown[code_pd],
        "driver_off_leakage_ua": figures["driver_off"],
    }
    report(f"driver at {name}: pull-up {result['driver_pullup_ohm']:.2f} ohm, "
           f"pull-down {result['driver_pulldown_ohm']:.2f} ohm")
    _calibrations[key] = dict(result)
    return result


def driver_gate_load(code_pu, code_pd):
    """Gate charge of one leg pair over a full swing, scaled to the seven pairs, in pF."""
    name = corner()["name"]
    ramp = f"pulse(0 {{vdd}} 0.1n {EDGE_S:g} {EDGE_S:g} 1n 4n)"
    fall = f"pulse({{vdd}} 0 0.1n {EDGE_S:g} {EDGE_S:g} 1n 4n)"
    lines = ["vvddq vddq 0 {vdd}", f"vup gup 0 {fall}", f"vdown gdown 0 {ramp}",
             "xup gup gup gup gup gup gup up vddq 0 tx_pullup_leg",
             "xdown gdown gdown gdown gdown gdown gdown down vddq 0 tx_pulldown_leg",
             "vpadup up 0 {vdd/2}", "vpaddown down 0 {vdd/2}",
             ".tran 2p 0.6n",
             ".control", "run",
             "meas tran charge_up integ i(vup) from=0 to=0.6n",
             "meas tran charge_down integ i(vdown) from=0 to=0.6n",
             "quit", ".endc"]
    report(f"leg gate charge at {name}")
    figures = simulate("tx_gate_load", "* Driver leg gate load", "\n".join(lines),
                       need=["charge_up", "charge_down"])
    vdd = corner()["vdd"]
    unit_up = abs(figures["charge_up"]) / vdd / 63
    unit_down = abs(figures["charge_down"]) / vdd / 63
    return {
        "driver_gate_load_pf": LEGS * 63 * (unit_up + unit_down) * 1e12,
        "driver_gate_load_switched_pf": LEGS * (code_pu * unit_up + code_pd * unit_down) * 1e12,
    }


def driver_merge_check(code_pu=None, code_pd=None):
    """Pad waveforms of tx_driver (m=7 lines) against seven separate leg pairs written out here."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    if code_pu is None:
        calibration = driver_calibration()
        code_pu, code_pd = calibration["driver_code_pu"], calibration["driver_code_pd"]
    codes = " ".join(f"cpu{k}" for k in range(5, -1, -1)) + " " + " ".join(f"cpd{k}" for k in range(5, -1, -1))
    lines = [f".subckt tx_driver_separate d en {codes} pad vdd vddq vss"]
    for leg in range(LEGS):
        pu = " ".join(f"pu_b{k}_{leg}" for k in range(5, -1, -1))
        pd = " ".join(f"pd{k}_{leg}" for k in range(5, -1, -1))
        lines += [f"xpre{leg} d en {codes} {pu} {pd} vdd vss tx_predriver",
                  f"xpu{leg} {pu} pad vddq vss tx_pullup_leg",
                  f"xpd{leg} {pd} pad vddq vss tx_pulldown_leg"]
    lines += ["cwire_d d vss 25f", "cwire_pad pad vss 30f", ".ends"]

    wave = pwl_bits([0, 1, 0, 0, 1, 0], vdd, 0.5e-9, UI_S)
    lines += ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    lines += data_source("d", "d", wave)
    lines += [driver_body(code_pu, code_pd, "d", "merged", "merged"),
              f"xseparate d hi {code_nets(code_pu)} {code_nets(code_pd)} separate vdd vddq 0 tx_driver_separate",
              "rmerged merged mid 34", "rseparate separate mid 34", "vmid mid 0 {vdd/2}",
              ".tran 5p 4n",
              ".control", "run",
              "let difference = abs(v(merged) - v(separate))",
              "meas tran worst max difference",
              "meas tran swing pp v(merged)",
              'echo "merge_error = $&worst"', 'echo "merge_swing = $&swing"',
              "quit", ".endc"]
    report(f"merged driver against seven separate pairs at {name}")
    figures = simulate("tx_driver_merge", "* Merged driver check", "\n".join(lines),
                       need=["merge_error", "merge_swing"])
    if figures["merge_swing"] < 0.5 * vdd / 2:
        raise TransmitError("the merged driver does not swing, see tx_driver_merge")
    return {"driver_merge_error_mv": figures["merge_error"] * 1e3}


# Serializer and driver together

def serializer_deck(code_pu, code_pd, words=PATTERN, step="10p"):
    vdd = corner()["vdd"]
    stop = (len(words) + 2) * WORD_S + 1e-9
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    lines += clock_source("clk250", "clk250", 4e-9)
    lines += clock_source("clk500", "clk500", 2e-9)
    lines += clock_source("clk1g", "clk1g", 1e-9)

    # Hold zeros before the first word
    for bit in range(8):
        levels = [0] + [word[bit] for word in words]
        wave = pwl_bits(levels, vdd, LAUNCH_S - WORD_S, WORD_S)
        lines += data_source(f"d{bit}", f"d{bit}", wave)
    lines += ["xser d7 d6 d5 d4 d3 d2 d1 d0 clk250 clk500 clk1g q qb vdd 0 tx_serializer",
              driver_body(code_pu, code_pd, "q", "pad", "driver"),
              "* Driver for the complement output, as on the strobe pair",
              driver_body(code_pu, code_pd, "qb", "padb", "driverb"),
              "rload pad mid 34", "rloadb padb mid 34", "vmid mid 0 {vdd/2}",
              "cpad pad 0 200f", "cpadb padb 0 200f",
              f".tran {step} {stop:g}",
              ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata serial.txt v(pad) v(padb) v(q) v(qb) " + " ".join(f"v({net})" for net in internal_nets()),
              "quit", ".endc"]
    return "\n".join(lines), stop


# Inputs of each serializer stage and the clock that samples them
STAGES = [
    ("xser.c250", [f"d{bit}" for bit in range(8)]),
    ("xser.c500", ["xser.p04", "xser.p26", "xser.p15", "xser.p37"]),
    ("xser.c1g", ["xser.even", "xser.odd"]),
]


def internal_nets():
    return [clock for clock, _ in STAGES] + [net for _, inputs in STAGES for net in inputs]


def sampling_margins(time, traces, vdd, after_s):
    """Shortest time from a data edge to the sampling clock edge and back, over every stage.

    Each latch mux samples both inputs on the falling edge of its buffered clock, so setup
    is that edge less the last input crossing before it, and hold is the next input
    crossing less that edge. Only clock edges between two input crossings count.
    """
    setups, holds = [], []
    for clock, inputs in STAGES:
        edges, directions = crossings(time, traces[f"v({clock})"], vdd / 2)
        edges = edges[(directions == -1) & (edges > after_s)]
        for net in inputs:
            changes, _ = crossings(time, traces[f"v({net})"], vdd / 2)
            for edge in edges:
                before, later = changes[changes < edge], changes[changes > edge]
                if len(before) and len(later):
                    setups.append(edge - before[-1])
                    holds.append(later[0] - edge)
    if not setups:
        raise TransmitError("no sampling edge lies between two data edges")
    return min(setups), min(holds)


def decode(time, pad, words, vdd, first_s=1e-9, last_s=8e-9):
    """Find the word alignment on a pad trace and check every bit.

    Returns (latency_s, errors, checked). The latency is the pad crossing at d0 of the
    second word less its launching clock edge.
    """
    level = vdd / 2
    times, directions = crossings(time, pad, level)
    if len(times) < 4:
        raise TransmitError("pad does not toggle")
    expected = [bit for word in words for bit in word]

    # Try every bit slot between first_s and last_s as the start of word 0
    best = None
    phase = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * times / UI_S))) / (2 * numpy.pi) * UI_S
    start = phase % UI_S
    while start < first_s:
        start += UI_S
    while start <= last_s:
        centres = start + UI_S / 2 + UI_S * numpy.arange(len(expected))
        if centres[-1] > time[-1]:
            break
        got = (sample(time, pad, centres) > level).astype(int)
        errors = int(numpy.sum(got != numpy.asarray(expected)))
        if best is None or errors < best[1]:
            best = (start, errors)
        start += UI_S
    if best is None:
        raise TransmitError("trace too short for the pattern")
    start, errors = best
    if errors:
        return None, errors, len(expected)

    # Time the edge into d0 of word 1
    if words[0][-1] == words[1][0]:
        raise TransmitError("the pattern has no edge into d0 of word 1")
    direction = 1 if words[1][0] else -1
    edge = start + WORD_S
    found = times[(directions == direction) & (numpy.abs(times - edge) < UI_S / 2)]
    if len(found) != 1:
        raise TransmitError("no single d0 edge in word 1")
    return found[0] - WORD_S, 0, len(expected)


def serializer_check(codes=None, step="10p"):
    """Send three words through the serializer and two drivers, check every bit at the pads."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    if codes is None:
        codes = driver_calibration()
    code_pu, code_pd = codes["driver_code_pu"], codes["driver_code_pd"]
    body, stop = serializer_deck(code_pu, code_pd, step=step)
    report(f"serializer and driver at {name}, {len(PATTERN)} words, {stop * 1e9:.0f} ns")
    figures = simulate("tx_serial", "* Serializer and driver", body)
    table = read_table(figures["_folder"] / "serial.txt")
    time = table["time"]
    latency, errors, checked = decode(time, table["v(pad)"], PATTERN, vdd)
    if errors:
        raise TransmitError(f"{errors} of {checked} bits wrong at the pad, see {figures['_folder']}")
    inverse = [[1 - bit for bit in word] for word in PATTERN]
    latency_b, errors_b, _ = decode(time, table["v(padb)"], inverse, vdd)
    if errors_b:
        raise TransmitError(f"{errors_b} of {checked} bits wrong at the complement pad")

    setup, hold = sampling_margins(time, table, vdd, after_s=1e-9)
    report(f"sampling at {name}: at least {setup * 1e12:.0f} ps after and {hold * 1e12:.0f} ps before any data edge")

    # Skew between q and qb at their crossing
    q_times, _ = crossings(time, table["v(q)"], vdd / 2)
    qb_times, _ = crossings(time, table["v(qb)"], vdd / 2)
    pairs = [qb_times[numpy.argmin(numpy.abs(qb_times - moment))] - moment for moment in q_times]
    skew = max(abs(value) for value in pairs)
    report(f"{checked} bits right at {name}, d0 leaves the pad {latency * 1e12:.0f} ps after its clk250 edge")
    return {
        "tx_latency_ps": float(latency) * 1e12,
        "tx_bits_checked": checked,
        "tx_bit_errors": 0,
        "tx_complement_latency_ps": float(latency_b) * 1e12,
        "tx_q_qb_skew_ps": float(skew) * 1e12,
        "tx_sample_setup_ps": float(setup) * 1e12,
        "tx_sample_hold_ps": float(hold) * 1e12,
    }


# Latch mux on its own at 1 GHz

def latch_mux_eye(count=40):
    """Eye width of tx_latch_mux at 1 GHz, from the spread of its output crossings."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    stream = prbs7_bits(count)
    first, second = stream[0::2], stream[1::2]
    period = 1e-9

    # Repeat the first bit so that bit n is valid from 0.2 ns + n periods
    lines = ["vvdd vdd 0 {vdd}"]
    lines += clock_source("clk", "clk_in", period)
    lines += data_source("d0", "d0", pwl_bits(first[:1] + first, vdd, LAUNCH_S - period, period))
    lines += data_source("d1", "d1", pwl_bits(second[:1] + second, vdd, LAUNCH_S - period, period))
    stop = (len(first) + 1) * period
    lines += ["xsplit clk_in clk clkb vdd 0 tx_phase_split",
              "xmux d0 d1 clk clkb q vdd 0 tx_latch_mux",
              "* next stage",
              "xload q load loadb vdd 0 tx_phase_split",
              "cwire_q q 0 4f",
              f".tran 5p {stop:g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata mux.txt v(q)", "quit", ".endc"]
    report(f"latch mux at 1 GHz at {name}, {count} bits")
    figures = simulate("tx_latch_mux_eye", "* Latch mux eye", "\n".join(lines))
    table = read_table(figures["_folder"] / "mux.txt")

    # Each d0 bit leaves after a falling clock edge (50% at 0.53 ns), its d1 bit half a period later
    expected = [bit for pair in zip(first, second) for bit in pair]
    falling = period / 2 + EDGE_S / 2
    width, delay = eye_from_trace(table["time"], table["v(q)"], expected, vdd, period / 2, falling)
    report(f"latch mux eye at {name}: {width:.3f} UI, clock to output {delay * 1e12:.0f} ps")
    return {"latch_mux_eye_ui": float(width), "latch_mux_delay_ps": float(delay) * 1e12}


def eye_from_trace(time, value, expected, vdd, ui_s, grid_s, slots=3):
    """Eye width in UI at the half-supply crossing, and the delay of the bits after grid_s.

    expected[0] is sent in the first slot after grid_s. The width is one UI less the
    spread of every crossing against the bit grid. Each bit is sampled at the centre of
    its slot, and the delay is the one of up to `slots` whole-UI choices at which every
    bit matches.
    """
    level = vdd / 2
    times, _ = crossings(time, value, level)
    times = times[times > grid_s + 2 * ui_s]
    if len(times) < 4:
        raise TransmitError("output does not toggle")
    offsets = (times - grid_s) % ui_s
    centre = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * offsets / ui_s))) / (2 * numpy.pi) * ui_s
    centre %= ui_s
    spread = (offsets - centre + ui_s / 2) % ui_s - ui_s / 2
    width = (ui_s - (spread.max() - spread.min())) / ui_s

    # Skip the first two bits, which leave while the latches start up
    expected = numpy.asarray(expected)
    best = None
    for slot in range(slots):
        delay = centre + slot * ui_s
        centres = grid_s + delay + ui_s / 2 + ui_s * numpy.arange(len(expected))
        keep = (centres < time[-1] - ui_s / 4) & (numpy.arange(len(expected)) >= 2)
        got = (sample(time, value, centres[keep]) > level).astype(int)
        errors = int(numpy.sum(got != expected[keep]))
        if best is None or errors < best[1]:
            best = (delay, errors)
    delay, errors = best
    if errors:
        raise TransmitError(f"{errors} wrong bits at every alignment")
    return width, delay


def prbs7_bits(count, seed=0x5A):
    state, out = seed, []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        out.append(state >> 6 & 1)
        state = ((state << 1) | feedback) & 0x7F
    return out


# Predriver edges into its own leg pair

def predriver_edges(code=63):
    name = corner()["name"]
    vdd = corner()["vdd"]
    period = 2e-9
    wave = pwl_bits([0, 1, 0, 1, 0], vdd, 0.5e-9 - period, period)
    pu = " ".join(f"pu_b{k}" for k in range(5, -1, -1))
    pd = " ".join(f"pd{k}" for k in range(5, -1, -1))
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    lines += data_source("d", "d_in", wave)

    # Input through one inverter pair, as from the serializer output
    lines += ["xsplit d_in d db vdd 0 tx_phase_split",
              f"xpre d hi {code_nets(code)} {code_nets(code)} {pu} {pd} vdd 0 tx_predriver",
              f"xup {pu} pad vddq 0 tx_pullup_leg",
              f"xdown {pd} pad vddq 0 tx_pulldown_leg",
              "rload pad mid 240", "vmid mid 0 {vdd/2}", "cpad pad 0 30f",
              ".tran 2p 9n",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata edges.txt v(pu_b5) v(pd5) v(pu_b0) v(pd0) v(d)", "quit", ".endc"]
    report(f"predriver edges at {name}, code {code}")
    figures = simulate("tx_predriver_edges", "* Predriver edges", "\n".join(lines))
    table = read_table(figures["_folder"] / "edges.txt")
    time = table["time"]
    low, high = 0.2 * vdd, 0.8 * vdd
    result = {}
    for net, label in (("v(pu_b5)", "pullup5"), ("v(pd5)", "pulldown5"),
                       ("v(pu_b0)", "pullup0"), ("v(pd0)", "pulldown0")):
        trace = table[net]
        result[f"predriver_{label}_rise_ps"] = float(edge_time(time, trace, low, high, True, 1e-9)) * 1e12
        result[f"predriver_{label}_fall_ps"] = float(edge_time(time, trace, low, high, False, 1e-9)) * 1e12
    report("predriver edges at {}: bit 5 pull-up {:.0f}/{:.0f} ps, pull-down {:.0f}/{:.0f} ps".format(
        name, result["predriver_pullup5_rise_ps"], result["predriver_pullup5_fall_ps"],
        result["predriver_pulldown5_rise_ps"], result["predriver_pulldown5_fall_ps"]))
    return result


def main():
    name = corner()["name"]
    figures = driver_calibration()
    figures.update(driver_gate_load(figures["driver_code_pu"], figures["driver_code_pd"]))
    figures.update(driver_merge_check(figures["driver_code_pu"], figures["driver_code_pd"]))
    figures.update(predriver_edges())
    figures.update(latch_mux_eye())
    figures.update(serializer_check(figures))
    report(f"results at {name}")
    for key, value in figures.items():
        print(f"  {key:32s} {float(value):10.3f}")


if __name__ == "__main__":
    main()


# ZQ comparator

ZQ_REFERENCE_OHM = 240.0
ZQ_SAMPLES = 30
ZQ_PERIOD_NS = 8.0
ZQ_SOURCE_OHM = 120
ZQ_REFERENCE_SOURCE_OHM = 1000
ZQ_CHECK_MV = 2.0
ZQ_SEARCH_MV = 6.0
ZQ_SEARCH_STEPS = 6
ZQ_DECIDE_NS = 1.0


def zq_clock(period_ns):
    high = period_ns / 2 - EDGE_S * 1e9
    return [f"vclk clk_source 0 pulse(0 {{vdd}} 0.5n {EDGE_S:g} {EDGE_S:g} {high:g}n {period_ns:g}n)",
            f"rclk clk_source clk {SOURCE_OHM}"]


def zq_comparator_check():
    """Decisions at +-2 mV about half VDDQ, with the inputs straight and swapped.

    Four word clocks: +2 mV and -2 mV straight, then +2 mV and -2 mV swapped. Each input
    changes 1 ns after a clock edge and is decided on the next one, 7 ns later, and each
    decision is read just before the edge after that.
    """
    name = corner()["name"]
    vdd = corner()["vdd"]
    period = ZQ_PERIOD_NS
    change = [0.5 + period * k + 1.0 for k in range(1, 4)]
    delta = ZQ_CHECK_MV / 1000
    points = [f"0 {delta}"]
    for index, time in enumerate(change):
        old = delta if index % 2 == 0 else -delta
        points += [f"{time:g}n {old}", f"{time + 0.1:g}n {-old}"]
    swap_time = change[1]
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}"]
    lines += zq_clock(period)
    lines += [f"vswap swap_source 0 pwl(0 0 {swap_time:g}n 0 {swap_time + 0.06:g}n {{vdd}})",
              f"rswap swap_source swap {SOURCE_OHM}",
              "* half VDDQ for both inputs, as the reference divider gives it",
              "vhalf half 0 {vdd/2}",
              f"vdelta inp_source half pwl({' '.join(points)})",
              f"rinp inp_source inp {ZQ_SOURCE_OHM}",
              f"rinn half inn {ZQ_REFERENCE_SOURCE_OHM}",
              "xzq inp inn clk swap out vdd 0 zq_comparator",
              "* flop input of the logic and its wire",
              "cwire_out out 0 10f",
              f".tran 10p {5 * period + 0.5:g}n",
              ".control", "run"]
    for cycle in range(4):
        at = 0.5 + period * (cycle + 1) + period - 0.1
        lines.append(f"meas tran decision_{cycle} find v(out) at={at:g}n")
    lines += [f"meas tran swap_read find v(swap) at={5 * period + 0.4:g}n",
              f"meas tran zq_decision_time trig v(clk) val={vdd / 2:.4f} rise=3 "
              f"targ v(out) val={vdd / 2:.4f} fall=1 td={0.5 + 2 * period:g}n",
              "quit", ".endc"]
    report(f"ZQ comparator at {name}, +-{ZQ_CHECK_MV:g} mV straight and swapped")
    figures = simulate("zq_comparator_check", "* ZQ comparator decisions", "\n".join(lines),
                       need=[f"decision_{cycle}" for cycle in range(4)] + ["swap_read", "zq_decision_time"])
    if figures["swap_read"] < vdd / 2:
        raise TransmitError("swap did not reach the comparator, see zq_comparator_check")
    got = [figures[f"decision_{cycle}"] > vdd / 2 for cycle in range(4)]
    expected = [True, False, False, True]
    wrong = sum(1 for a, b in zip(got, expected) if a != b)
    report(f"ZQ comparator at {name}: decisions {[int(bit) for bit in got]}, expected {[int(bit) for bit in expected]}")
    return {"zq_decisions_wrong": wrong, "zq_decision_ps": figures["zq_decision_time"] * 1e12}


def zq_offset_lines(samples):
    """Mismatch deck: samples comparators, each with its own test level, bisected together.

    Each test is the first decision from the operating point, as the comparator sees its
    inputs settle for a whole word clock before it decides. The latch outputs are read 0.95 ns
    after the clock edge, where their sign is already the decision even for an input near the
    threshold that takes longer to reach the output. A comparator's offset is where its
    decision flips.
    """
    lines = ["vvdd vdd 0 {vdd}", ".param MC_MM_SWITCH=1",
             f"vclk clk_source 0 pwl(0 0 0.5n 0 {0.5 + EDGE_S * 1e9:g}n {{vdd}})",
             f"rclk clk_source clk {SOURCE_OHM}",
             "vswap swap 0 0", "vhalf half 0 {vdd/2}"]
    for k in range(samples):
        lines += [f"vtest{k} inp_source{k} half 0",
                  f"rinp{k} inp_source{k} inp{k} {ZQ_SOURCE_OHM}",
                  f"rinn{k} half inn{k} {ZQ_REFERENCE_SOURCE_OHM}",
                  f"xzq{k} inp{k} inn{k} clk swap out{k} vdd 0 zq_comparator",
                  f"cwire_out{k} out{k} 0 10f"]
    lines += [".control", "op", "let supply_op = v(vdd)", "setplot const", "let supply = op1.supply_op",
              "destroy all",
              f"let low = vector({samples}) * 0 - {ZQ_SEARCH_MV / 1000}",
              f"let high = vector({samples}) * 0 + {ZQ_SEARCH_MV / 1000}",
              "let step = 0", f"while step lt {ZQ_SEARCH_STEPS}", "  let test = (low + high) / 2"]
    lines += [f"  alter vtest{k} dc = test[{k}]" for k in range(samples)]
    lines.append(f"  tran 20p {ZQ_DECIDE_NS + 0.5:g}n")
    for k in range(samples):
        lines += [f"  let spread{k} = v(xzq{k}.outp) - v(xzq{k}.outm)",
                  f"  meas tran decision{k} find spread{k} at={ZQ_DECIDE_NS + 0.45:g}n"]
    lines.append("  setplot const")
    for k in range(samples):
        lines += [f"  if tran1.decision{k} gt 0", f"    let high[{k}] = test[{k}]",
                  "  else", f"    let low[{k}] = test[{k}]", "  end"]
    lines += ["  destroy all", "  let step = step + 1", "end",
              "let offset = 1000 * (low + high) / 2"]
    for k in range(samples):
        lines += [f"let sample = offset[{k}]", f'echo "zq_offset_{k} = $&sample"']
    lines += ["quit", ".endc"]
    return lines


def zq_offset_sigma(samples=ZQ_SAMPLES):
    """Input offset of the ZQ comparator, one sigma, over fixed-seed mismatch instances.

    Each instance in the one deck draws its own mismatch, and the corner header fixes the
    seed, so the set is the same on every run at a corner.
    """
    key = (tuple(sorted(corner().items())), samples)
    if key in _zq_offsets:
        return dict(_zq_offsets[key])
    name = corner()["name"]
    report(f"ZQ comparator offset at {name}, {samples} mismatch instances")
    body = zq_offset_lines(samples)
    need = [f"zq_offset_{k}" for k in range(samples)]
    figures = simulate("zq_offset", "* ZQ comparator offset", "\n".join(body), need=need)
    offsets = numpy.array([figures[f"zq_offset_{k}"] for k in range(samples)])
    _zq_offsets[key] = zq_offset_statistics(offsets)
    report(f"ZQ comparator offset at {name}: sigma {_zq_offsets[key]['zq_offset_sigma_mv']:.2f} mV")
    return dict(_zq_offsets[key])


def zq_offset_statistics(offsets_mv, search_mv=ZQ_SEARCH_MV):
    """Sigma and worst magnitude of the offsets; an offset at the search edge fails."""
    offsets = numpy.asarray(offsets_mv, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 2 or not numpy.all(numpy.isfinite(offsets)):
        raise TransmitError("need two or more finite offsets")
    if numpy.any(numpy.abs(offsets) > 0.98 * search_mv):
        raise TransmitError(f"an offset reached the +-{search_mv:g} mV search edge")
    return {"zq_offset_sigma_mv": float(numpy.std(offsets, ddof=1)),
            "zq_offset_mean_mv": float(numpy.mean(offsets)),
            "zq_offset_worst_mv": float(numpy.max(numpy.abs(offsets)))}


# Driver edges and strobe skew at the transmit pads

CHANNEL_OHM = 40


def edge_deck(code_pu, code_pd):
    """DQ sending 1010 and DQS_t and DQS_c sending 1010 and 0101, each from its own last latch mux.

    Each pad sees the channel's 40 ohm to VDDQ, which holds until the far-end reflection
    returns after about 2 ns. As in the lane, every complement output drives a disabled driver.
    """
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    lines += clock_source("clk1g", "clk1g", 1e-9)
    lines += ["xsplit clk1g c1g c1gb vdd 0 tx_phase_split",
              "cwire_c1g c1g 0 12f", "cwire_c1gb c1gb 0 12f"]
    for name, first, second in (("dq", "hi", "lo"), ("dqs_t", "hi", "lo"), ("dqs_c", "lo", "hi")):
        lines += [f"xmux_{name} {first} {second} c1g c1gb serial_{name} vdd 0 tx_latch_mux",
                  f"cwire_serial_{name} serial_{name} 0 4f",
                  f"xsplitq_{name} serial_{name} q_{name} qb_{name} vdd 0 tx_phase_split",
                  driver_body(code_pu, code_pd, f"q_{name}", f"pad_{name}", f"driver_{name}"),
                  f"xpad_{name} pad_{name} vddq 0 pad_esd", f"rchannel_{name} pad_{name} vddq {CHANNEL_OHM}",
                  driver_body(code_pu, code_pd, f"qb_{name}", f"spare_{name}", f"driver_{name}_spare", "lo"),
                  f"xpad_spare_{name} spare_{name} vddq 0 pad_esd"]
    lines += [".tran 2p 6n",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata edges.txt v(pad_dq) v(pad_dqs_t) v(pad_dqs_c)",
              "quit", ".endc"]
    return "\n".join(lines)


def pad_levels(time, value, after_s):
    """High and low pad levels: the upper and lower tenths of the trace after a time."""
    value = numpy.asarray(value)[numpy.asarray(time) > after_s]
    if len(value) < 10:
        raise TransmitError("trace too short for its levels")
    ordered = numpy.sort(value)
    tenth = max(1, len(ordered) // 10)
    low, high = float(numpy.median(ordered[:tenth])), float(numpy.median(ordered[-tenth:]))
    if not high > low:
        raise TransmitError("pad does not swing")
    return low, high


def edges_20_80(time, value, after_s):
    """Mean 20-80% rise and fall times of every whole edge after a time."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    low, high = pad_levels(time, value, after_s)
    first, second = low + 0.2 * (high - low), low + 0.8 * (high - low)
    rises, falls = [], []
    t20, d20 = crossings(time, value, first)
    t80, d80 = crossings(time, value, second)
    for start in t20[(d20 == 1) & (t20 > after_s)]:
        later = t80[(d80 == 1) & (t80 > start)]
        if len(later):
            rises.append(later[0] - start)
    for start in t80[(d80 == -1) & (t80 > after_s)]:
        later = t20[(d20 == -1) & (t20 > start)]
        if len(later):
            falls.append(later[0] - start)
    if not rises or not falls:
        raise TransmitError("no whole rising and falling edge")
    return float(numpy.mean(rises)), float(numpy.mean(falls))


def strobe_skew(time, dq, dqs_t, dqs_c, after_s):
    """Mean time from each DQ crossing at its mid level to the nearest DQS_t - DQS_c crossing."""
    low, high = pad_levels(time, dq, after_s)
    dq_times, _ = crossings(time, dq, (low + high) / 2)
    strobe_times, _ = crossings(time, numpy.asarray(dqs_t) - numpy.asarray(dqs_c), 0.0)
    # Keep DQ crossings whose strobe crossing, up to half a UI later, lies inside the record
    dq_times = dq_times[(dq_times > after_s) & (dq_times < numpy.asarray(time)[-1] - UI_S / 2)]
    if not len(dq_times) or not len(strobe_times):
        raise TransmitError("no DQ or DQS crossing")
    skews = [strobe_times[numpy.argmin(numpy.abs(strobe_times - moment))] - moment for moment in dq_times]
    if max(abs(skew) for skew in skews) > UI_S / 2:
        raise TransmitError("DQS and DQ crossings are more than half a UI apart")
    return float(numpy.mean(skews))


def strobe_high_minus_low(time, dqs_t, dqs_c, after_s):
    """Mean high time less mean low time of DQS_t - DQS_c, from whole periods after a time."""
    times, directions = crossings(time, numpy.asarray(dqs_t) - numpy.asarray(dqs_c), 0.0)
    keep = times > after_s
    times, directions = times[keep], directions[keep]
    if len(times) < 5:
        raise TransmitError(f"{len(times)} strobe crossings, too few for its duty")
    if numpy.any(directions[1:] == directions[:-1]):
        raise TransmitError("the strobe crosses twice in one direction")
    widths = numpy.diff(times)
    if widths.max() > 1.5 * UI_S or widths.min() < 0.5 * UI_S:
        raise TransmitError(f"strobe widths of {widths.min() * 1e12:.0f} to {widths.max() * 1e12:.0f} ps")
    high = widths[directions[:-1] == 1]
    low = widths[directions[:-1] == -1]
    return float(high.mean() - low.mean())


def driver_edges(code_pu, code_pd):
    name = corner()["name"]
    report(f"driver edges and strobe skew at {name}, codes {code_pu}/{code_pd}")
    figures = simulate("tx_edges", "* Driver edges into the channel", edge_deck(code_pu, code_pd))
    table = read_table(figures["_folder"] / "edges.txt")
    time = table["time"]
    rise, fall = edges_20_80(time, table["v(pad_dq)"], 2e-9)
    skew = strobe_skew(time, table["v(pad_dq)"], table["v(pad_dqs_t)"], table["v(pad_dqs_c)"], 2e-9)
    duty = strobe_high_minus_low(time, table["v(pad_dqs_t)"], table["v(pad_dqs_c)"], 2e-9)
    report(f"DQ pad edges {rise * 1e12:.1f}/{fall * 1e12:.1f} ps, DQS less DQ {skew * 1e12:+.1f} ps, "
           f"DQS high less low {duty * 1e12:+.1f} ps at {name}")
    return {"driver_rise_ps": rise * 1e12, "driver_fall_ps": fall * 1e12, "tx_dqs_minus_dq_ps": skew * 1e12,
            "tx_dqs_high_minus_low_ps": duty * 1e12}


def zq_comparator():
    """Figures of the blocks bench for the ZQ comparator."""
    figures = zq_comparator_check()
    figures.update(zq_offset_sigma())
    return figures


# Figures for the model

def parameters_tx():
    """Model parameters of the transmitter and the ZQ comparator at the corner."""
    pullup, pulldown = leg_tables()
    calibration = driver_calibration()
    figures = {"pullup_leg_ohm": [pullup[code] for code in range(CODES)],
               "pulldown_leg_ohm": [pulldown[code] for code in range(CODES)],
               "driver_legs": LEGS,
               "zq_reference_ohm": ZQ_REFERENCE_OHM}
    figures.update(driver_edges(calibration["driver_code_pu"], calibration["driver_code_pd"]))
    figures["zq_offset_sigma_mv"] = zq_offset_sigma()["zq_offset_sigma_mv"]
    return figures
