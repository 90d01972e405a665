# Slicer and deserializer measurements

import math
import os
import re

import numpy

from newel.spice import SPICE, SimulationError, corner, read_table, simulate, simulate_many

VCM = 1.275
CENTRE_CODE = 32
CODES = 64
SEARCH_MV = 80.0
SEARCH_STEPS = 12
STEP_CODES = (30, 31, 32, 33, 34)
DECISION_MV = 20.0
PRECONDITION_MV = 50.0
CLOCK_PIN = 2

WORDS = (0x01, 0x80, 0x69, 0xD6)
RESET_RELEASE_NS = 4.0
TAIL_BITS = 16
BIT_NS = 0.5
SLICER_DELAY_NS = 0.2


# Mismatch lines and run-name prefix for the sample in hand
_sample = {"lines": "", "prefix": ""}


def report(text):
    print(f"slicer: {text}", flush=True)


def workers():
    return int(os.environ.get("NEWEL_JOBS", "2"))


# Shared bench parts

BENCH_CELLS = """
.subckt slicer_bench_inverter a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
.subckt slicer_bench_gate a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
"""


def clock_lines(name, source, delay_ns, period_ns=1.0):
    """A bench clock through 100 ohm and two inverters, as the strobe tree ends."""
    high = period_ns / 2 - 0.06
    return [f"v{name} {name}_source 0 pulse(0 {{vdd}} {delay_ns}n 60p 60p {high}n {period_ns}n)",
            f"r{name} {name}_source {name}_drive 100",
            f"x{name}1 {name}_drive {name}_mid vdd 0 slicer_bench_inverter wn=2 wp=4",
            f"x{name}2 {name}_mid {source} vdd 0 slicer_bench_inverter wn=4 wp=8"]


def trim_lines(code):
    lines = []
    for k in range(6):
        level = "{vdd}" if (code >> k) & 1 else "0"
        lines.append(f"vtrim{k} trim{k}_source 0 {level}")
        lines.append(f"rtrim{k} trim{k}_source trim{k} 1k")
    return lines


# Slicer decisions

def slicer_deck(code, levels_mv, times_ns):
    """Slicer at a trim code with inp stepped through levels_mv, one level per clock.

    The bench clock rises 0.45 ns after each whole ns, and inp moves to its next level
    0.45 ns before that. q is printed just before the following edge as decision_<n>.
    """
    points = []
    for index, level in enumerate(levels_mv):
        start = index + 0.0
        points.append(f"{start}n {VCM + level / 1000:.6f}")
        points.append(f"{start + 0.9}n {VCM + level / 1000:.6f}")
    lines = clock_lines("clock", "clk", 0.45)
    lines += [f"vinp inp_source 0 pwl({' '.join(points)})",
              "rinp inp_source inp 100",
              f"vinn inn_source 0 {VCM}",
              "rinn inn_source inn 100",
              "vvdd vdd 0 {vdd}"]
    lines += trim_lines(code)
    lines += [_sample["lines"],
              "xslicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_slicer",
              "xloadq q q_load vdd 0 slicer_bench_gate",
              "xloadqb qb qb_load vdd 0 slicer_bench_gate",
              "cwire_q q 0 5f",
              "cwire_qb qb 0 5f",
              BENCH_CELLS,
              ".control",
              f"tran 2p {len(levels_mv) + 0.5}n"]
    for time in times_ns:
        lines.append(f"meas tran decision_{time} find v(q) at={time + 0.45 + 0.9}n")
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def decisions(jobs):
    """Run (name, code, levels_mv, times) jobs; q at each listed cycle, True for a one."""
    vdd = corner()["vdd"]
    batch = []
    for name, code, levels, times in jobs:
        need = [f"decision_{time}" for time in times]
        batch.append((_sample["prefix"] + name, "* slicer decision", slicer_deck(code, levels, times), need))
    results = simulate_many(batch, workers=workers())
    answers = []
    for (name, code, levels, times), figures in zip(jobs, results):
        answers.append([figures[f"decision_{time}"] > vdd / 2 for time in times])
    return answers


def thresholds(codes, label, bands=None):
    """Input threshold (mV) at each code, by bisection on inp - inn.

    Every run holds two searches: one test cycle follows a forced zero and one a forced
    one, so the answer is the middle of any hysteresis band.
    """
    low = {code: [-SEARCH_MV, -SEARCH_MV] for code in codes}
    high = {code: [SEARCH_MV, SEARCH_MV] for code in codes}
    report(f"{label} at {corner()['name']}, codes {list(codes)}, {SEARCH_STEPS} steps each")

    # Check that both ends bracket the threshold
    jobs = []
    for code in codes:
        levels = [-PRECONDITION_MV, -SEARCH_MV, PRECONDITION_MV, SEARCH_MV]
        jobs.append((f"threshold_ends_{code}", code, levels, [1, 3]))
    for code, answer in zip(codes, decisions(jobs)):
        if answer != [False, True]:
            raise SimulationError(f"code {code}: threshold outside +-{SEARCH_MV} mV")

    # Halve both brackets every step
    for step in range(SEARCH_STEPS):
        jobs = []
        for code in codes:
            middle = [(low[code][side] + high[code][side]) / 2 for side in (0, 1)]
            levels = [-PRECONDITION_MV, middle[0], PRECONDITION_MV, middle[1]]
            jobs.append((f"threshold_{code}_{step}", code, levels, [1, 3]))
        for code, answer in zip(codes, decisions(jobs)):
            for side in (0, 1):
                middle = (low[code][side] + high[code][side]) / 2
                if answer[side]:
                    high[code][side] = middle
                else:
                    low[code][side] = middle
    result = {}
    for code in codes:
        sides = [(low[code][side] + high[code][side]) / 2 for side in (0, 1)]
        result[code] = (sides[0] + sides[1]) / 2
        if bands is not None:
            bands[code] = sides[1] - sides[0]
        report(f"code {code} threshold {sides[0]:+.2f} mV after a zero, {sides[1]:+.2f} mV after a one")
    return result


def trim_code_search():
    """Codes either side of zero offset, by bisection on the code.

    A code whose two test cycles disagree has zero inside its hysteresis band, so the
    search stops there and its neighbours are kept as well.
    """
    report(f"trim code search at {corner()['name']}, 6 steps")
    low, high = 0, CODES - 1
    for step in range(6):
        code = (low + high) // 2
        levels = [-PRECONDITION_MV, 0.0, PRECONDITION_MV, 0.0]
        [answer] = decisions([(f"code_search_{step}", code, levels, [1, 3])])
        if answer[0] != answer[1]:
            return [c for c in (code - 1, code, code + 1) if 0 <= c < CODES]

        # Both test cycles low means the threshold sits above zero
        if not answer[0]:
            high = code
        else:
            low = code + 1
        if low >= high:
            break
    return [c for c in (low - 1, low) if 0 <= c < CODES]


def decision_time(code):
    """clk 50% to q 50% with inp stepping between -20 and +20 mV, worst of both edges."""
    vdd = corner()["vdd"]
    levels = [-DECISION_MV, DECISION_MV] * 3
    lines = slicer_deck(code, levels, []).split("\n")
    stop = lines.index("quit")
    half = vdd / 2
    lines[stop:stop] = [
        f"meas tran rise_delay trig v(clk) val={half} rise=6 targ v(q) val={half} rise=1 td=5.3n",
        f"meas tran fall_delay trig v(clk) val={half} rise=5 targ v(q) val={half} fall=1 td=4.3n"]
    report(f"decision time at {corner()['name']}, code {code}, +-{DECISION_MV:.0f} mV")
    figures = simulate(_sample["prefix"] + "decision_time", "* slicer decision time", "\n".join(lines),
                       need=["rise_delay", "fall_delay"])
    return max(figures["rise_delay"], figures["fall_delay"]) * 1e12


def clock_gate_area():
    """Gate area (um^2) of the rx_slicer devices whose gate is the clk port."""
    text = (SPICE / "rx_slicer.spice").read_text()
    area = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xm") or fields[CLOCK_PIN].lower() != "clk":
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        area += float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
    if area == 0:
        raise SimulationError("no device on the slicer clock pin")
    return area


def clock_load():
    """Charge drawn by the clk pin over one rising edge, as an equivalent capacitance (fF)."""
    vdd = corner()["vdd"]
    lines = ["vvdd vdd 0 {vdd}",
             "vclk clk 0 pulse(0 {vdd} 1n 60p 60p 0.44n 1n)",
             f"vinp inp 0 {VCM + 0.02}", f"vinn inn 0 {VCM}"]
    lines += trim_lines(CENTRE_CODE)
    lines += ["xslicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_slicer",
              ".control", "tran 1p 2.5n",
              "meas tran clock_charge integ i(vclk) from=1.95n to=2.4n",
              f"let clock_ff = -clock_charge / {vdd} * 1e15",
              'echo "clock_load_ff = $&clock_ff"',
              "quit", ".endc"]
    report(f"clock pin load at {corner()['name']}")
    figures = simulate("clock_load", "* slicer clock load", "\n".join(lines), need=["clock_load_ff"])
    return figures["clock_load_ff"]


def slicer_trim(mismatch=False):
    """Offset, trim code, step and decision time, with device mismatch if asked.

    The mismatch draw follows the seed option of the corner header. A second seed option
    in the deck is ignored by ngspice, so this function cannot choose the sample.
    """
    name = corner()["name"]
    known = {}
    bands = {}
    if mismatch:
        _sample.update(lines=".param MC_MM_SWITCH=1", prefix="mismatch_")
        report(f"device mismatch on at {name}")
    else:
        _sample.update(lines="", prefix="")

    def measure(codes, label):
        missing = [code for code in codes if code not in known]
        if missing:
            known.update(thresholds(missing, label, bands))
        return {code: known[code] for code in codes}

    # Offset with no net trim
    untrimmed = measure([CENTRE_CODE], "offset search")[CENTRE_CODE]
    report(f"untrimmed offset at {name} is {untrimmed:+.2f} mV")

    # Code nearest zero offset
    near = measure(trim_code_search(), "offset at the codes either side of zero")
    code = min(near, key=lambda key: abs(near[key]))
    report(f"trim code {code} at {name} leaves {near[code]:+.3f} mV")

    # Steps around the centre
    steps = measure(list(STEP_CODES), "steps near the centre")
    ordered = [steps[c] for c in STEP_CODES]
    differences = [b - a for a, b in zip(ordered, ordered[1:])]
    if min(differences) <= 0:
        raise SimulationError(f"trim is not monotonic near code {CENTRE_CODE}: {differences}")

    return {
        "slicer_offset_untrimmed_mv": untrimmed,
        "slicer_trim_code": float(code),
        "slicer_offset_trimmed_mv": near[code],
        "slicer_trim_step_mv": max(differences),
        "slicer_hysteresis_mv": bands[CENTRE_CODE],
        "slicer_decision_ps": decision_time(code),
        "slicer_clock_load_ff": clock_load(),
        "slicer_clock_gate_um2": clock_gate_area(),
    }


def trim_range(codes=(0, 8, 16, 24, 32, 40, 48, 56, 63)):
    """Threshold (mV) at a spread of codes, for the design notes rather than sign-off."""
    return thresholds(list(codes), "trim range")


# Deserializer

def first_word_index():
    """Index of the first bit of the first word framed after reset.

    The divider starts on the first clkb edge after rst falls (e1) and the register first
    loads on the third (e1 + 2 ns), which follows clk edge m = e1 + 1.5 ns. That word
    holds the bits sampled from edge m - 4 ns on.
    """
    first_clkb = math.ceil(RESET_RELEASE_NS - 0.5) + 0.5
    edge = first_clkb + 1.5
    return int(round((edge - 4) / BIT_NS))


def word_bits(words):
    """Bit stream, one bit per half ns, with the words where the divider frames them."""
    stream = [1, 0] * first_word_index()
    stream = stream[:first_word_index()]
    for word in words:
        stream += [(word >> k) & 1 for k in range(8)]
    stream += [1, 1, 0, 0] * (TAIL_BITS // 4)
    return stream


def data_source(name, net, stream, first_index, delay_ns, vdd):
    """Slicer stand-in: every other bit from first_index, changing delay_ns after its edge."""
    points = []
    level = None
    for index in range(first_index, len(stream), 2):
        value = stream[index] * vdd
        edge = index * BIT_NS + delay_ns
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            points.append(f"{edge:.3f}n {level}")
            points.append(f"{edge + 0.06:.3f}n {value}")
        level = value
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})",
            f"r{name} {name}_source {net} 1k"]


def deserializer_check():
    """Four known words through rx_deserializer after rst falls; raises if any is wrong."""
    vdd = corner()["vdd"]
    name = corner()["name"]
    stream = word_bits(WORDS)
    stop_ns = len(stream) * BIT_NS

    lines = ["vvdd vdd 0 {vdd}"]
    lines += clock_lines("clock", "clk", 0.0)
    lines += clock_lines("clockb", "clkb", 0.5)
    lines += data_source("rise", "d_rise", stream, 0, SLICER_DELAY_NS, vdd)
    lines += data_source("fall", "d_fall", stream, 1, SLICER_DELAY_NS, vdd)
    lines += [f"vrst rst_source 0 pwl(0 {{vdd}} {RESET_RELEASE_NS}n {{vdd}} {RESET_RELEASE_NS + 0.06}n 0)",
              "rrst rst_source rst 1k",
              "xdeserializer d_rise d_fall clk clkb rst q0 q1 q2 q3 q4 q5 q6 q7 word_clk vdd 0 rx_deserializer"]
    for k in range(8):
        lines += [f"xload{k} q{k} q{k}_load vdd 0 slicer_bench_gate", f"cwire_q{k} q{k} 0 5f"]
    lines += ["xloadword word_clk word_load vdd 0 slicer_bench_inverter wn=1 wp=2", "cwire_word word_clk 0 20f",
              BENCH_CELLS,
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop_ns}n",
              "wrdata deserializer.txt v(clk) v(word_clk) " + " ".join(f"v(q{k})" for k in range(8)),
              "quit", ".endc"]
    report(f"deserializer at {name}, {len(WORDS)} words after reset")
    figures = simulate("deserializer", "* deserializer words", "\n".join(lines))
    table = read_table(figures["_folder"] / "deserializer.txt")
    return check_words(table, stream, vdd)


def edges(time, trace, level, rising):
    found = []
    for index in range(1, len(trace)):
        before, after = trace[index - 1], trace[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def check_words(table, stream, vdd):
    """Words on q0..q7 at each word_clk rising edge, checked against the stream."""
    time = table["time"]
    half = vdd / 2
    clock_edges = edges(time, table["v(clk)"], half, True)
    word_rises = edges(time, table["v(word_clk)"], half, True)
    word_falls = edges(time, table["v(word_clk)"], half, False)
    if not word_falls or not word_rises:
        raise SimulationError("word_clk never toggles")
    if word_rises[0] < RESET_RELEASE_NS * 1e-9:
        raise SimulationError("word_clk rose while rst was high")

    # The register loads half a clock after clk edge m, so the word spans edges m-4 to m-0.5
    words = []
    latencies = []
    for fall in word_falls:
        edge_ns = numpy.floor(fall * 1e9 - 0.5)
        take = [rise for rise in word_rises if rise > fall]
        if not take or take[0] + 1.2e-9 > time[-1]:
            break
        take = take[0]
        first = int(round(2 * (edge_ns - 4)))
        if first < 0 or first + 8 > len(stream):
            continue
        expected = stream[first:first + 8]
        for offset in (-1e-9, 0.0, 1e-9):
            got = [int(numpy.interp(take + offset, time, table[f"v(q{k})"]) > half) for k in range(8)]
            if got != expected:
                raise SimulationError(f"word at {take * 1e9:.2f} ns{offset * 1e9:+.0f} ns reads {got}, expected {expected}")
        sample = [edge for edge in clock_edges if abs(edge - (edge_ns - 4) * 1e-9) < 0.3e-9]
        if not sample:
            raise SimulationError(f"no clk edge near {edge_ns - 4} ns")
        latencies.append((take - sample[0]) * 1e12)
        words.append(sum(bit << k for k, bit in enumerate(expected)))
        report(f"word {len(words)} (0x{words[-1]:02X}) taken at {take * 1e9:.2f} ns matches")

    # The first words after reset must be the known ones, in order
    if tuple(words[:len(WORDS)]) != WORDS:
        raise SimulationError(f"words {[hex(word) for word in words]} do not start with {[hex(word) for word in WORDS]}")
    return {"deserializer_ok": 1.0, "deserializer_latency_ps": float(max(latencies))}
