# Whole transistor lane

import numpy

from . import readback, spice
from .bits import compare, prbs7, sample_words, words_of
from .energy import energy_per_bit_pj
from .eye import crossings as eye_crossings
from .eye import eye

UI_PS = 500
WORD_PS = 8 * UI_PS
EDGE_PS = 60
SOURCE_OHM = 100
LAUNCH_PS = 200
DATA_SEED = 0x7F
AGGRESSOR_SEED = 0x35

# The code is loaded once the strobe runs, with load high for one 125 MHz word clock, and the
# deserializer leaves reset after that. The strobe first reaches the delay line at about 5.5 ns
# at tt and later at ss.
LOAD_START_PS = 12000
LOAD_HIGH_PS = 8000
RESET_RELEASE_PS = 24000
FIRST_WORD_PS = 26000

# One strobe word holds a low of three UI, like a read preamble, after the code is applied and
# before the deserializer leaves reset. It marks one edge at the pads and at the slicer clock,
# so the strobe delay is counted in whole periods although the delay line may hold more than one.
MARKER_WORD = 3
MARKER_BITS = [1, 0, 0, 0, 1, 0, 1, 0]
WORDS = 18

# Two words after the last cover the transmit latency (up to 6.3 ns at ss) for the energy window,
# and let 17 whole words through the deserializer, 136 bits, one PRBS7 period and more
TAIL_WORDS = 2

# Largest time step; edges are resolved by the truncation-error control below it. A 50 ps cap
# cost 4% less than 20 ps at tt and moved no figure by more than 0.1%.
STEP_PS = 50

# The channel's loss networks hold the time step near 6 ps. Twice the default truncation-error
# factor takes a quarter less time and moves Td and the sampling offset by 1.6 and 1.8 ps at tt.
OPTIONS = "klu trtol=14"

# Supply ramp of the power-up start, and the supplies already on
RAMP_PS = 500
SETTLED = ("vdd_dq_rx", "vddq_dq_rx")

# Supplies of the lane, and the share of each charged to one DQ
SUPPLIES = {"vdd_dq_tx": 1.0, "vddq_dq_tx": 1.0, "vdd_dq_rx": 1.0, "vddq_dq_rx": 1.0,
            "vdd_dqs_tx": 1 / 8, "vddq_dqs_tx": 1 / 8, "vdd_dqs_rx": 1 / 8, "vddq_dqs_rx": 1 / 8}


def bus(name, width=6):
    return " ".join(f"{name}{bit}" for bit in reversed(range(width)))


def tie(prefix, code, width, high):
    """Tie a code bus as the logic's register would hold it."""
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [f"rtie_{prefix}{bit} {prefix}{bit} {high if (code >> bit) & 1 else 0} 1" for bit in reversed(range(width))]


def clock(name, period_ps):
    high = period_ps / 2 - EDGE_PS
    return [f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} 0 {EDGE_PS}p {EDGE_PS}p {high}p {period_ps}p)",
            f"rsrc_{name} src_{name} {name} {SOURCE_OHM}"]


def source(name, bits, start_ps, bit_ps, source_ohm=SOURCE_OHM):
    """A bench source that launches one bit every bit_ps from start_ps, with real edges."""
    level = bits[0]
    points = [f"0 {'{vdd}' if level else 0}"]
    for index, bit in enumerate(bits):
        if bit != level:
            time = start_ps + index * bit_ps
            points += [f"{time}p {'{vdd}' if level else 0}", f"{time + EDGE_PS}p {'{vdd}' if bit else 0}"]
            level = bit
    return [f"vsrc_{name} src_{name} 0 pwl({' '.join(points)})", f"rsrc_{name} src_{name} {name} {source_ohm}"]


# Instances whose code ports are read back: (instance, cell, port prefix, width, code name)
READBACK = [
    ("xdrv_dq", "tx_driver", "cpu", 6, "driver_code_pu"),
    ("xdrv_dq", "tx_driver", "cpd", 6, "driver_code_pd"),
    ("xodt_rx_dq", "rx_odt", "code", 6, "odt_code"),
    ("xvref", "rx_vref_dac", "code", 6, "vref_code"),
    ("xslicer_rise", "rx_slicer", "trim", 6, "trim_rise_code"),
    ("xslicer_fall", "rx_slicer", "trim", 6, "trim_fall_code"),
]
REGISTER_PROBES = [f"v(xdelay.{net})" for net in readback.REGISTER_NETS]
LINE_PROBES = [f"v(xdelay.{net})" for net in readback.LINE_NETS]
COMPLEMENT_PROBES = [f"v(xdelay.{net})" for net in readback.COMPLEMENT_NETS]


def front_end(codes, ramp=False):
    """Supplies, clocks, codes, both transmitters, pads, channel, termination and strobe path."""
    lines = [f".include {spice.ROOT / 'benches' / 'channel.spice'}"]

    # Supplies, one per group so the energy can be split
    # From power-up, the DQ receiver is already on, so Vref is settled
    for name in list(SUPPLIES) + ["vdd_bench"]:
        level = f"pwl(0 0 {RAMP_PS}p {{vdd}})" if ramp and name not in SETTLED else "{vdd}"
        lines.append(f"v{name} {name} 0 {level}")

    # Bench clocks, phase aligned
    lines += clock("clk250", 4000) + clock("clk500", 2000) + clock("clk1g", 1000)

    # Codes
    lines += tie("cpu", codes["driver_code_pu"], 6, "vdd_dq_tx")
    lines += tie("cpd", codes["driver_code_pd"], 6, "vdd_dq_tx")
    lines += tie("odt", codes["odt_code"], 6, "vdd_dq_rx")
    lines += tie("dly", codes["dqs_code"], 7, "vdd_dqs_rx")
    lines += ["rtie_en en vdd_dq_tx 1", "rtie_en_rx en_rx vdd_dq_rx 1", "rtie_off off 0 1"]

    # DQ transmitter
    # A disabled driver loads qb as the strobe's complement driver does, so both serializers
    # see the same loads and leave with the same delay.
    data = " ".join(f"dq_d{bit}" for bit in reversed(range(8)))
    lines += [f"xser_dq {data} clk250 clk500 clk1g dq_q dq_qb vdd_dq_tx 0 tx_serializer",
              f"xdrv_dq dq_q en {bus('cpu')} {bus('cpd')} tx_dq vdd_dq_tx vddq_dq_tx 0 tx_driver",
              "xpad_tx_dq tx_dq vddq_dq_tx 0 pad_esd",
              f"xdrv_dq_qb dq_qb off {bus('cpu')} {bus('cpd')} tx_dq_qb vdd_dq_tx vddq_dq_tx 0 tx_driver",
              "xpad_tx_dq_qb tx_dq_qb vddq_dq_tx 0 pad_esd"]

    # DQS transmitter, true and complement from their own serializers
    # DQS_c is the true output of a serializer sending 0101, so both pads leave through the same
    # path. The serializer's complement output switches about 30 ps later after a rising edge
    # than after a falling one, which would shorten the differential strobe's high time.
    for pad, sign in (("t", 0), ("c", 1)):
        for bit in range(8):
            normal = (1 - bit % 2) ^ sign
            marked = MARKER_BITS[bit] ^ sign
            if marked == normal:
                lines.append(f"rtie_dqs_{pad}_d{bit} dqs_{pad}_d{bit} {'vdd_dqs_tx' if normal else 0} 1")
            else:
                levels = [normal] * MARKER_WORD + [marked, normal]
                lines += source(f"dqs_{pad}_d{bit}", levels, LAUNCH_PS, WORD_PS)
        strobe = " ".join(f"dqs_{pad}_d{bit}" for bit in reversed(range(8)))
        lines += [f"xser_dqs_{pad} {strobe} clk250 clk500 clk1g dqs_{pad}_q dqs_{pad}_qb vdd_dqs_tx 0 tx_serializer",
                  f"xdrv_dqs_{pad} dqs_{pad}_q en {bus('cpu')} {bus('cpd')} tx_dqs_{pad} vdd_dqs_tx vddq_dqs_tx 0 tx_driver",
                  f"xpad_tx_dqs_{pad} tx_dqs_{pad} vddq_dqs_tx 0 pad_esd",
                  f"xdrv_dqs_{pad}_qb dqs_{pad}_qb off {bus('cpu')} {bus('cpd')} tx_dqs_{pad}_qb vdd_dqs_tx vddq_dqs_tx 0 tx_driver",
                  f"xpad_tx_dqs_{pad}_qb tx_dqs_{pad}_qb vddq_dqs_tx 0 pad_esd"]

    # Aggressor: a 34 ohm POD source with its own seed, ODT at its far end
    aggressor = prbs7(WORDS * 8 + 64, seed=AGGRESSOR_SEED)
    lines += source("aggr", aggressor, FIRST_WORD_PS + LAUNCH_PS, UI_PS, source_ohm=34)
    lines.append("xpad_tx_aggr aggr vdd_bench 0 pad_esd")

    # Channel
    lines.append("xchannel tx_dq aggr tx_dqs_t tx_dqs_c rx_dq rx_aggr rx_dqs_t rx_dqs_c 0 channel")

    # Receive pads and termination
    for pad, supply, core in (("rx_dq", "vddq_dq_rx", "vdd_dq_rx"), ("rx_dqs_t", "vddq_dqs_rx", "vdd_dqs_rx"),
                              ("rx_dqs_c", "vddq_dqs_rx", "vdd_dqs_rx"), ("rx_aggr", "vdd_bench", "vdd_bench")):
        lines += [f"xpad_{pad} {pad} {supply} 0 pad_esd",
                  f"xodt_{pad} en_rx {bus('odt')} {pad} {core} {supply} 0 rx_odt"]

    # Strobe path
    lines += ["xdqs_rx rx_dqs_t rx_dqs_c strobe vdd_dqs_rx 0 dqs_receiver",
              f"xdelay strobe {bus('dly', 7)} load strobe_delayed vdd_dqs_rx 0 dqs_delay_line",
              "xtree strobe_delayed " + " ".join(f"clk{k}" for k in range(8)) + " "
              + " ".join(f"clkb{k}" for k in range(8)) + " vdd_dqs_rx 0 dqs_tree"]
    lines += [f"xdummy{pair} clk{pair} clkb{pair} vdd_dqs_rx 0 dqs_dummy_load" for pair in range(1, 8)]

    # Code load from a logic output, high for one word clock
    lines += source("load", [0, 1, 0], LOAD_START_PS - LOAD_HIGH_PS, LOAD_HIGH_PS)
    return lines


def receiver(codes):
    """Vref, input switch, both slicers with their own trims, and the deserializer."""
    lines = tie("vref", codes["vref_code"], 6, "vdd_dq_rx")
    lines += tie("trim_rise", codes["trim_rise_code"], 6, "vdd_dq_rx")
    lines += tie("trim_fall", codes["trim_fall_code"], 6, "vdd_dq_rx")
    lines += ["rtie_cal cal 0 1",
              f"xvref {bus('vref')} vref vdd_dq_rx vddq_dq_rx 0 rx_vref_dac",
              "xswitch rx_dq vref cal slicer_in vdd_dq_rx 0 rx_input_switch",
              f"xslicer_rise slicer_in vref clk0 {bus('trim_rise')} d_rise d_rise_b vdd_dq_rx 0 rx_slicer",
              f"xslicer_fall slicer_in vref clkb0 {bus('trim_fall')} d_fall d_fall_b vdd_dq_rx 0 rx_slicer",
              "xdeser d_rise d_fall clk0 clkb0 rst " + " ".join(f"q{bit}" for bit in range(8))
              + " word_clk vdd_dq_rx 0 rx_deserializer"]
    lines += source("rst", [1, 0], 0, RESET_RELEASE_PS)
    return lines


def readback_buses(lines, codes):
    """The code asked for and the probes of every code bus, bit 0 first, from the deck's own lines."""
    instances = {line.split()[0]: line for line in lines if line.startswith("x")}
    buses = {"dqs_code": (codes["dqs_code"], REGISTER_PROBES, True)}
    for instance, cell, prefix, width, name in READBACK:
        if instance not in instances:
            raise spice.SimulationError(f"no instance {instance} in the lane deck")
        ports = readback.subcircuit_ports((spice.SPICE / f"{cell}.spice").read_text(), cell)
        nets = readback.bus_nets(instances[instance], ports, prefix, width)
        buses[name] = (codes[name], [f"v({net})" for net in nets], False)
    return buses


def check_line_nets():
    """Stop when the delay line's netlist names no tap select or fine line to read back."""
    body = spice.subcircuit_body(spice.netlist_of("dqs_delay_line").read_text(), "dqs_delay_line")
    named = {word.lower() for line in body for word in line.split()[1:]}
    missing = [net for net in readback.LINE_NETS + readback.COMPLEMENT_NETS if net not in named]
    if missing:
        raise spice.SimulationError("the delay line's netlist names no " + ", ".join(missing))


def transient(name, title, codes, lines, probes, stop_ps):
    """Run a lane deck and return its table of probes and the final level of every code bus.

    Where ngspice finds no operating point, the deck is run again from power-up: the operating
    point is taken with only the DQ receiver's supplies on, so Vref is settled, and the other
    supplies ramp up from 0 V at the start of the transient.
    """
    def deck(ramp):
        return front_end(codes, ramp) + receiver(codes) + lines

    buses = readback_buses(deck(False), codes)
    check_line_nets()
    finals = [probe for _, bus_probes, _ in buses.values() for probe in bus_probes]
    finals += LINE_PROBES + COMPLEMENT_PROBES
    final_at = f"{stop_ps - 1}p"

    def body(ramp):
        measures = "\n".join(f"meas tran final{index} find {probe} at={final_at}"
                             for index, probe in enumerate(finals))
        return "\n".join(deck(ramp)) + f"""
.options {OPTIONS}
.control
save {' '.join(probes + finals)}
tran {STEP_PS}p {stop_ps}p
{measures}
set wr_singlescale
set wr_vecnames
wrdata table.txt {' '.join(probes)}
echo run_done = 1
quit
.endc
"""
    need = ["run_done"] + [f"final{index}" for index in range(len(finals))]
    try:
        result = spice.simulate(name, title, body(False), need=need)
    except spice.SimulationError:
        log = spice.run_folder() / name / "run.log"
        if not log.exists() or "operating point could not be simulated" not in log.read_text():
            raise
        print(f"lane: no operating point for {name}, so it is run again from power-up", flush=True)
        result = spice.simulate(f"{name}_power_up", title + ", from power-up", body(True), need=need)
    final = {probe: result[f"final{index}"] for index, probe in enumerate(finals)}
    return spice.read_table(result["_folder"] / "table.txt"), buses, final


STROBE_PROBES = ["v(tx_dq)", "v(tx_dqs_t)", "v(tx_dqs_c)", "v(rx_dqs_t)", "v(rx_dqs_c)", "v(strobe)",
                 "v(strobe_delayed)", "v(clk0)", "v(clkb0)", "v(slicer_in)"]


def run(codes, name="lane"):
    """Simulate the lane with PRBS7 and return its errors, eye, energy, strobe timing and read-back."""
    sent_bits = prbs7(WORDS * 8, seed=DATA_SEED)
    words = [[0] * 8] + words_of(sent_bits)
    first_ps = FIRST_WORD_PS - WORD_PS
    stop_ps = FIRST_WORD_PS + (WORDS + TAIL_WORDS) * WORD_PS

    lines = []
    for bit in range(8):
        lines += source(f"dq_d{bit}", [word[bit] for word in words], first_ps + LAUNCH_PS, WORD_PS)
    probes = ["v(rx_dq)", "v(vref)", "v(word_clk)"] + [f"v(q{bit})" for bit in range(8)] + STROBE_PROBES
    probes += [f"i(v{supply})" for supply in SUPPLIES]
    table, buses, final = transient(name, "NEWEL lane, PRBS7 at 2 Gb/s", codes, lines, probes, stop_ps)
    result = analyse(table, sent_bits)

    # Codes held by the circuit at the end of the run
    vdd = spice.corner()["vdd"]
    read, errors = readback.compare_buses(buses, final, vdd)
    for code_name, code in read.items():
        result[f"{code_name}_read"] = -1 if code is None else code

    # Tap selects and fine lines against the register
    line, line_errors = readback.compare_line(read["dqs_code"], [final[probe] for probe in LINE_PROBES],
                                              [final[probe] for probe in COMPLEMENT_PROBES], vdd)
    result["dqs_line_code_read"] = -1 if line is None else line
    result["dqs_code_error"] = errors + line_errors
    return result


def analyse(table, sent_bits):
    time = table["time"]
    vdd = spice.corner()["vdd"]

    # Compare whole words after the divider has run two word clocks
    outputs = [table[f"v(q{bit})"] for bit in range(8)]
    received = sample_words(time, table["v(word_clk)"], outputs, vdd, (RESET_RELEASE_PS + 2 * WORD_PS) * 1e-12)
    result = compare(received, sent_bits)

    # Eye at the receive pad while PRBS arrives, at the Vref threshold
    start = (FIRST_WORD_PS + WORD_PS) * 1e-12
    stop = (FIRST_WORD_PS + WORDS * WORD_PS) * 1e-12
    window = (time >= start) & (time <= stop)
    threshold = float(numpy.mean(table["v(vref)"][window]))
    opening = eye(time, table["v(rx_dq)"], threshold, UI_PS * 1e-12, 0.0, start, stop)

    # Strobe against the pads and the DQ eye at the slicer input, with the code applied
    td = strobe_delay(time, table["v(rx_dqs_t)"] - table["v(rx_dqs_c)"], table["v(clk0)"], vdd,
                      (LAUNCH_PS + MARKER_WORD * WORD_PS) * 1e-12, start, stop)
    offset = sampling_offset(time, table["v(slicer_in)"] - table["v(vref)"], table["v(clk0)"],
                             table["v(clkb0)"], vdd, start, stop)
    skew = transmit_skew(time, table["v(tx_dq)"], table["v(tx_dqs_t)"], start, stop)

    # Energy over the sent words as they leave the transmit pad, from the rising edge into the
    # first word, whose first bit is a one after a word of zeros
    pad = table["v(tx_dq)"]
    begin = first_edge_after(time, pad, (pad[window].max() + pad[window].min()) / 2, FIRST_WORD_PS * 1e-12)
    end = begin + WORDS * WORD_PS * 1e-12
    supplies = [(time, vdd, -table[f"i(v{name})"], share) for name, share in SUPPLIES.items()]
    energy = energy_per_bit_pj(supplies, begin, end, WORDS * 8)

    return {"bit_errors": result["bit_errors"], "bits_compared": result["bits_compared"],
            "latency_bits": result["latency_bits"], "words_received": len(received),
            "eye_height_mv": opening["height_v"] * 1e3, "eye_width_ui": opening["width_s"] / (UI_PS * 1e-12),
            "eye_threshold_v": threshold, "energy_pj_per_bit": energy,
            "tx_latency_ps": (begin - FIRST_WORD_PS * 1e-12) * 1e12,
            "td_ps": td["mean_s"] * 1e12, "td_spread_ps": td["spread_s"] * 1e12,
            "sampling_offset_ps": offset["mean_s"] * 1e12,
            "sampling_offset_rise_ps": offset["rise_s"] * 1e12,
            "sampling_offset_fall_ps": offset["fall_s"] * 1e12,
            "tx_dqs_minus_dq_ps": skew * 1e12}


# Strobe timing

class TimingError(ValueError):
    pass


def check_trace(time, *traces):
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise TimingError("time must be a one-dimensional trace of two points or more")
    if not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) <= 0):
        raise TimingError("time must rise through finite values")
    checked = []
    for trace in traces:
        trace = numpy.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise TimingError("every trace must have one value for each time point")
        if not numpy.all(numpy.isfinite(trace)):
            raise TimingError("a trace holds a value that is not a number")
        checked.append(trace)
    return time, checked


def rising_edges(time, volts, threshold):
    """Rising crossings of threshold, interpolated between samples."""
    below, above = volts[:-1] < threshold, volts[1:] >= threshold
    index = numpy.nonzero(below & above)[0]
    return time[index] + (threshold - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def marked_edge(edges, after_s, name):
    """Index of the first rising edge after a gap of more than 1.5 periods, the gap starting after after_s."""
    if len(edges) < 4:
        raise TimingError(f"{name}: {len(edges)} rising edges, too few to time")
    spacing = numpy.diff(edges)
    period = numpy.median(spacing)
    found = numpy.nonzero((spacing > 1.5 * period) & (edges[:-1] >= after_s))[0]
    if not len(found):
        raise TimingError(f"{name}: no marked edge after {after_s * 1e9:.3f} ns")
    return int(found[0]) + 1, period


def steady(edges, period, name):
    """Check that edges follow one a period, with no runt and no lost edge."""
    spacing = numpy.diff(edges)
    if len(spacing) and (spacing.min() < 0.5 * period or spacing.max() > 1.5 * period):
        raise TimingError(f"{name}: edges {spacing.min() * 1e12:.0f} to {spacing.max() * 1e12:.0f} ps apart "
                          f"against a {period * 1e12:.0f} ps period")


def strobe_delay(time, pad_differential, clock, vdd, marker_after_s, start_s, stop_s):
    """Receive-pad strobe crossing to the slicer clock edge that it makes, averaged over a window.

    The delay line may hold more than a period, so the strobe carries one marked edge, the
    first after a long low. The marked edges at the pads and at the clock pair up, and so do
    the edges that follow them one for one.
    """
    time, (pad_differential, clock) = check_trace(time, pad_differential, clock)
    pads = rising_edges(time, pad_differential, 0.0)
    clocks = rising_edges(time, clock, vdd / 2)
    first_pad, period = marked_edge(pads, marker_after_s, "receive pads")
    first_clock, _ = marked_edge(clocks, pads[first_pad - 1], "slicer clock")
    if clocks[first_clock] <= pads[first_pad]:
        raise TimingError("the marked clock edge comes before the marked pad edge")

    count = min(len(pads) - first_pad, len(clocks) - first_clock)
    pads = pads[first_pad:first_pad + count]
    clocks = clocks[first_clock:first_clock + count]
    steady(pads, period, "receive pads")
    steady(clocks, period, "slicer clock")
    window = (pads >= start_s) & (pads <= stop_s)
    if window.sum() < 4:
        raise TimingError(f"{int(window.sum())} timed strobe edges in the window, too few")
    delays = clocks[window] - pads[window]
    return {"mean_s": float(delays.mean()), "spread_s": float(delays.max() - delays.min()), "edges": int(window.sum())}


def first_edge_after(time, volts, threshold, after_s):
    edges = rising_edges(time, volts, threshold)
    edges = edges[edges > after_s]
    if not len(edges):
        raise TimingError(f"no rising crossing of {threshold:.3f} V after {after_s * 1e9:.3f} ns")
    return float(edges[0])


def transmit_skew(time, dq, dqs, start_s, stop_s, ui_s=UI_PS * 1e-12):
    """Mean time from each DQ pad crossing to the nearest DQS_t crossing, at the middle of the DQ swing.

    DQS toggles every UI, so each DQ crossing has exactly one DQS crossing within half a UI.
    """
    time, (dq, dqs) = check_trace(time, dq, dqs)
    window = (time >= start_s) & (time <= stop_s)
    if not window.any():
        raise TimingError("the window holds no sample")
    level = (dq[window].max() + dq[window].min()) / 2
    data = eye_crossings(time, dq, level)
    strobe = eye_crossings(time, dqs, level)
    data = data[(data >= start_s) & (data <= stop_s)]
    if len(data) < 4 or len(strobe) < 4:
        raise TimingError(f"{len(data)} DQ and {len(strobe)} DQS crossings, too few to time")
    nearest = strobe[numpy.clip(numpy.searchsorted(strobe, data), 1, len(strobe) - 1) - 1]
    later = strobe[numpy.clip(numpy.searchsorted(strobe, data), 0, len(strobe) - 1)]
    skews = numpy.where(numpy.abs(later - data) < numpy.abs(nearest - data), later - data, nearest - data)
    if numpy.abs(skews).max() > ui_s / 2:
        raise TimingError("a DQ crossing has no DQS crossing within half a UI")
    return float(skews.mean())


def sampling_offset(time, difference, clock, clock_b, vdd, start_s, stop_s, ui_s=UI_PS * 1e-12):
    """Slicer clock edges against the middle of the DQ eye at the slicer input, positive when late.

    difference is the slicer input less Vref. Both clocks' rising edges in the window are
    folded on the UI and measured from the eye centre; the result is their mean.
    """
    time, (difference, clock, clock_b) = check_trace(time, difference, clock, clock_b)
    try:
        centre = eye(time, difference, 0.0, ui_s, 0.0, start_s, stop_s)["centre_s"]
    except ValueError as error:
        raise TimingError(f"no DQ eye at the slicer input: {error}") from None

    def offsets(trace, name):
        edges = rising_edges(time, trace, vdd / 2)
        edges = edges[(edges >= start_s) & (edges <= stop_s)]
        if len(edges) < 4:
            raise TimingError(f"{name}: {len(edges)} rising edges in the window, too few")
        folded = numpy.mod(edges - centre, ui_s)
        return numpy.where(folded >= ui_s / 2, folded - ui_s, folded)

    rise, fall = offsets(clock, "clk0"), offsets(clock_b, "clkb0")
    both = numpy.concatenate([rise, fall])
    if both.max() - both.min() > ui_s / 2:
        raise TimingError("the clock edges spread over more than half a UI around the eye centre")
    return {"mean_s": float(both.mean()), "rise_s": float(rise.mean()), "fall_s": float(fall.mean())}
