# Logic bench figures and reset test

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

OUTPUT = """logic: full training                      pass  734 clocks
code_pullup = 27
failures = 3
logic: listed miss: DR2 wake-up at tt, 1.71 V
reset_unknowns = 0
"""


def test_figures_read_each_named_line():
    found = logic.figures(OUTPUT, ("code_pullup", "failures", "reset_unknowns"))
    assert found == {"code_pullup": 27, "failures": 3, "reset_unknowns": 0}


def test_figures_keep_a_negative_value():
    assert logic.figures("failures = -1\n", ("failures",)) == {"failures": -1}


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="no figure for trainings_in_error"):
        logic.figures(OUTPUT, ("failures", "trainings_in_error"))


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.figures("failures = three\n", ("failures",))
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.figures("failures = 2.5\n", ("failures",))


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures("failures = 0\nfailures = 1\n", ("failures",))


def copy_rtl(folder, file_name, old, new):
    rtl = folder / "rtl"
    shutil.copytree(logic.ROOT / "rtl", rtl)
    path = rtl / file_name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return sorted(rtl.glob("*.sv"))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_reset_test_passes_the_logic(tmp_path):
    print("reset test on the logic as it is")
    assert logic.reset_test(folder=tmp_path) == {"reset_unknowns": 0, "reset_register_mismatches": 0}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_reset_test_counts_an_unreset_register(tmp_path):
    print("reset test with the FIFO entries left out of reset")
    rtl = copy_rtl(tmp_path, "newel_read_fifo.sv", "      entries       <= '0;\n", "")
    assert logic.reset_test(rtl, tmp_path / "build")["reset_unknowns"] > 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_reset_test_finds_a_wrong_reset_code(tmp_path):
    print("reset test with Vref reset to code 20")
    rtl = copy_rtl(tmp_path, "newel_registers.sv", "code_vref     <= 6'd21;", "code_vref     <= 6'd20;")
    found = logic.reset_test(rtl, tmp_path / "build")
    assert found["reset_register_mismatches"] == 2
    assert found["reset_unknowns"] == 0


@pytest.mark.skipif(shutil.which("g++") is None, reason="needs g++")
def test_byte_bench_measurements(tmp_path):
    print("byte bench measurements on known patterns")
    program = tmp_path / "measure_test"
    subprocess.run(["g++", "-std=c++17", "-O0", "-o", str(program),
                    str(logic.ROOT / "tb" / "newel_byte_measure_test.cpp")], check=True)
    result = subprocess.run([str(program)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "measure: 0 failed" in result.stdout
    assert result.stdout.count("measure: pass") == 25


def test_missing_parameter_set_fails(tmp_path, capsys):
    print("training on a set that does not exist")
    assert logic.main(["--train", str(tmp_path / "nokit.txt")]) == 1
    assert "no parameter set" in capsys.readouterr().err
    assert logic.main(["--parameters", str(tmp_path / "nokit.txt")]) == 1
