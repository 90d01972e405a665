# Whole transistor lane

import numpy

from . import spice
from .bits import compare, prbs7, sample_words, words_of
from .energy import energy_per_bit_pj
from .eye import eye

UI_PS = 500
WORD_PS = 8 * UI_PS
EDGE_PS = 60
SOURCE_OHM = 100
LAUNCH_PS = 200
DATA_SEED = 0x7F
AGGRESSOR_SEED = 0x35
LOAD_PS = 1000
RESET_RELEASE_PS = 8000
FIRST_WORD_PS = 10000
WORDS = 24
TAIL_WORDS = 3

# Largest time step; edges are resolved by the truncation-error control below it
STEP_PS = 20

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
    lines += ["rtie_en en vdd_dq_tx 1", "rtie_en_rx en_rx vdd_dq_rx 1"]

    # DQ transmitter
    data = " ".join(f"dq_d{bit}" for bit in reversed(range(8)))
    lines += [f"xser_dq {data} clk250 clk500 clk1g dq_q dq_qb vdd_dq_tx 0 tx_serializer",
              f"cwire_dq_qb dq_qb 0 2f",
              f"xdrv_dq dq_q en {bus('cpu')} {bus('cpd')} tx_dq vdd_dq_tx vddq_dq_tx 0 tx_driver",
              "xpad_tx_dq tx_dq vddq_dq_tx 0 pad_esd"]

    # DQS transmitter sending 1010
    lines += [f"rtie_dqs_d{bit} dqs_d{bit} {'vdd_dqs_tx' if bit % 2 == 0 else 0} 1" for bit in range(8)]
    strobe = " ".join(f"dqs_d{bit}" for bit in reversed(range(8)))
    lines += [f"xser_dqs {strobe} clk250 clk500 clk1g dqs_q dqs_qb vdd_dqs_tx 0 tx_serializer",
              f"xdrv_dqs_t dqs_q en {bus('cpu')} {bus('cpd')} tx_dqs_t vdd_dqs_tx vddq_dqs_tx 0 tx_driver",
              f"xdrv_dqs_c dqs_qb en {bus('cpu')} {bus('cpd')} tx_dqs_c vdd_dqs_tx vddq_dqs_tx 0 tx_driver",
              "xpad_tx_dqs_t tx_dqs_t vddq_dqs_tx 0 pad_esd",
              "xpad_tx_dqs_c tx_dqs_c vddq_dqs_tx 0 pad_esd"]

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

    # Code load, as the logic gives it
    lines += source("load", [0, 1, 0], LOAD_PS, 1000)
    return lines


def receiver(codes):
    """Vref, input switch, both slicers and the deserializer."""
    lines = tie("vref", codes["vref_code"], 6, "vdd_dq_rx") + tie("trim", codes["trim_code"], 6, "vdd_dq_rx")
    lines += ["rtie_cal cal 0 1",
              f"xvref {bus('vref')} vref vdd_dq_rx vddq_dq_rx 0 rx_vref_dac",
              "xswitch rx_dq vref cal slicer_in vdd_dq_rx 0 rx_input_switch",
              f"xslicer_rise slicer_in vref clk0 {bus('trim')} d_rise d_rise_b vdd_dq_rx 0 rx_slicer",
              f"xslicer_fall slicer_in vref clkb0 {bus('trim')} d_fall d_fall_b vdd_dq_rx 0 rx_slicer",
              "xdeser d_rise d_fall clk0 clkb0 rst " + " ".join(f"q{bit}" for bit in range(8))
              + " word_clk vdd_dq_rx 0 rx_deserializer"]
    lines += source("rst", [1, 0], 0, RESET_RELEASE_PS)
    return lines


def transient(name, title, codes, lines, probes, stop_ps):
    """Run a lane deck and return its table of probes.

    Where ngspice finds no operating point, the deck is run again from power-up: the operating
    point is taken with only the DQ receiver's supplies on, so Vref is settled, and the other
    supplies ramp up from 0 V at the start of the transient.
    """
    def body(ramp):
        deck = front_end(codes, ramp) + receiver(codes) + lines
        return "\n".join(deck) + f"""
.options klu
.control
save {' '.join(probes)}
tran {STEP_PS}p {stop_ps}p
set wr_singlescale
set wr_vecnames
wrdata table.txt {' '.join(probes)}
echo run_done = 1
quit
.endc
"""
    try:
        result = spice.simulate(name, title, body(False), need=["run_done"])
    except spice.SimulationError:
        log = spice.run_folder() / name / "run.log"
        if not log.exists() or "operating point could not be simulated" not in log.read_text():
            raise
        print(f"lane: no operating point for {name}, so it is run again from power-up", flush=True)
        result = spice.simulate(f"{name}_power_up", title + ", from power-up", body(True), need=["run_done"])
    return spice.read_table(result["_folder"] / "table.txt")


def run(codes, tx_latency_ps, name="lane"):
    """Simulate the lane with PRBS7 and return its errors, eye and energy."""
    sent_bits = prbs7(WORDS * 8, seed=DATA_SEED)
    words = [[0] * 8] + words_of(sent_bits)
    first_ps = FIRST_WORD_PS - WORD_PS
    stop_ps = FIRST_WORD_PS + (WORDS + TAIL_WORDS) * WORD_PS

    lines = []
    for bit in range(8):
        lines += source(f"dq_d{bit}", [word[bit] for word in words], first_ps + LAUNCH_PS, WORD_PS)
    probes = ["v(rx_dq)", "v(vref)", "v(word_clk)"] + [f"v(q{bit})" for bit in range(8)]
    probes += [f"i(v{supply})" for supply in SUPPLIES]
    table = transient(name, "NEWEL lane, PRBS7 at 2 Gb/s", codes, lines, probes, stop_ps)
    return analyse(table, sent_bits, tx_latency_ps)


def analyse(table, sent_bits, tx_latency_ps):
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

    # Energy over the 24 words, shifted by the transmit latency
    begin = (FIRST_WORD_PS + tx_latency_ps) * 1e-12
    end = begin + WORDS * WORD_PS * 1e-12
    supplies = [(time, vdd, -table[f"i(v{name})"], share) for name, share in SUPPLIES.items()]
    energy = energy_per_bit_pj(supplies, begin, end, WORDS * 8)

    return {"bit_errors": result["bit_errors"], "bits_compared": result["bits_compared"],
            "latency_bits": result["latency_bits"], "words_received": len(received),
            "eye_height_mv": opening["height_v"] * 1e3, "eye_width_ui": opening["width_s"] / (UI_PS * 1e-12),
            "eye_threshold_v": threshold, "energy_pj_per_bit": energy}


def first_rise(time, volts, threshold, after_s):
    """The first rising crossing of threshold after after_s."""
    above = volts >= threshold
    index = numpy.nonzero(~above[:-1] & above[1:] & (time[1:] > after_s))[0]
    if len(index) == 0:
        raise spice.SimulationError(f"no rising crossing of {threshold:.3f} V after {after_s * 1e9:.3f} ns")
    i = index[0]
    return float(time[i] + (threshold - volts[i]) * (time[i + 1] - time[i]) / (volts[i + 1] - volts[i]))


def path_delays(codes, name="path_delays"):
    """DQ and DQS path delays through the lane at delay code 0, and their skew at the slicers.

    DQ sends a word of zeros, then 1010 like DQS, so the first DQ rising edge marks one
    transmit instant on both. Each stage is read as the first rising edge after the last.
    """
    probe_codes = dict(codes, dqs_code=0)
    words = [[0] * 8] + [[1, 0] * 4] * 4
    first_ps = FIRST_WORD_PS - WORD_PS
    stop_ps = FIRST_WORD_PS + 4 * WORD_PS
    lines = []
    for bit in range(8):
        lines += source(f"dq_d{bit}", [word[bit] for word in words], first_ps + LAUNCH_PS, WORD_PS)
    probes = ["v(tx_dq)", "v(tx_dqs_t)", "v(rx_dqs_t)", "v(rx_dqs_c)", "v(slicer_in)", "v(vref)",
              "v(strobe)", "v(strobe_delayed)", "v(clk0)"]
    table = transient(name, "NEWEL lane path delays at delay code 0", probe_codes, lines, probes, stop_ps)
    time = table["time"]
    vdd = spice.corner()["vdd"]

    # DQ: transmit pad to slicer input at Vref
    after = FIRST_WORD_PS * 1e-12 - 100e-12
    pad_mid = (table["v(tx_dq)"].max() + table["v(tx_dq)"].min()) / 2
    dq_tx = first_rise(time, table["v(tx_dq)"], pad_mid, after)
    vref = float(numpy.mean(table["v(vref)"][time > after]))
    dq_in = first_rise(time, table["v(slicer_in)"], vref, dq_tx)

    # DQS: transmit pad, receive pads, receiver, delay line, tree
    dqs_tx = first_rise(time, table["v(tx_dqs_t)"], pad_mid, dq_tx - 100e-12)
    # The strobe toggles from the start, so its receive edge is looked for one DQ flight later
    dqs_rx = first_rise(time, table["v(rx_dqs_t)"] - table["v(rx_dqs_c)"], 0.0, dqs_tx + (dq_in - dq_tx) - 250e-12)
    strobe = first_rise(time, table["v(strobe)"], vdd / 2, dqs_rx)
    delayed = first_rise(time, table["v(strobe_delayed)"], vdd / 2, strobe)
    clock = first_rise(time, table["v(clk0)"], vdd / 2, delayed)
    return {"dq_path_delay_ps": (dq_in - dq_tx) * 1e12, "dqs_path_delay_ps": (clock - dqs_tx) * 1e12,
            "dqs_pad_to_pad_ps": (dqs_rx - dqs_tx) * 1e12, "strobe_skew_ps": (clock - dq_in) * 1e12}


def dqs_code(delays_ps, strobe_skew_ps):
    """The delay code that puts the strobe in the middle of the DQ bit at the slicers.

    The added delay must be UI/2 less the skew, plus any whole UI; of the choices inside
    the line's range the one nearest mid-range is taken.
    """
    added = [delay - delays_ps[0] for delay in delays_ps]
    span = added[-1]
    base = (UI_PS / 2 - strobe_skew_ps) % UI_PS
    choices = [base + k * UI_PS for k in range(8) if base + k * UI_PS <= span]
    if not choices:
        raise ValueError(f"the delay line's range of {span:.0f} ps holds no centre")
    target = min(choices, key=lambda choice: abs(choice - span / 2))
    code = min(range(len(added)), key=lambda index: abs(added[index] - target))
    return code, target
