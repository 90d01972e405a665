#!/usr/bin/env python3
# DQ eye against the running strobe, channel ladder and model

import argparse
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from newel import channel, lane, parameters  # noqa: E402
from newel.bits import prbs7  # noqa: E402
from newel.eye import crossings, eye  # noqa: E402
from newel.spice import SimulationError, read_table, run_folder, simulate  # noqa: E402

UI_PS = 500.0
OFFSET_PS = 1000.0
BITS = 8 + 8 * lane.WORDS
FIRST_BIT = 16
AGGRESSOR_OHM = 34.0
AGGRESSOR_RAMP_PS = 60.0
PROBE = ROOT / "build" / "model" / "newel_model_probe"


def say(text):
    print(f"strobe_reference: {text}", flush=True)


def source_points(bits, rise_ps, fall_ps, high_v):
    """PWL points of a source whose linear edges are centred on the bit boundaries, from OFFSET_PS."""
    points = [(0.0, high_v if bits[0] else 0.0)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            ramp = rise_ps if bits[index] else fall_ps
            centre = index * UI_PS + OFFSET_PS
            points += [(centre - ramp / 2, high_v if bits[index - 1] else 0.0),
                       (centre + ramp / 2, high_v if bits[index] else 0.0)]
    return " ".join(f"{time:.3f}p {level:g}" for time, level in points)


def strobe_reference_s(seconds, differential, start_s, stop_s, ui_s=UI_PS * 1e-12):
    """Mean time of the strobe's differential crossings in the window, folded on the UI."""
    seconds = numpy.asarray(seconds, dtype=float)
    differential = numpy.asarray(differential, dtype=float)
    if seconds.shape != differential.shape or seconds.ndim != 1 or len(seconds) < 2:
        raise ValueError("time and strobe must be equal one-dimensional traces")
    if not (numpy.all(numpy.isfinite(seconds)) and numpy.all(numpy.isfinite(differential))):
        raise ValueError("a trace holds a value that is not a number")
    times = crossings(seconds, differential, 0.0)
    times = times[(times >= start_s) & (times <= stop_s)]
    if len(times) < 4:
        raise ValueError(f"{len(times)} strobe crossings in the window, too few")

    # Fold about the first crossing, so a phase near the end of the UI does not split in two
    folded = numpy.mod(times - times[0] + ui_s / 2, ui_s) - ui_s / 2
    if folded.max() - folded.min() > ui_s / 4:
        raise ValueError("the strobe crossings spread over more than a quarter UI")
    return float(times[0] + folded.mean())


def ladder_deck(figures, codes, with_switch):
    vdd = figures["vdd_v"]
    source_ohm = 0.5 * (figures["pullup_leg_ohm"][codes["pullup"]] + figures["pulldown_leg_ohm"][codes["pulldown"]])
    source_ohm /= figures["driver_legs"]
    odt_ohm = figures["odt_leg_ohm"][codes["odt"]] / figures["odt_legs"]
    rise_ps, fall_ps = figures["driver_rise_ps"] / 0.6, figures["driver_fall_ps"] / 0.6
    pad_f = figures["pad_capacitance_ff"] * 1e-15

    # Lane pattern, aggressor and running strobe, aligned as the model aligns them
    bits = [0] * 8 + prbs7(8 * lane.WORDS, seed=lane.DATA_SEED)
    aggressor = prbs7(BITS, seed=lane.AGGRESSOR_SEED)
    aggressor = [aggressor[0]] * 8 + aggressor[:BITS - 8]
    strobe = [index % 2 for index in range(BITS)]
    complement = [1 - bit for bit in strobe]
    sources = [("data", bits, "in_dq", source_ohm, rise_ps, fall_ps),
               ("aggressor", aggressor, "in_aggr", AGGRESSOR_OHM, AGGRESSOR_RAMP_PS, AGGRESSOR_RAMP_PS),
               ("strobe", strobe, "in_dqs_t", source_ohm, rise_ps, fall_ps),
               ("complement", complement, "in_dqs_c", source_ohm, rise_ps, fall_ps)]
    lines = [f".include {channel.DECK}", f"vvddq vddq 0 {vdd}"]
    for name, pattern, node, ohm, rise, fall in sources:
        lines += [f"v{name} {name} 0 pwl({source_points(pattern, rise, fall, vdd)})",
                  f"r{name} {name} {node} {ohm:.4f}"]

    # Pads at both ends, termination at the far end
    ends = ("in_dq", "in_aggr", "in_dqs_t", "in_dqs_c", "out_dq", "out_aggr", "out_dqs_t", "out_dqs_c")
    lines += [f"cpad_{end} {end} 0 {pad_f:g}" for end in ends]
    lines += [f"rodt_{end} {end} vddq {odt_ohm:.4f}" for end in ends[4:]]

    # Input switch and both slicers, as the model lumps them
    if with_switch:
        lines += [f"cswitch out_dq 0 {figures['input_switch_pad_ff'] * 1e-15:g}",
                  f"rswitch out_dq slicer_in {figures['input_switch_vref_ohm']:g}",
                  f"cslicer slicer_in 0 {figures['slicer_input_ff'] * 1e-15:g}"]
    else:
        lines.append("rswitch out_dq slicer_in 1m")
    lines.append("xchannel in_dq in_aggr in_dqs_t in_dqs_c out_dq out_aggr out_dqs_t out_dqs_c 0 channel")
    stop_ps = (BITS + 4) * UI_PS + OFFSET_PS
    return "\n".join(lines) + f"""
.control
save v(out_dq) v(slicer_in) v(out_dqs_t) v(out_dqs_c)
tran 2p {stop_ps:g}p 0 2p
set wr_singlescale
set wr_vecnames
wrdata table.txt v(out_dq) v(slicer_in) v(out_dqs_t) v(out_dqs_c)
echo "ladder_done = 1"
quit
.endc
"""


def model_centres(parameter_path, codes, threshold_v):
    """Model eye centres at the pad and the slicer input, from the bit start that the strobe sets."""
    if not PROBE.exists():
        raise SimulationError(f"no {PROBE}; build the model with make -C model")
    centres = {}
    for kind in ("pad-eye", "eye"):
        words = [str(PROBE), kind, str(parameter_path), str(channel.DECK),
                 str(codes["pullup"]), str(codes["pulldown"]), str(codes["odt"]), f"{threshold_v:.6f}"]
        result = subprocess.run(words, capture_output=True, text=True)
        if result.returncode != 0:
            raise SimulationError(f"model probe {kind} exited {result.returncode}: {result.stderr.strip()}")
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        centres[kind] = float(figures["centre_ps"])
    return centres["pad-eye"], centres["eye"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="DQ eye centre after the running strobe's crossing")
    parser.add_argument("parameters", help="model_parameters.txt of a corner")
    parser.add_argument("--codes", nargs=4, type=int, required=True, metavar=("PULLUP", "PULLDOWN", "ODT", "VREF"))
    parser.add_argument("--without-switch", action="store_true", help="leave the input switch and slicers off")
    arguments = parser.parse_args(argv)
    try:
        figures = parameters.read(arguments.parameters)
        codes = dict(zip(("pullup", "pulldown", "odt", "vref"), arguments.codes))
        for name, code in codes.items():
            if not 0 <= code < 64:
                raise ValueError(f"{name} code {code} is outside 0..63")
        threshold_v = figures["vref_v"][codes["vref"]]

        # Run the ladder
        say(f"ngspice transient of {BITS} bits through the channel ladder, corner {figures['corner']}, "
            f"switch load {'off' if arguments.without_switch else 'on'}")
        name = f"strobe_reference_{figures['corner']}" + ("_without_switch" if arguments.without_switch else "")
        deck = ladder_deck(figures, codes, not arguments.without_switch)
        result = simulate(name, "* DQ eye against the running strobe", deck, run_folder(), need=["ladder_done"],
                          models=False)
        table = read_table(result["_folder"] / "table.txt")

        # Time both eyes from the strobe crossings at the receive pads
        seconds = table["time"]
        ui_s = UI_PS * 1e-12
        start_s, stop_s = (OFFSET_PS + FIRST_BIT * UI_PS) * 1e-12, (OFFSET_PS + (BITS - 1) * UI_PS) * 1e-12
        reference_s = strobe_reference_s(seconds, table["v(out_dqs_t)"] - table["v(out_dqs_c)"], start_s, stop_s)
        pad = eye(seconds, table["v(out_dq)"], threshold_v, ui_s, reference_s, start_s, stop_s)
        slicer = eye(seconds, table["v(slicer_in)"], threshold_v, ui_s, reference_s, start_s, stop_s)
        print(f"ladder_pad_centre_ps = {pad['centre_s'] * 1e12:.1f}")
        print(f"ladder_slicer_centre_ps = {slicer['centre_s'] * 1e12:.1f}")

        # The model, which carries the switch load whenever the file does
        if not arguments.without_switch:
            model_pad, model_slicer = model_centres(arguments.parameters, codes, threshold_v)
            print(f"model_pad_centre_ps = {model_pad:.1f}")
            print(f"model_slicer_centre_ps = {model_slicer:.1f}")
    except (SimulationError, parameters.ParameterError, ValueError) as error:
        print(f"strobe_reference: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
