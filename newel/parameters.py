# Model parameter file

import math
import os
from pathlib import Path

# Name and number of values of every line the model reads
COUNTS = {
    "corner": 1,
    "vdd_v": 1,
    "temp_c": 1,
    "pullup_leg_ohm": 64,
    "pulldown_leg_ohm": 64,
    "odt_leg_ohm": 64,
    "driver_legs": 1,
    "odt_legs": 1,
    "zq_reference_ohm": 1,
    "zq_offset_sigma_mv": 1,
    "driver_rise_ps": 1,
    "driver_fall_ps": 1,
    "pad_capacitance_ff": 1,
    "vref_v": 64,
    "slicer_trim_mv": 64,
    "slicer_offset_sigma_mv": 1,
    "slicer_aperture_ps": 1,
    "slicer_noise_mv": 1,
    "slicer_decision_ps": 1,
    "input_switch_ohm": 1,
    "input_switch_pad_ff": 1,
    "input_switch_vref_ohm": 1,
    "slicer_input_ff": 1,
    "dqs_delay_rise_ps": 128,
    "dqs_delay_fall_ps": 128,
    "dqs_receiver_ps": 1,
    "dqs_receiver_fall_ps": 1,
    "dqs_tree_ps": 1,
    "dqs_tree_complement_ps": 1,
    "tx_dqs_minus_dq_ps": 1,
    "tx_dqs_high_minus_low_ps": 1,
}

FILE_NAME = "model_parameters.txt"


class ParameterError(ValueError):
    pass


def say(text):
    print(f"parameters: {text}", flush=True)


def values_of(name, value):
    """The values of one line as a list of floats, checked for count and finiteness."""
    values = list(value) if hasattr(value, "__len__") and not isinstance(value, str) else [value]
    if len(values) != COUNTS[name]:
        raise ParameterError(f"{name}: {len(values)} values, {COUNTS[name]} expected")
    numbers = []
    for item in values:
        if isinstance(item, bool):
            raise ParameterError(f"{name}: {item!r} is not a number")
        try:
            number = float(item)
        except (TypeError, ValueError):
            raise ParameterError(f"{name}: {item!r} is not a number") from None
        if not math.isfinite(number):
            raise ParameterError(f"{name}: {item!r} is not a finite number")
        numbers.append(number)
    return numbers


def text(figures, comments=()):
    """The file's text, every name in order, after the comment lines."""
    missing = [name for name in COUNTS if name not in figures]
    if missing:
        raise ParameterError("no figure for " + ", ".join(missing))
    corner = str(figures["corner"]).strip()
    if not corner or len(corner.split()) != 1:
        raise ParameterError(f"corner: {figures['corner']!r} is not one word")
    lines = [f"# {line}" for line in comments]
    lines.append(f"corner = {corner}")
    for name in COUNTS:
        if name == "corner":
            continue
        lines.append(f"{name} = " + " ".join(f"{number:.6g}" for number in values_of(name, figures[name])))
    return "\n".join(lines) + "\n"


def write(path, figures, comments=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(figures, comments))
    say(f"wrote {path}")
    return path


def read(path):
    """Parameters from a file, with the checks the model's reader makes."""
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"no parameter file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or name not in COUNTS:
            raise ParameterError(f"{path}:{number}: not a parameter line: {line!r}")
        if name in figures:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        words = rest.split()
        figures[name] = " ".join(words) if name == "corner" else values_of(name, words)
        if name == "corner" and len(words) != 1:
            raise ParameterError(f"{path}:{number}: corner is one word")
    missing = [name for name in COUNTS if name not in figures]
    if missing:
        raise ParameterError(f"{path}: no line for " + ", ".join(missing))
    return {name: value if name == "corner" or COUNTS[name] > 1 else value[0] for name, value in figures.items()}


def run_path():
    """model_parameters.txt in the run folder."""
    base = os.environ.get("SIGNOFF_DIR") or os.environ.get("NEWEL_RUN_DIR")
    if not base:
        raise ParameterError("no run folder: SIGNOFF_DIR and NEWEL_RUN_DIR are both unset")
    return Path(base) / FILE_NAME


# Kit corner header

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {"nominal": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
          "low": ("low", "res_low__cap_low")}


def header_text(process, vdd, temp, rescap="nominal", kit_root=None):
    """A header that loads the kit at a process corner, supply and temperature.

    It has the lines of the corner set-up that the sign-off tool writes, so a parameter set
    made outside sign-off sees the same models.
    """
    if process not in PROCESSES:
        raise ParameterError(f"process {process!r} is none of {', '.join(PROCESSES)}")
    if rescap not in RESCAP:
        raise ParameterError(f"resistor and capacitor corner {rescap!r} is none of {', '.join(RESCAP)}")
    root = Path(kit_root or os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not (root / "continuous" / f"parameters_fet_{process}.spice").exists():
        raise ParameterError(f"no SKY130 models under {root}")
    level, rescap_file = RESCAP[rescap]
    lines = [f"* {process} {vdd:g} V {temp:g} C, resistors and capacitors {rescap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{process}.spice",
             f".include {root}/continuous/parameters_res_{level}.spice",
             f".include {root}/continuous/parameters_cap_{level}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/{rescap_file}.spice",
              f".include {root}/rescap/{rescap_file}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


# Parameter sets outside sign-off

def default_rescap(process):
    return {"ss": "high", "ff": "low"}.get(process, "nominal")


def make_set(process, vdd, temp, rescap, name, output=None):
    """Run the reduced block measurements at a corner of one's own and write its parameter set."""
    from . import blocks, spice

    folder = spice.ROOT / "build" / "params" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(process, vdd, temp, rescap))
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_CORNER=name, SIGNOFF_VDD=f"{vdd:g}",
                      SIGNOFF_TEMP=f"{temp:g}", NEWEL_RUN_DIR=str(folder))
    os.environ.pop("SIGNOFF_DIR", None)
    os.environ.pop("SIGNOFF_NETLIST", None)
    say(f"set {name}: {process} at {vdd:g} V and {temp:g} C, resistors and capacitors {rescap}")

    figures = blocks.measure(reduced=True)
    drawn = " ".join(sorted(spice.extracted_cells()))
    command = (f"make parameters CORNER={process} VDD={vdd:g} TEMP={temp:g} RESCAP={rescap} NAME={name}"
               + (f" EXTRACTED={os.environ['NEWEL_EXTRACTED']}" if drawn else ""))
    comments = [f"Generated by `{command}` (`make model-sets` writes every committed set); do not edit",
                f"{process} models, resistors and capacitors {rescap}, reduced description of the blocks, "
                + (f"{drawn} extracted from its layout" if figures["dqs_delay_line_extracted"] else "all schematics")]
    path = write(folder / FILE_NAME, figures, comments)
    if output:
        write(output, figures, comments)

    # Print the code-0 strobe path, which decides the earliest run that the trainings can centre on
    say(f"set {name}: code-0 strobe path {figures['dqs_code_zero_path_ps']:.1f} ps (receiver "
        f"{figures['dqs_code_zero_receiver_ps']:.1f}, line {figures['dqs_code_zero_line_ps']:.1f}, "
        f"tree {figures['dqs_code_zero_tree_ps']:.1f})")
    for key in ("dqs_code_zero_path_ps", "dqs_code_zero_receiver_ps", "dqs_code_zero_line_ps", "dqs_code_zero_tree_ps"):
        print(f"{key} = {figures[key]:.2f}", flush=True)
    return path


def main(arguments=None):
    import argparse

    parser = argparse.ArgumentParser(description="Write a model parameter set at a corner.")
    parser.add_argument("--process", required=True, choices=PROCESSES)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--rescap", choices=list(RESCAP))
    parser.add_argument("--name")
    parser.add_argument("--output", help="also write the set here, for example tests/cases/model/NAME.txt")
    options = parser.parse_args(arguments)
    try:
        make_set(options.process, options.vdd, options.temp, options.rescap or default_rescap(options.process),
                 options.name or options.process, options.output)
    except Exception as error:
        print(f"parameters: failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
