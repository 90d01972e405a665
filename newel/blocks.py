# Block measurements at one corner

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import parameters, spice

LOGIC_BENCH = spice.ROOT / "benches" / "logic.py"
MODEL_COMMAND = spice.ROOT / "build" / "model" / "newel_model"
BYTE_BENCH = spice.ROOT / "build" / "logic" / "obj" / "newel_byte_bench"
CHANNEL_DECK = spice.ROOT / "benches" / "channel.spice"

# The byte bench brings its build up to date on every run, so it needs make and Verilator too
TOOLS = ["ngspice", "make", "verilator"]

# Byte-bench lines and the lane's names for the codes
CODE_LINES = {"code_pullup": ("driver_code_pu", 6), "code_pulldown": ("driver_code_pd", 6),
              "code_odt": ("odt_code", 6), "code_vref": ("vref_code", 6),
              "code_trim_rise": ("trim_rise_code", 6), "code_trim_fall": ("trim_fall_code", 6),
              "code_dqs": ("dqs_code", 7)}
RUN_LINES = ["full_run_start_ps", "full_run_end_ps", "full_run_centre_ps",
             "wakeup_run_start_ps", "wakeup_run_end_ps", "wakeup_run_centre_ps"]
TRAINING_LINES = ["full_training_clocks", "wakeup_training_clocks", "trainings_in_error",
                  "code_dqs_full", "code_dqs_wakeup", "td_full_ps", "td_wakeup_ps"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LogicBenchMissing(RuntimeError):
    pass


class ModelMissing(RuntimeError):
    pass


class SetUpMissing(RuntimeError):
    pass


def say(text):
    print(f"blocks: {text}", flush=True)


# Start checks

def missing_set_up(tools=None, files=None):
    """What the blocks and lane benches need and do not find, each as a plain sentence."""
    tools = TOOLS if tools is None else tools
    files = files or {"the model command": MODEL_COMMAND, "the byte bench build": BYTE_BENCH,
                      "the byte bench": LOGIC_BENCH, "the channel deck": CHANNEL_DECK}
    missing = [f"{tool} is not on the path" for tool in tools if shutil.which(tool) is None]
    for name, path in files.items():
        if not path.is_file():
            missing.append(f"{name} {path} is missing")
        elif path.suffix == "" and not os.access(path, os.X_OK):
            missing.append(f"{name} {path} cannot be run")
    return missing


def check_set_up(tools=None, files=None):
    """Stop before the first simulation when a tool or a build is missing."""
    missing = missing_set_up(tools, files)
    if missing:
        raise SetUpMissing("cannot start: " + "; ".join(missing) + " (make build builds the model and the byte bench)")
    say("ngspice, the model command, the byte bench and the channel deck are in place")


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

    # The receiver and tree decks run beside the line's
    with ThreadPoolExecutor(2) as pool:
        path = pool.submit(measure_dqs.strobe_path_delays, spice.jobs())
        line = pool.submit(measure_dqs.delay_line_reduced if reduced else measure_dqs.delay_line_table, spice.jobs())
        figures = path.result()
        line = line.result()
    if reduced:
        table = measure_dqs.expand_reduced(line)
        figures.update(table)
    else:
        # Take the lane's reduced description from the full table, whose every code is a settled edge
        table = line
        figures.update(table)
        figures["dqs_reduced_error_ps"] = measure_dqs.reduced_error_ps(table, measure_dqs.reduced_from_table(table))
        figures["dqs_duty_stack_ps"] = measure_dqs.duty_stack_ps(table, figures)

    # Code 0 is a settled edge of its own in both descriptions
    figures.update(measure_dqs.code_zero_path_figures(table, figures))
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
    # The chosen runs are reported when the bench prints them, all six or none
    runs = [line for line in RUN_LINES if line in figures]
    if runs and len(runs) != len(RUN_LINES):
        raise spice.SimulationError("the byte bench printed only " + ", ".join(runs) + " of the chosen runs")
    for line in ("td_full_ps", "td_wakeup_ps", *runs):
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
    if runs:
        training.update({f"training_{line}": figures[line] for line in runs})
        say("chosen runs in ps of Td, full training {:.0f} to {:.0f} centred at {:.0f}, "
            "wake-up {:.0f} to {:.0f} centred at {:.0f}".format(*(figures[line] for line in runs)))
    return training


def codes_for(parameters_path):
    """Pin 0's codes from the logic trained on the model."""
    codes, training = training_codes(parameters_path)
    say(f"codes from the logic trained on the model: {codes}")
    return codes, dict(training, codes_from_logic=1)


def model_figures(parameters_path, codes, command=None, impulse=None):
    """The model's eye, Td, sampling offset and margin at the codes, and its impulse file if asked for."""
    command = command or MODEL_COMMAND
    if not command.exists():
        raise ModelMissing(f"no model command at {command}")
    arguments = [str(command), str(parameters_path),
                 "--code-pullup", str(codes["driver_code_pu"]), "--code-pulldown", str(codes["driver_code_pd"]),
                 "--code-odt", str(codes["odt_code"]), "--code-vref", str(codes["vref_code"]),
                 "--code-dqs", str(codes["dqs_code"])]
    if impulse:
        arguments += ["--impulse", str(impulse)]
    result = subprocess.run(arguments, cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise spice.SimulationError(f"the model exited with {result.returncode}:\n{tail}")
    figures = read_figures(result.stdout)
    names = ["model_eye_height_mv", "model_eye_width_ui", "model_td_ps", "model_sampling_offset_ps", "model_margin_ui"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError("the model printed no " + ", ".join(missing))

    # Pass on what the margin assumes, which the model states beside it
    assumptions = [line for line in result.stdout.splitlines() if line.startswith("model: ") and ("assume" in line or "estimate" in line)]
    if not assumptions:
        raise spice.SimulationError("the model printed no assumptions beside its margin")
    for line in assumptions:
        say(line)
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
    check_set_up()
    figures = measure(reduced)
    path = write_parameters(figures, reduced)
    codes, extra = codes_for(path)
    figures.update(extra)

    # Keep the block search's own codes, at which the resistances were measured, beside the logic's
    for name in ("driver_code_pu", "driver_code_pd", "odt_code"):
        if name in figures:
            figures[f"search_{name}"] = figures[name]
    figures.update({name: value for name, value in codes.items()})
    return figures, codes, path


def main():
    try:
        figures, codes, path = prepare(reduced=False)
        figures.update(model_figures(path, codes))
    except Exception as error:
        print(f"blocks: failed: {error}", file=sys.stderr, flush=True)
        return 1
    report(figures)
    return 0
