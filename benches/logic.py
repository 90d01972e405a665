# Logic bench

import argparse
import fcntl
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SETS = ROOT / "tests" / "cases" / "model"
CASE_SET = SETS / "tt.txt"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$")

RUN_FIGURES = (
    "full_run_start_ps", "full_run_end_ps", "full_run_centre_ps",
    "wakeup_run_start_ps", "wakeup_run_end_ps", "wakeup_run_centre_ps",
)
TRAINING_FIGURES = (
    "code_pullup", "code_pulldown", "code_odt", "code_vref", "code_trim_rise", "code_trim_fall",
    "code_dqs", "code_dqs_full", "code_dqs_wakeup", "td_full_ps", "td_wakeup_ps",
    *RUN_FIGURES, "full_training_clocks", "wakeup_training_clocks", "trainings_in_error",
)
CASE_FIGURES = TRAINING_FIGURES + ("failures",)
RESET_FIGURES = ("reset_unknowns", "reset_register_mismatches")


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic: {text}", flush=True)


def figures(text, names):
    """The named `name = integer` lines of a run's output, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = value
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if "=" in line and name in names and name not in found:
            raise BenchError(f"unreadable line: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure for " + ", ".join(missing))
    return {name: found[name] for name in names}


def run(command, cwd=None):
    say(" ".join(str(part) for part in command))
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        raise BenchError(f"{Path(str(command[0])).name} exited with {result.returncode}")
    return result.stdout


def model_source():
    source = Path(os.environ.get("NEWEL_MODEL_SOURCE", ROOT / "model"))
    if not (source / "newel_model.h").is_file():
        raise BenchError(f"no model sources in {source}")
    return source


def build():
    """The model library and the verilated byte bench, under build/logic."""
    # Corners that train at once share one build, so only one of them makes it
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return build_locked()


def build_locked():
    jobs = os.environ.get("NEWEL_JOBS", "1")
    source = model_source()
    library = BUILD / "model"
    run(["make", "-s", "-C", source, f"-j{jobs}", f"BUILD={library}", f"DECK={ROOT / 'benches' / 'channel.spice'}",
         str(library / "libnewel_model.a")])

    # Verilator's makefile does not follow the library, so a newer library forces the link
    bench = BUILD / "obj" / "newel_byte_bench"
    if bench.exists() and bench.stat().st_mtime < (library / "libnewel_model.a").stat().st_mtime:
        bench.unlink()
    run(["verilator", "--cc", "--exe", "--build", "-j", jobs, "-O2", "--top-module", "newel_byte",
         f"-I{ROOT / 'rtl'}", *RTL, ROOT / "tb" / "newel_byte_bench.cpp",
         "-CFLAGS", f"-O2 -std=c++17 -I{source}", "-LDFLAGS", str(library / "libnewel_model.a"),
         "--Mdir", BUILD / "obj", "-o", "newel_byte_bench"])
    return bench


def reset_test(rtl=RTL, folder=BUILD):
    """Unknown output bits and register mismatches after reset, in Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", "newel_byte_reset", *rtl, ROOT / "tb" / "newel_byte_reset.sv"])
    output = run(["vvp", "-n", image])
    sys.stdout.write("".join(line + "\n" for line in output.splitlines() if line.startswith("reset:")))
    return figures(output, RESET_FIGURES)


def run_edges(bench, sets):
    """Each committed set's chosen runs, full training and wake-up, in ps of Td from the model's table."""
    paths = sorted(Path(sets).glob("*.txt"))
    if not paths:
        raise BenchError(f"no parameter sets in {sets}")
    say("chosen runs on every committed set, Td at the first and last passing code and at the code chosen (model)")
    say(f"{'set':10} {'full training':>24} {'wake-up':>24}")
    for path in paths:
        found = figures(run([bench, path]), RUN_FIGURES + ("trainings_in_error",))
        columns = [f"{found[f'{training}_run_start_ps']:5d} to {found[f'{training}_run_end_ps']:5d}, "
                   f"{found[f'{training}_run_centre_ps']:5d}" for training in ("full", "wakeup")]
        say(f"{path.stem:10} {columns[0]:>24} {columns[1]:>24}"
            + ("" if found["trainings_in_error"] == 0 else f"  ({found['trainings_in_error']} in error)"))


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Byte logic around the lane model, and its reset test")
    parser.add_argument("--train", metavar="PARAMETERS",
                        help="print the codes and clocks of one full training and one wake-up on this set")
    parser.add_argument("--parameters", default=str(CASE_SET), help="the set that the cases run at")
    parser.add_argument("--sets", default=str(SETS), help="folder of the supply and temperature sets")
    parser.add_argument("--scan", metavar="FILE",
                        help="with --train, write the errors counted on each strobe code of the scans here")
    options = parser.parse_args(arguments)
    if options.scan and not options.train:
        parser.error("--scan needs --train")

    try:
        wanted = options.train or options.parameters
        if not Path(wanted).is_file():
            raise BenchError(f"no parameter set {wanted}")
        bench = build()
        if options.train:
            scan = ["--scan", Path(options.scan).resolve()] if options.scan else []
            output = run([bench, *scan, options.train])
            for name, value in figures(output, TRAINING_FIGURES).items():
                print(f"{name} = {value}")
            return 0

        say(f"byte cases on {options.parameters}")
        output = run([bench, "--cases", "--sets", options.sets, options.parameters])
        sys.stdout.write("".join(line + "\n" for line in output.splitlines() if line.startswith("logic:")))
        cases = figures(output, CASE_FIGURES)
        run_edges(bench, options.sets)
        say("reset test in Icarus")
        reset = reset_test()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1

    for name in TRAINING_FIGURES:
        print(f"{name} = {cases[name]}")
    print(f"failures = {cases['failures'] + reset['reset_register_mismatches']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    say(f"{child_cpu_seconds():.0f} CPU seconds in builds and runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
