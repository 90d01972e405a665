# Slicer and deserializer measurements

import math
import re

import numpy

from newel.spice import SPICE, SimulationError, corner, read_table, simulate

CENTRE_CODE = 32
CODES = 64
PRECONDITION_MV = 50.0
WIDE_MV = 80.0
WIDE_STEPS = 12
NARROW_MV = 1.2
NARROW_STEPS = 3
DECISION_MV = 20.0
APERTURE_SMALL_MV = 20.0
APERTURE_LARGE_MV = 100.0
APERTURE_STEPS = 9
CLOCK_PIN = 2
BOLTZMANN = 1.380649e-23

# Transient step and length of one four-cycle test
STEP = "10p"
STOP = "3.6n"

# Untrimmed offset, one sigma, of the 30 mismatch samples of the slicer bench at tt (schematic).
# The benches share no results, so the figure of that run is kept here for the model.
OFFSET_SIGMA_MV = 5.10

WORDS = (0x01, 0x80, 0x69, 0xD6)
RESET_RELEASE_NS = 4.0
TAIL_BITS = 16
BIT_NS = 0.5
SLICER_DELAY_NS = 0.2


_tables = {}


def report(text):
    print(f"slicer: {text}", flush=True)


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


def trim_lines(code, vdd):
    lines = []
    for k in range(6):
        lines.append(f"vtrim{k} trim{k}_source 0 {vdd if (code >> k) & 1 else 0}")
        lines.append(f"rtrim{k} trim{k}_source trim{k} 1k")
    return lines


def set_code(code, vdd):
    return [f"alter vtrim{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(6)]


# Four clock cycles a test: a forced zero 50 mV below the test level, the test level, a forced
# one 50 mV above it, the test level. Clock edges rise at 0.1, 1.1, 2.1 and 3.1 ns; q is read
# 0.45 ns after each test edge.
PATTERN_NS = (0.0, 0.55, 0.65, 1.55, 1.65, 2.55, 2.65, 3.6)


def threshold_bench(vcm, vdd):
    """Slicer on a four-cycle input pattern around vcm, loaded by a gate and wire on each output."""
    points = []
    levels = (-PRECONDITION_MV, -PRECONDITION_MV, 0, 0, PRECONDITION_MV, PRECONDITION_MV, 0, 0)
    for time, level in zip(PATTERN_NS, levels):
        points.append(f"{time}n {level / 1000}")
    lines = ["vvdd vdd 0 {vdd}"]
    lines += clock_lines("clock", "clk", 0.1)
    lines += [f"vbase base 0 {vcm:.6f}",
              f"vpattern inp_source base pwl({' '.join(points)})",
              "rinp inp_source inp 100",
              f"vinn inn_source 0 {vcm:.6f}",
              "rinn inn_source inn 100"]
    lines += trim_lines(CENTRE_CODE, vdd)
    lines += ["xslicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_slicer",
              "xloadq q q_load vdd 0 slicer_bench_gate",
              "xloadqb qb qb_load vdd 0 slicer_bench_gate",
              "cwire_q q 0 5f",
              "cwire_qb qb 0 5f",
              BENCH_CELLS]
    return lines


def control_start():
    """Supply read back from the circuit, and the pattern held as a vector to alter."""
    lines = ["op", "let supply_op = v(vdd)", "setplot const", "let supply = op1.supply_op", "destroy all",
             "let wave = vector(16)"]
    levels = (-PRECONDITION_MV, -PRECONDITION_MV, 0, 0, PRECONDITION_MV, PRECONDITION_MV, 0, 0)
    for index, (time, level) in enumerate(zip(PATTERN_NS, levels)):
        lines += [f"let wave[{2 * index}] = {time}e-9", f"let wave[{2 * index + 1}] = {level / 1000}"]
    return lines


def test_lines():
    """One four-cycle transient at the levels in test0 and test1; one0 and one1 are the decisions,
    and code_read the trim code read back from the trim lines."""
    lines = [f"  let wave[1] = test0 - {PRECONDITION_MV / 1000}", "  let wave[3] = wave[1]",
             "  let wave[5] = test0", "  let wave[7] = test0",
             f"  let wave[9] = test1 + {PRECONDITION_MV / 1000}", "  let wave[11] = wave[9]",
             "  let wave[13] = test1", "  let wave[15] = test1",
             "  alter @vpattern[pwl] = wave",
             f"  tran {STEP} {STOP}",
             "  meas tran decision0 find v(q) at=1.55n",
             "  meas tran decision1 find v(q) at=3.55n"]
    lines += [f"  meas tran trim{k}_level find v(trim{k}) at=3.5n" for k in range(6)]
    lines += ["  setplot const",
              "  let one0 = tran1.decision0 gt supply / 2",
              "  let one1 = tran1.decision1 gt supply / 2",
              "  let code_read = 0"]
    lines += [f"  let code_read = code_read + {2 ** k} * (tran1.trim{k}_level gt supply / 2)" for k in range(6)]
    lines += ["  destroy all"]
    return lines


def search_lines(low, high, steps, low1=None, high1=None):
    """Bisect the threshold after a zero and after a one, inside [low, high] volts.

    The search after a one may have a bracket of its own. Leaves after_zero, after_one and
    threshold (their mean) in volts, and edge = 1 when either result lies within one
    resolution of its bracket.
    """
    low1 = low if low1 is None else low1
    high1 = high if high1 is None else high1
    lines = [f"let low0 = {low}", f"let high0 = {high}", f"let low1 = {low1}", f"let high1 = {high1}",
             "let bracket_low0 = low0", "let bracket_high0 = high0",
             "let bracket_low1 = low1", "let bracket_high1 = high1",
             "let step = 0", f"while step lt {steps}",
             "  let test0 = (low0 + high0) / 2", "  let test1 = (low1 + high1) / 2"]
    lines += test_lines()
    lines += ["  if one0", "    let high0 = test0", "  else", "    let low0 = test0", "  end",
              "  if one1", "    let high1 = test1", "  else", "    let low1 = test1", "  end",
              "  let step = step + 1", "end",
              "let after_zero = (low0 + high0) / 2", "let after_one = (low1 + high1) / 2",
              "let threshold = (after_zero + after_one) / 2",
              f"let resolution = 1.5 * (bracket_high0 - bracket_low0) / {2 ** steps}",
              "let edge = 0",
              "if after_zero - bracket_low0 lt resolution", "  let edge = 1", "end",
              "if after_one - bracket_low1 lt resolution", "  let edge = 1", "end",
              "if bracket_high0 - after_zero lt resolution", "  let edge = 1", "end",
              "if bracket_high1 - after_one lt resolution", "  let edge = 1", "end"]
    return lines


def wide_search_lines():
    return search_lines(-WIDE_MV / 1000, WIDE_MV / 1000, WIDE_STEPS)


def sar_lines():
    """Trim code by successive approximation with both inputs at vcm, as the logic trims.

    A code whose two test cycles disagree has zero inside its hysteresis band and ends the
    search there. Leaves the result in sar_code.
    """
    lines = ["let sar_code = 0", "let sar_weight = 32", "let test0 = 0", "let test1 = 0", "let sar_done = 0",
             f"while sar_weight ge 1"]
    # Bits of the trial code, highest first
    lines += ["  let trial = sar_code + sar_weight", "  let rest = trial"]
    for k in range(6):
        lines += [f"  let level{k} = (rest - 2 * floor(rest / 2)) * supply", "  let rest = floor(rest / 2)"]
    lines += [f"  alter vtrim{k} dc = level{k}" for k in range(6)]
    lines += test_lines()
    # Both low: the threshold sits above zero, so the trial code is too high
    lines += ["  if one0 eq one1",
              "    if one0 eq 0",
              "      let sar_code = sar_code",
              "    else",
              "      let sar_code = trial",
              "    end",
              "  end",
              "  if one0 ne one1",
              "    let sar_code = trial",
              "    let sar_weight = 0",
              "  end",
              "  let sar_weight = floor(sar_weight / 2)",
              "end"]
    return lines


def table_lines(vdd):
    """Threshold at every code, each side's search centred on its value at the code below
    plus the last step.

    A search that ends at an edge of its bracket is repeated over a bracket four times
    wider, and then over the whole range.
    """
    half = NARROW_MV / 2000
    lines = ["let last_step = 0.0015"]
    for code in range(CODES):
        lines += set_code(code, vdd)
        if code == 0:
            lines += wide_search_lines()
        else:
            lines += ["let predicted0 = previous0 + last_step", "let predicted1 = previous1 + last_step"]
            lines += search_lines(f"predicted0 - {half}", f"predicted0 + {half}", NARROW_STEPS,
                                  f"predicted1 - {half}", f"predicted1 + {half}")
            wider = search_lines(f"predicted0 - {4 * half}", f"predicted0 + {4 * half}", NARROW_STEPS + 2,
                                 f"predicted1 - {4 * half}", f"predicted1 + {4 * half}")
            lines += ["if edge"] + ["  " + line for line in wider] + ["end"]
            lines += ["if edge"] + ["  " + line for line in wide_search_lines()] + ["end"]
            lines += ["let last_step = threshold - previous"]
        lines += ["let previous = threshold", "let previous0 = after_zero", "let previous1 = after_one",
                  "let millivolts = 1000 * threshold",
                  f'echo "threshold_{code} = $&millivolts"', f'echo "edge_{code} = $&edge"',
                  f'echo "code_read_{code} = $&code_read"']
    return lines


def threshold_table(vcm):
    """Input-referred threshold (mV) at every trim code, from one deck, kept for the corner."""
    key = (tuple(sorted(corner().items())), round(vcm, 6))
    if key in _tables:
        return list(_tables[key])
    name = corner()["name"]
    vdd = corner()["vdd"]
    report(f"threshold at all {CODES} codes at {name}, {vcm:.3f} V common mode")
    body = threshold_bench(vcm, vdd) + [".control"] + control_start() + table_lines(vdd) + ["quit", ".endc"]
    need = [f"{name}_{code}" for code in range(CODES) for name in ("threshold", "edge", "code_read")]
    figures = simulate("slicer_trim_table", "* Slicer threshold at every trim code", "\n".join(body),
                       need=need)
    misread = [code for code in range(CODES) if int(figures[f"code_read_{code}"]) != code]
    if misread:
        raise SimulationError(f"trim lines read back another code at codes {misread}")
    missed = [code for code in range(CODES) if figures[f"edge_{code}"]]
    if missed:
        raise SimulationError(f"threshold outside +-{WIDE_MV:.0f} mV at codes {missed}")
    _tables[key] = [figures[f"threshold_{code}"] for code in range(CODES)]
    return list(_tables[key])


def trim_search_lines():
    """Untrimmed threshold, the trim code by successive approximation, and the trimmed threshold."""
    lines = wide_search_lines()
    lines += ["let millivolts = 1000 * threshold", 'echo "untrimmed_mv = $&millivolts"',
              "let band = 1000 * (after_zero - after_one)", 'echo "hysteresis_mv = $&band"',
              'echo "untrimmed_edge = $&edge"']
    lines += sar_lines()
    lines += ["let rest = sar_code"]
    for k in range(6):
        lines += [f"let level{k} = (rest - 2 * floor(rest / 2)) * supply", "let rest = floor(rest / 2)",
                  f"alter vtrim{k} dc = level{k}"]
    lines += wide_search_lines()
    lines += ["let millivolts = 1000 * threshold", 'echo "trimmed_mv = $&millivolts"',
              'echo "trimmed_edge = $&edge"', 'echo "sar_code = $&sar_code"']

    # Read the code back from the trim lines
    lines += ["op", "let code_read = 0"]
    for k in range(6):
        lines.append(f"let code_read = code_read + {2 ** k} * (v(trim{k}) gt supply / 2)")
    lines += ['echo "code_read = $&code_read"']
    return lines


def trimmed_offset(vcm):
    """Offset before trim, the code the successive approximation finds, and the offset left."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    report(f"offset and trim search at {name}, {vcm:.3f} V common mode")
    body = threshold_bench(vcm, vdd) + [".control"] + control_start() + trim_search_lines() + ["quit", ".endc"]
    need = ["untrimmed_mv", "hysteresis_mv", "untrimmed_edge", "trimmed_mv", "trimmed_edge", "sar_code",
            "code_read"]
    figures = simulate("slicer_trim_search", "* Slicer offset and trim search", "\n".join(body),
                       need=need)
    if figures["untrimmed_edge"] or figures["trimmed_edge"]:
        raise SimulationError(f"slicer threshold outside +-{WIDE_MV:.0f} mV at {name}")
    if int(figures["code_read"]) != int(figures["sar_code"]):
        raise SimulationError(f"trim code {figures['code_read']:.0f} read back, {figures['sar_code']:.0f} searched")
    report(f"untrimmed {figures['untrimmed_mv']:+.2f} mV, code {figures['code_read']:.0f}, "
           f"trimmed {figures['trimmed_mv']:+.2f} mV at {name}")
    return {"slicer_offset_untrimmed_mv": figures["untrimmed_mv"],
            "slicer_hysteresis_mv": figures["hysteresis_mv"],
            "slicer_trim_code": float(figures["code_read"]),
            "slicer_offset_trimmed_mv": abs(figures["trimmed_mv"])}


# Timing figures

def aperture_lines(vcm, vdd):
    """Slicer whose input steps across the clock edge, the step times set by the control block.

    Cycle 0 forces a zero. In cycle 1 the input steps from -100 mV to +20 mV and in cycle 3
    from -20 mV to +100 mV (cycle 2 forces a zero again). A one in cycle 1 needs the step
    before the set-up instant, and a one in cycle 3 a step before the hold instant.
    """
    small, large = APERTURE_SMALL_MV / 1000, APERTURE_LARGE_MV / 1000
    pattern = (f"vpattern inp_source base pwl(0 {-large} 1.0n {-large} 1.02n {small} 2.55n {small} "
               f"2.65n {-large} 3.0n {-large} 3.02n {large} 3.6n {large})")
    return [pattern if line.startswith("vpattern") else line for line in threshold_bench(vcm, vdd)]


def aperture_control(vdd, early_ps=-50, late_ps=350, steps=APERTURE_STEPS):
    """Bisect the step times of cycles 1 and 3 between early_ps and late_ps of the bench clock edges."""
    small, large = APERTURE_SMALL_MV / 1000, APERTURE_LARGE_MV / 1000
    lines = ["op", "let supply_op = v(vdd)", "setplot const", "let supply = op1.supply_op", "destroy all",
             "let wave = vector(16)",
             "let wave[0] = 0", f"let wave[1] = {-large}",
             f"let wave[5] = {small}", "let wave[6] = 2.55e-9", f"let wave[7] = {small}",
             "let wave[8] = 2.65e-9", f"let wave[9] = {-large}",
             f"let wave[13] = {large}", "let wave[14] = 3.6e-9", f"let wave[15] = {large}",
             f"let early0 = 1.1e-9 + {early_ps}e-12", f"let late0 = 1.1e-9 + {late_ps}e-12",
             f"let early1 = 3.1e-9 + {early_ps}e-12", f"let late1 = 3.1e-9 + {late_ps}e-12",
             "let step = 0", f"while step lt {steps}",
             "  let time0 = (early0 + late0) / 2", "  let time1 = (early1 + late1) / 2",
             "  let wave[2] = time0", "  let wave[3] = wave[1]", "  let wave[4] = time0 + 20e-12",
             "  let wave[10] = time1", "  let wave[11] = wave[9]", "  let wave[12] = time1 + 20e-12",
             "  alter @vpattern[pwl] = wave",
             f"  tran {STEP} {STOP}",
             "  meas tran decision0 find v(q) at=1.55n",
             "  meas tran decision1 find v(q) at=3.55n",
             f"  meas tran clock_pin when v(clk)={vdd / 2:.4f} rise=2",
             "  setplot const",
             "  let one0 = tran1.decision0 gt supply / 2", "  let one1 = tran1.decision1 gt supply / 2",
             "  let clock_edge = tran1.clock_pin",
             "  destroy all",
             "  if one0", "    let early0 = time0", "  else", "    let late0 = time0", "  end",
             "  if one1", "    let early1 = time1", "  else", "    let late1 = time1", "  end",
             "  let step = step + 1", "end",
             "let setup = (early0 + late0) / 2 - 1.1e-9", "let hold = (early1 + late1) / 2 - 3.1e-9",
             "let aperture = 1e12 * (hold - setup)",
             'echo "aperture_ps = $&aperture"',
             "let sampling = 1e12 * ((early0 + late0 + early1 + late1) / 4 - 1e-9 - clock_edge)",
             'echo "sampling_ps = $&sampling"',
             f"let margin = {(late_ps - early_ps) / 2 ** steps * 1.5}e-12",
             "let edge = 0",
             f"if setup - {early_ps}e-12 lt margin", "  let edge = 1", "end",
             f"if {late_ps}e-12 - hold lt margin", "  let edge = 1", "end",
             'echo "aperture_edge = $&edge"']
    return lines


def aperture(vcm):
    """Set-up to hold window of a 20 mV input against 100 mV before or after it (ps)."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    report(f"aperture at {name}, {APERTURE_SMALL_MV:.0f} mV against {APERTURE_LARGE_MV:.0f} mV")
    body = aperture_lines(vcm, vdd) + [".control"] + aperture_control(vdd) + ["quit", ".endc"]
    figures = simulate("slicer_aperture", "* Slicer aperture", "\n".join(body),
                       need=["aperture_ps", "sampling_ps", "aperture_edge"])
    if figures["aperture_edge"]:
        raise SimulationError(f"aperture search ran out of its window at {name}")
    if not figures["aperture_ps"] > 0:
        raise SimulationError(f"hold instant before set-up instant at {name}")
    report(f"aperture {figures['aperture_ps']:.1f} ps, sampling {figures['sampling_ps']:.1f} ps after the clk pin "
           f"crosses half supply at {name}")
    return {"slicer_aperture_ps": figures["aperture_ps"], "slicer_sampling_ps": figures["sampling_ps"]}


def slicer_devices(gates):
    """Sizes (w, l, m) of the rx_slicer devices whose gate net is in gates."""
    found = []
    for line in (SPICE / "rx_slicer.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xm") or len(fields) < 6:
            continue
        if fields[CLOCK_PIN].lower() in gates:
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            found.append((float(values["w"]), float(values["l"]), float(values.get("m", 1))))
    if not found:
        raise SimulationError(f"no slicer device on {', '.join(gates)}")
    return found


def clock_gate_area():
    """Gate area (um^2) of the rx_slicer devices whose gate is the clk port."""
    return sum(w * l * m for w, l, m in slicer_devices(("clk",)))


def decision_lines(vcm, vdd):
    """Inputs of -20, +20, -20 and +20 mV on the four cycles, with a replica of the input pair.

    The replica holds one input device at the start of integration (tail on, drain at vdd)
    so that its transconductance can be read from the operating point.
    """
    (pair_w, pair_l, pair_m), = slicer_devices(("inp",))
    tails = [size for size in slicer_devices(("clk",)) if size[0] >= pair_w / 2]
    tail_w, tail_l, tail_m = max(tails)
    lines = threshold_bench(vcm, vdd)
    mv = DECISION_MV / 1000
    lines = [line if not line.startswith("vpattern") else
             f"vpattern inp_source base pwl(0 {-mv} 0.55n {-mv} 0.65n {mv} 1.55n {mv} 1.65n {-mv} "
             f"2.55n {-mv} 2.65n {mv} 3.6n {mv})" for line in lines]

    def device(name, drain, gate, source, w, l, m):
        return (f"{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29 * w:.3f} "
                f"as={0.29 * w:.3f} pd={2 * w + 0.58:.3f} ps={2 * w + 0.58:.3f} m={m:g}")
    lines += ["* input pair replica",
              device("xreplica1", "vdd", "base", "replica_tail", pair_w, pair_l, pair_m),
              device("xreplica2", "vdd", "base", "replica_tail", pair_w, pair_l, pair_m),
              device("xreplica0", "replica_tail", "vdd", "0", tail_w, tail_l, tail_m)]
    return lines


def decision_control(vdd):
    half = vdd / 2
    return ["op",
            "let gm = @m.xreplica1.msky130_fd_pr__nfet_01v8[gm]",
            'echo "pair_gm = $&gm"',
            f"tran 2p {STOP}",
            f"meas tran rise_delay trig v(clk) val={half:.4f} rise=2 targ v(q) val={half:.4f} rise=1",
            f"meas tran fall_delay trig v(clk) val={half:.4f} rise=3 targ v(q) val={half:.4f} fall=1",
            "let common = (v(xslicer.xp) + v(xslicer.xn)) / 2",
            "let spread = v(xslicer.xn) - v(xslicer.xp)",
            f"meas tran clock_edge1 when v(clk)={half:.4f} rise=2",
            f"meas tran clock_edge2 when v(clk)={half:.4f} rise=3",
            f"meas tran integrated1 when common={vdd - 0.45:.4f} fall=2",
            f"meas tran integrated2 when common={vdd - 0.45:.4f} fall=3",
            "meas tran spread1 find spread when common=" + f"{vdd - 0.45:.4f} fall=2",
            "meas tran spread2 find spread when common=" + f"{vdd - 0.45:.4f} fall=3",
            "let gain = (spread1 - spread2) / " + f"{2 * DECISION_MV / 1000}",
            'echo "integration_gain = $&gain"',
            "let window = ((integrated1 - clock_edge1) + (integrated2 - clock_edge2)) / 2",
            'echo "integration_s = $&window"',
            "let worst = max(rise_delay, fall_delay)",
            'echo "decision_s = $&worst"']


def decision_and_noise(vcm):
    """Decision time at +-20 mV, and the input-referred noise of the integration.

    The noise is the channel noise of the two input devices integrated on xp and xn over
    the integration window, referred to the input through the same window:
    sigma^2 = 4 k T gamma / (gm T_int), with gamma = 1 for the short channel. T_int runs
    from the clock edge until the common mode of xp and xn has fallen 0.45 V, where the
    cross-coupled devices take over.
    """
    name = corner()["name"]
    vdd = corner()["vdd"]
    kelvin = corner()["temp"] + 273.15
    report(f"decision time and noise at {name}, +-{DECISION_MV:.0f} mV")
    body = decision_lines(vcm, vdd) + [".control"] + decision_control(vdd) + ["quit", ".endc"]
    figures = simulate("slicer_decision", "* Slicer decision time and integration",
                       "\n".join(body), need=["pair_gm", "integration_gain", "integration_s", "decision_s"])
    if not figures["integration_gain"] > 0:
        raise SimulationError(f"xp and xn spread the wrong way at {name}")
    noise = integration_noise_mv(figures["pair_gm"], figures["integration_s"], kelvin)
    return {"slicer_decision_ps": figures["decision_s"] * 1e12,
            "slicer_noise_mv": noise,
            "slicer_integration_ps": figures["integration_s"] * 1e12,
            "slicer_integration_gain": figures["integration_gain"]}


def integration_noise_mv(gm_s, window_s, kelvin, gamma=1.0):
    """Input-referred rms noise (mV) of an integrating input pair."""
    if not (gm_s > 0 and window_s > 0 and kelvin > 0):
        raise SimulationError("noise needs a positive gm, window and temperature")
    return 1e3 * math.sqrt(4 * BOLTZMANN * kelvin * gamma / (gm_s * window_s))


def clock_load():
    """Charge drawn by the clk pin over one rising edge, as an equivalent capacitance (fF)."""
    vdd = corner()["vdd"]
    vcm = 0.7 * vdd
    lines = ["vvdd vdd 0 {vdd}",
             "vclk clk 0 pulse(0 {vdd} 1n 60p 60p 0.44n 1n)",
             f"vinp inp 0 {vcm + 0.02:.4f}", f"vinn inn 0 {vcm:.4f}"]
    lines += trim_lines(CENTRE_CODE, vdd)
    lines += ["xslicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_slicer",
              ".control", "tran 1p 2.5n",
              "meas tran clock_charge integ i(vclk) from=1.95n to=2.4n",
              f"let clock_ff = -clock_charge / {vdd} * 1e15",
              'echo "clock_load_ff = $&clock_ff"',
              "quit", ".endc"]
    report(f"clock pin load at {corner()['name']}")
    figures = simulate("clock_load", "* slicer clock load", "\n".join(lines), need=["clock_load_ff"])
    return figures["clock_load_ff"]


# Figures for the model and the blocks bench

def parameters_slicer(vref_v):
    """Model parameters of the slicer at the corner, measured at the lane's Vref."""
    table = threshold_table(vref_v)
    trim = [threshold - table[CENTRE_CODE] for threshold in table]
    steps = [b - a for a, b in zip(table, table[1:])]
    if min(steps) <= 0:
        raise SimulationError(f"trim is not monotonic at {corner()['name']}: smallest step {min(steps):.3f} mV")
    timing = decision_and_noise(vref_v)
    result = {"slicer_trim_mv": trim,
              "slicer_offset_sigma_mv": OFFSET_SIGMA_MV,
              "slicer_aperture_ps": aperture(vref_v)["slicer_aperture_ps"],
              "slicer_noise_mv": timing["slicer_noise_mv"],
              "slicer_decision_ps": timing["slicer_decision_ps"]}
    report(f"trim {trim[0]:+.1f} to {trim[-1]:+.1f} mV in steps of {min(steps):.2f} to {max(steps):.2f} mV, "
           f"aperture {result['slicer_aperture_ps']:.1f} ps, noise {result['slicer_noise_mv']:.2f} mV, "
           f"decision {result['slicer_decision_ps']:.0f} ps at {corner()['name']}")
    return result


def lane_vref(vdd):
    """Vref midway between the POD levels of a 34 ohm driver into 48 ohm of ODT."""
    return vdd * (1 + 34 / (34 + 48)) / 2


def slicer_trim(vref_v=None):
    """Figures of the blocks bench: the trim search, its steps and range, and the timing.

    Without a Vref the slicer is measured at the middle of the nominal pad levels.
    """
    if vref_v is None:
        vref_v = lane_vref(corner()["vdd"])
    figures = trimmed_offset(vref_v)
    table = threshold_table(vref_v)
    steps = [b - a for a, b in zip(table, table[1:])]
    figures.update({
        "slicer_trim_low_mv": table[0] - table[CENTRE_CODE],
        "slicer_trim_high_mv": table[-1] - table[CENTRE_CODE],
        "slicer_trim_step_mv": max(steps),
        "slicer_trim_min_step_mv": min(steps),
        "slicer_clock_load_ff": clock_load(),
        "slicer_clock_gate_um2": clock_gate_area(),
    })
    figures.update(decision_and_noise(vref_v))
    figures.update(aperture(vref_v))
    return figures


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
