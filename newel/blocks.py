# Block measurements at one corner

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import lane, parameters, spice

LOGIC_BENCH = spice.ROOT / "benches" / "logic.py"
MODEL_COMMAND = spice.ROOT / "build" / "model" / "newel_model"

# Byte-bench lines and the lane's names for the codes
CODE_LINES = {"code_pullup": ("driver_code_pu", 6), "code_pulldown": ("driver_code_pd", 6),
              "code_odt": ("odt_code", 6), "code_vref": ("vref_code", 6),
              "code_trim_rise": ("trim_rise_code", 6), "code_trim_fall": ("trim_fall_code", 6),
              "code_dqs": ("dqs_code", 7)}
TRAINING_LINES = ["full_training_clocks", "wakeup_training_clocks", "trainings_in_error",
                  "code_dqs_full", "code_dqs_wakeup", "td_full_ps", "td_wakeup_ps"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LogicBenchMissing(RuntimeError):
    pass


class ModelMissing(RuntimeError):
    pass


def say(text):
    print(f"blocks: {text}", flush=True)


# Measurement groups, each on its own block code

def group_channel(reduced):
    from . import measure_channel
    return measure_channel.channel_loss()


def group_transmitter(reduced):
    from . import measure_tx
    figures = measure_tx.driver_calibration()
    if not reduced:
        figures.update(measure_tx.serializer_check(figures))
        figures.update(measure_tx.zq_comparator())
    figures.update(measure_tx.parameters_tx())

    # The lane loads the DQ serializer's complement output with a driver, as on the strobe
    edges = measure_tx.driver_edges(figures["driver_code_pu"], figures["driver_code_pd"], complement_load="driver")
    figures["tx_dqs_minus_dq_ps"] = edges["tx_dqs_minus_dq_ps"]
    return figures


def group_receiver(reduced):
    from . import measure_rx
    figures = {}
    if not reduced:
        figures.update(measure_rx.odt_calibration())
        figures.update({key: value for key, value in measure_rx.vref_dac().items() if not callable(value)})
        figures.update(measure_rx.input_switch())
    figures.update(measure_rx.parameters_rx())
    return figures


def group_slicer(reduced):
    from . import measure_slicer
    figures = {}
    if not reduced:
        figures.update(measure_slicer.slicer_trim())
        figures.update(measure_slicer.deserializer_check())

    # Slicer parameters at the lane's Vref, the middle of the POD levels of a 34 ohm driver into 48 ohm
    vdd = spice.corner()["vdd"]
    figures["slicer_vref_v"] = (vdd * 34 / (34 + 48) + vdd) / 2
    figures.update(measure_slicer.parameters_slicer(figures["slicer_vref_v"]))
    return figures


def group_strobe(reduced):
    from . import measure_dqs
    figures = measure_dqs.strobe_path_delays(spice.jobs())
    short = measure_dqs.delay_line_reduced(spice.jobs())
    if reduced:
        figures.update(measure_dqs.expand_reduced(short))
    else:
        full = measure_dqs.delay_line_table(spice.jobs())
        figures.update(full)
        figures["dqs_reduced_error_ps"] = measure_dqs.reduced_error_ps(full, short)
        figures["dqs_duty_stack_ps"] = measure_dqs.duty_stack_ps(full, figures)
        figures["dqs_code_zero_path_ps"] = measure_dqs.code_zero_path_ps(full, figures)
    return figures


GROUPS = [group_strobe, group_slicer, group_transmitter, group_receiver, group_channel]


def measure(reduced=False):
    """Every block at the corner, full (the blocks bench) or as the model and lane need it."""
    corner = spice.corner()
    kind = "reduced description" if reduced else "full tables"
    say(f"corner {corner['name']}, {corner['vdd']} V, {corner['temp']:g} C, {kind}, {spice.jobs()} simulations at once")
    with ThreadPoolExecutor(len(GROUPS)) as pool:
        futures = [pool.submit(group, reduced) for group in GROUPS]
        figures = {}
        for future in futures:
            figures.update(future.result())

    # Netlist of the delay line: its schematic until a layout is drawn
    figures["dqs_delay_line_extracted"] = spice.is_extracted("dqs_delay_line")
    say("delay line simulated from " + ("its extracted layout" if figures["dqs_delay_line_extracted"] else "its schematic"))
    figures.update(corner=corner["name"], vdd_v=corner["vdd"], temp_c=corner["temp"])
    return figures


def write_parameters(figures, reduced, path=None):
    path = path or parameters.run_path()
    corner = spice.corner()
    made = "the reduced description" if reduced else "the full tables"
    line = "extracted delay line" if figures["dqs_delay_line_extracted"] else "schematic delay line"
    comment = (f"Generated from {made} of the blocks at {corner['name']}, {corner['vdd']:g} V, "
               f"{corner['temp']:g} C, {line}")
    return parameters.write(path, figures, [comment])


# Codes

def read_figures(text):
    """name = number lines of a command's output; other lines are left alone."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise spice.SimulationError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    return figures


def training_codes(parameters_path, bench=None):
    """Pin 0's codes, and the clocks, strobe codes and Td of both trainings, from the logic trained on the model."""
    bench = bench or LOGIC_BENCH
    if not bench.exists():
        raise LogicBenchMissing(f"no byte bench at {bench}")
    result = subprocess.run([sys.executable, str(bench), "--train", str(parameters_path)],
                            cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise spice.SimulationError(f"the byte bench exited with {result.returncode}:\n{tail}")
    figures = read_figures(result.stdout)
    missing = [line for line in list(CODE_LINES) + TRAINING_LINES if line not in figures]
    if missing:
        raise spice.SimulationError("the byte bench printed no " + ", ".join(missing))
    codes = {}
    for line, (name, width) in CODE_LINES.items():
        value = figures[line]
        if value != int(value) or not 0 <= value < 2 ** width:
            raise spice.SimulationError(f"the byte bench gave {line} = {value:g}, not a {width}-bit code")
        codes[name] = int(value)
    return codes, training_figures(figures)


def training_figures(figures):
    """The clocks of both trainings, and Td at each training's strobe code with the codes' split."""
    training = {line: figures[line] for line in ("full_training_clocks", "wakeup_training_clocks",
                                                 "trainings_in_error")}
    strobe = {}
    for line in ("code_dqs_full", "code_dqs_wakeup"):
        value = figures[line]
        if value != int(value) or not 0 <= value < 128:
            raise spice.SimulationError(f"the byte bench gave {line} = {value:g}, not a 7-bit code")
        strobe[line] = int(value)
    for line in ("td_full_ps", "td_wakeup_ps"):
        if not 0 < figures[line] < 1e5:
            raise spice.SimulationError(f"the byte bench gave {line} = {figures[line]:g}, not a delay")

    # A training that ended in error has no trained code, so its Td rows get no figure
    if training["trainings_in_error"] != 0:
        say("a training ended in error, so Td at the trained codes is not reported")
        return training
    training.update(training_code_dqs_full=strobe["code_dqs_full"],
                    training_code_dqs_wakeup=strobe["code_dqs_wakeup"],
                    training_td_full_ps=figures["td_full_ps"], training_td_wakeup_ps=figures["td_wakeup_ps"],
                    training_code_split=abs(strobe["code_dqs_full"] - strobe["code_dqs_wakeup"]))
    return training


def own_codes(figures):
    """The bench's own searches on the transistor blocks, where no byte bench exists."""
    from . import measure_rx, measure_slicer
    if "odt_ohm" not in figures:
        figures.update(measure_rx.odt_calibration())
    if "slicer_trim_code" not in figures:
        figures.update(measure_slicer.slicer_trim())
    vdd = figures["vdd_v"]
    low = vdd * figures["driver_pulldown_ohm"] / (figures["driver_pulldown_ohm"] + figures["odt_ohm"])
    middle = (low + vdd) / 2
    vref = min(range(64), key=lambda code: abs(figures["vref_v"][code] - middle))
    skew = lane.strobe_skew_ps(figures)
    dqs, target = lane.dqs_code(figures["dqs_delay_rise_ps"], skew)
    say(f"own codes: Vref code {vref} for {middle:.3f} V, strobe skew {skew:.1f} ps at code 0, "
        f"{target:.1f} ps added by code {dqs}")
    trim = int(figures["slicer_trim_code"])
    return {"driver_code_pu": int(figures["driver_code_pu"]), "driver_code_pd": int(figures["driver_code_pd"]),
            "odt_code": int(figures["odt_code"]), "vref_code": vref, "trim_rise_code": trim,
            "trim_fall_code": trim, "dqs_code": dqs}


def codes_for(figures, parameters_path):
    """Codes from the logic where its byte bench exists, else from the bench's own searches."""
    try:
        codes, training = training_codes(parameters_path)
    except LogicBenchMissing as missing:
        say(f"{missing}, so the codes come from the bench's own searches")
        return own_codes(figures), {"codes_from_logic": 0}
    say(f"codes from the logic trained on the model: {codes}")
    return codes, dict(training, codes_from_logic=1)


def model_figures(parameters_path, codes, command=None):
    """The model's eye, Td, sampling offset and margin at the codes."""
    command = command or MODEL_COMMAND
    if not command.exists():
        raise ModelMissing(f"no model command at {command}")
    arguments = [str(command), str(parameters_path),
                 "--code-pullup", str(codes["driver_code_pu"]), "--code-pulldown", str(codes["driver_code_pd"]),
                 "--code-odt", str(codes["odt_code"]), "--code-vref", str(codes["vref_code"]),
                 "--code-dqs", str(codes["dqs_code"])]
    result = subprocess.run(arguments, cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise spice.SimulationError(f"the model exited with {result.returncode}:\n{tail}")
    figures = read_figures(result.stdout)
    names = ["model_eye_height_mv", "model_eye_width_ui", "model_td_ps", "model_sampling_offset_ps", "model_margin_ui"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError("the model printed no " + ", ".join(missing))
    return {name: value for name, value in figures.items() if name.startswith("model_")}


def report(figures):
    """Print figures as name = value, and the delay table as text."""
    rise, fall = figures.get("dqs_delay_rise_ps"), figures.get("dqs_delay_fall_ps")
    if rise is not None and fall is not None:
        say("code  rise_ps  fall_ps")
        for code, (up, down) in enumerate(zip(rise, fall)):
            say(f"{code:4d}  {up:7.1f}  {down:7.1f}")
    for name, value in sorted(figures.items()):
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}", flush=True)


def prepare(reduced):
    """Measure, write the model's parameters and find the codes; returns figures and codes."""
    figures = measure(reduced)
    path = write_parameters(figures, reduced)
    codes, extra = codes_for(figures, path)
    figures.update(extra)
    figures.update({name: value for name, value in codes.items()})
    return figures, codes, path


def main():
    try:
        figures, codes, path = prepare(reduced=False)
        try:
            figures.update(model_figures(path, codes))
        except ModelMissing as missing:
            say(f"{missing}, so the model's rows have no figure")
    except Exception as error:
        print(f"blocks: failed: {error}", file=sys.stderr, flush=True)
        return 1
    report(figures)
    return 0
