# Model parameter file tests

import pytest

from newel import parameters
from newel.parameters import COUNTS, ParameterError


def full_set():
    figures = {name: [float(index) for index in range(count)] if count > 1 else 1.5
               for name, count in COUNTS.items()}
    figures["corner"] = "tt"
    figures["vref_v"] = [1.08 + 0.0094 * code for code in range(64)]
    return figures


def test_round_trip_keeps_every_value(tmp_path):
    print("parameters: write and read back every line")
    path = parameters.write(tmp_path / "model_parameters.txt", full_set(), ["made by a test"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# made by a test"
    assert lines[1] == "corner = tt"
    back = parameters.read(path)
    assert back["corner"] == "tt"
    assert back["vref_v"][21] == pytest.approx(1.08 + 0.0094 * 21)
    assert back["dqs_delay_fall_ps"] == [float(index) for index in range(128)]
    assert back["driver_rise_ps"] == 1.5
    assert len(back) == len(COUNTS)


def test_missing_figure_fails(tmp_path):
    figures = full_set()
    del figures["slicer_noise_mv"]
    with pytest.raises(ParameterError, match="slicer_noise_mv"):
        parameters.write(tmp_path / "p.txt", figures)
    assert not (tmp_path / "p.txt").exists()


def test_wrong_count_and_garbage_fail(tmp_path):
    for name, value in (("vref_v", [1.0] * 63), ("dqs_delay_rise_ps", [1.0] * 129), ("vdd_v", [1.8, 1.8]),
                        ("temp_c", "hot"), ("pad_capacitance_ff", float("nan")), ("odt_legs", True)):
        figures = full_set()
        figures[name] = value
        with pytest.raises(ParameterError, match=name):
            parameters.text(figures)
    with pytest.raises(ParameterError):
        parameters.text(dict(full_set(), corner="two words"))


def test_reader_rejects_bad_files(tmp_path):
    good = parameters.text(full_set())
    cases = {"missing": good.replace("slicer_aperture_ps = 1.5\n", ""),
             "extra value": good.replace("vdd_v = 1.5", "vdd_v = 1.5 1.8"),
             "garbled": good.replace("temp_c = 1.5", "temp_c = 1.5x"),
             "unknown": good + "lane_speed = 2\n",
             "twice": good + "vdd_v = 1.8\n"}
    for label, text in cases.items():
        path = tmp_path / f"{label.replace(' ', '_')}.txt"
        path.write_text(text)
        with pytest.raises(ParameterError):
            parameters.read(path)
    with pytest.raises(ParameterError):
        parameters.read(tmp_path / "absent.txt")


def test_header_loads_the_corner(tmp_path):
    kit = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    kit.mkdir(parents=True)
    (kit / "parameters_fet_ss.spice").write_text("")
    text = parameters.header_text("ss", 1.89, 125, "high", kit_root=tmp_path)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.89" in text
    with pytest.raises(ParameterError):
        parameters.header_text("nokit", 1.8, 25, kit_root=tmp_path)
    with pytest.raises(ParameterError):
        parameters.header_text("ss", 1.8, 25, "medium", kit_root=tmp_path)
    with pytest.raises(ParameterError):
        parameters.header_text("tt", 1.8, 25, kit_root=tmp_path)


def test_numpy_values_are_numbers(tmp_path):
    import numpy

    figures = full_set()
    figures["vdd_v"] = numpy.float64(1.71)
    figures["vref_v"] = numpy.linspace(1.0, 1.6, 64)
    back = parameters.read(parameters.write(tmp_path / "p.txt", figures))
    assert back["vdd_v"] == pytest.approx(1.71) and back["vref_v"][63] == pytest.approx(1.6)
