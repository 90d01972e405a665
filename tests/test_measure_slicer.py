# Slicer measurement tests

import re
import subprocess
from pathlib import Path

import pytest

from newel import measure_slicer
from newel.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def control_blocks():
    """Every control block that the slicer decks and the mismatch bench carry."""
    yield "search", measure_slicer.search_lines(-0.01, 0.01, 4)
    yield "table", measure_slicer.table_lines(1.8)
    yield "trim search", measure_slicer.trim_search_lines()
    yield "aperture", measure_slicer.aperture_control(1.8)
    yield "decision", measure_slicer.decision_control(1.8)
    text = (ROOT / "benches" / "slicer.sp").read_text()
    yield "slicer bench", text.split(".control", 1)[1].split(".endc", 1)[0].splitlines()


def test_control_lines_hold_no_redirection():
    print("slicer: no > or < in a control line, where ngspice reads them as redirection")
    for name, lines in control_blocks():
        for line in lines:
            if line.strip().startswith(("*", "echo", "meas")):
                continue
            assert not re.search(r"[<>]", line), f"{name}: {line}"


def test_noise_of_a_known_pair():
    print("slicer: 1 mS over 100 ps at 300 K gives 0.407 mV, and four times the gm half that")
    base = measure_slicer.integration_noise_mv(1e-3, 100e-12, 300.0)
    assert base == pytest.approx(0.4070, abs=1e-3)
    assert measure_slicer.integration_noise_mv(4e-3, 100e-12, 300.0) == pytest.approx(base / 2)
    assert measure_slicer.integration_noise_mv(1e-3, 400e-12, 300.0) == pytest.approx(base / 2)


def test_noise_needs_positive_inputs():
    with pytest.raises(SimulationError):
        measure_slicer.integration_noise_mv(-1e-3, 100e-12, 300.0)
    with pytest.raises(SimulationError):
        measure_slicer.integration_noise_mv(1e-3, 0.0, 300.0)


def test_table_searches_every_code():
    print("slicer: the table deck prints a threshold and an edge flag for each of 64 codes")
    text = "\n".join(measure_slicer.table_lines(1.8))
    for code in range(64):
        assert f'echo "threshold_{code} = $&millivolts"' in text
        assert f'echo "edge_{code} = $&edge"' in text


def test_code_set_bits():
    print("slicer: code 37 sets trim bits 0, 2 and 5")
    lines = measure_slicer.set_code(37, 1.8)
    high = [k for k, line in enumerate(lines) if line.endswith("= 1.8")]
    assert high == [0, 2, 5]


def test_clock_gate_area_is_read_from_the_slicer():
    assert measure_slicer.clock_gate_area() > 1.0


def run_search(threshold_mv, tmp_path):
    """The bisection of the slicer decks around a behavioural decision with a known threshold,
    with the trim lines tied to code 37 for the read-back."""
    vdd = 1.8
    lines = ["* search check", "vvdd vdd 0 1.8",
             "vbase base 0 1.2",
             "vpattern inp_source base pwl(0 -0.05 0.55n -0.05 0.65n 0 1.55n 0 1.65n 0.05 2.55n 0.05 "
             "2.65n 0 3.6n 0)",
             "rinp inp_source inp 100", "vinn inn 0 1.2", "cin inp 0 1f",
             f"bdecide q 0 v = v(inp) - v(inn) > {threshold_mv / 1000} ? {vdd} : 0",
             "rq q 0 1meg"]
    lines += [f"vtrim{k} trim{k} 0 {vdd if (37 >> k) & 1 else 0}" for k in range(6)]
    lines += [".control"]
    lines += [line for line in measure_slicer.control_start()]
    lines += measure_slicer.search_lines(-0.02, 0.02, 10)
    lines += ["let millivolts = 1000 * threshold", 'echo "found = $&millivolts"', 'echo "edge = $&edge"',
              'echo "code = $&code_read"', "quit", ".endc", ".end"]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^found = (\S+)", result.stdout, re.MULTILINE)
    edge = re.search(r"^edge = (\S+)", result.stdout, re.MULTILINE)
    code = re.search(r"^code = (\S+)", result.stdout, re.MULTILINE)
    assert found and edge and code, result.stdout[-2000:]
    assert "rror" not in result.stdout + result.stderr, result.stdout[-2000:]
    assert float(code.group(1)) == 37
    return float(found.group(1)), float(edge.group(1))


def test_search_finds_a_known_threshold(tmp_path):
    print("slicer: the search finds +3.7 mV and -3.7 mV within its 0.04 mV resolution")
    for threshold in (3.7, -3.7):
        found, edge = run_search(threshold, tmp_path)
        assert found == pytest.approx(threshold, abs=0.05)
        assert edge == 0


def test_search_flags_a_threshold_outside_its_bracket(tmp_path):
    print("slicer: a threshold of 30 mV outside a +-20 mV bracket sets the edge flag")
    _, edge = run_search(30.0, tmp_path)
    assert edge == 1


def test_lane_vref_is_the_middle_of_the_pod_levels():
    print("slicer: 34 ohm into 48 ohm at 1.8 V puts the low level at 0.746 V and Vref at 1.273 V")
    assert measure_slicer.lane_vref(1.8) == pytest.approx(1.2732, abs=1e-4)
    assert measure_slicer.lane_vref(1.71) == pytest.approx(1.2732 * 1.71 / 1.8, abs=1e-4)
