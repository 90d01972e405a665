# Training trace plot tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "plot_training.py"
spec = importlib.util.spec_from_file_location("plot_training", SCRIPT)
plot_training = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_training)

# First scan passing from code 0, kept scan passing from 3 to 7 after a failing code 2, wake-up at
# fine codes 0 and 4
SCAN = """parameters tests/cases/model/tt.txt
first 0 0
first 1 0
first 2 0
full 0 0
full 1 0
full 2 5
full 3 0
full 4 0
full 5 0
full 6 0
full 7 0
full 8 9
full 9 16
full chosen 5 left 3 right 7
wake 0 4
wake 4 0
wake 8 12
wake chosen 6 left 3 right 7
"""


def write(folder, scan=SCAN, code_dqs=6):
    (folder / "scan.txt").write_text(scan)
    (folder / "bench.txt").write_text(f"code_vref = 27\ncode_dqs = {code_dqs}\ntrainings_in_error = 0\n")
    return ["--scan", str(folder / "scan.txt"), "--bench", str(folder / "bench.txt"),
            "--output", str(folder / "training.png")]


def test_reads_scans_and_chosen_codes(tmp_path):
    print("plot_training: a ten-code full scan and a three-code wake-up")
    write(tmp_path)
    parameters, scans, chosen = plot_training.read_scan(tmp_path / "scan.txt")
    assert parameters == "tests/cases/model/tt.txt"
    assert scans["full"][2] == (2, 5) and len(scans["full"]) == 10
    assert scans["first"] == [(0, 0), (1, 0), (2, 0)]
    assert scans["wake"] == [(0, 4), (4, 0), (8, 12)]
    assert chosen["full"] == (5, 3, 7) and chosen["wake"] == (6, 3, 7)


def test_writes_the_figure(tmp_path):
    print("plot_training: the figure from a written trace")
    arguments = write(tmp_path)
    assert plot_training.main(arguments) == 0
    assert (tmp_path / "training.png").stat().st_size > 1000


@pytest.mark.parametrize("scan", [
    SCAN.replace("full 4 0", "full 4 zero"),
    SCAN.replace("full 4 0", "full 4 3"),
    SCAN.replace("wake chosen 6 left 3 right 7\n", ""),
    SCAN.replace("parameters tests/cases/model/tt.txt\n", ""),
    SCAN.replace("full 1 0", "full 1 0\nfull 1 0"),
    SCAN.replace("wake 0 4", "first 3 0\nwake 0 4"),
    "",
])
def test_garbled_trace_fails(tmp_path, scan):
    print("plot_training: a garbled trace")
    write(tmp_path, scan)
    with pytest.raises(plot_training.TraceError):
        plot_training.read_scan(tmp_path / "scan.txt")
    assert plot_training.main(write(tmp_path, scan)) == 1
    assert not (tmp_path / "training.png").exists()


def test_code_dqs_from_neither_training_fails(tmp_path):
    print("plot_training: code_dqs that neither training chose")
    assert plot_training.main(write(tmp_path, code_dqs=40)) == 1


def test_missing_trace_fails(tmp_path):
    print("plot_training: no trace file")
    result = subprocess.run([sys.executable, str(SCRIPT), "--scan", str(tmp_path / "none.txt"),
                             "--bench", str(tmp_path / "none.txt"), "--output", str(tmp_path / "training.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "plot_training:" in result.stderr
    assert not (tmp_path / "training.png").exists()
