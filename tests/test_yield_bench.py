import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import yield_bench as bench  # noqa: E402


# CROSSINGS

def test_crossing_interpolates_a_ramp():
    time = np.linspace(0, 1e-9, 11)
    ramp = time * 1.8e9
    assert bench.crossing(time, ramp, 0.9, +1, 0, "ramp") == pytest.approx(0.5e-9)


def test_crossing_takes_the_direction_asked():
    time = np.linspace(0, 2e-9, 201)
    pulse = np.where(time < 1e-9, time * 1.8e9, (2e-9 - time) * 1.8e9)
    assert bench.crossing(time, pulse, 0.9, +1, 0, "pulse") == pytest.approx(0.5e-9, abs=1e-12)
    assert bench.crossing(time, pulse, 0.9, -1, 0, "pulse") == pytest.approx(1.5e-9, abs=1e-12)


def test_crossing_starts_after_start():
    time = np.linspace(0, 4e-9, 401)
    square = np.where((time % 2e-9) < 1e-9, 0.0, 1.8)
    assert bench.crossing(time, square, 0.9, +1, 1.5e-9, "square") == pytest.approx(3e-9, abs=1e-11)


def test_missing_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(bench.BenchError):
        bench.crossing(time, np.zeros_like(time), 0.9, +1, 0, "flat")


def test_last_crossing_picks_the_last_move():
    time = np.linspace(0, 3e-9, 301)
    wave = 0.9 + 0.5 * np.sin(2 * np.pi * time / 1e-9)
    assert bench.last_crossing(time, wave, 0.9, 0, 2.9e-9, "sine") == pytest.approx(2.5e-9, abs=1e-11)


# WORDLINE

def pulse():
    time = np.linspace(0, 2e-9, 2001)
    wordline = np.interp(time, [0, 0.4e-9, 0.6e-9, 1.0e-9, 1.2e-9, 2e-9], [0, 0, 1.8, 1.8, 0, 0])
    return time, wordline


def test_stretch_moves_the_fall_only():
    time, wordline = pulse()
    longer = bench.stretched_wordline(time, wordline, 0.3e-9)
    assert bench.crossing(time, longer, 0.9, +1, 0, "rise") == pytest.approx(0.5e-9, abs=2e-12)
    assert bench.crossing(time, longer, 0.9, -1, 0, "fall") == pytest.approx(1.4e-9, abs=2e-12)


def test_negative_stretch_shortens_the_pulse():
    time, wordline = pulse()
    shorter = bench.stretched_wordline(time, wordline, -0.2e-9)
    assert bench.crossing(time, shorter, 0.9, -1, 0, "fall") == pytest.approx(0.9e-9, abs=2e-12)
    assert shorter.max() == pytest.approx(1.8)


# FILES

def test_table_reads_pairs(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    scale, values = bench.read_table(path, 2)
    assert scale.tolist() == [0, 1]
    assert values.tolist() == [[1, 2], [3, 4]]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 2\n", "0 nan 0 1\n1 2 1 2\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "none.txt", 2)


# NETLIST

EXTRACTED = """.subckt column_slice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss
X0 sn sae bl vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 bl sae sn vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 snb sae blb vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15
X3 sn qen bl vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 sn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X8 snb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
"""


def test_every_isolation_finger_is_found(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(EXTRACTED)
    assert bench.isolation_devices(path) == ["xslice.x0.msky130_fd_pr__pfet_01v8", "xslice.x1.msky130_fd_pr__pfet_01v8"]


def test_schematic_isolation_device(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(".subckt column_slice bl blb\nxsa bl blb sn snb vlsa\n.ends\n")
    assert bench.isolation_devices(path) == ["xslice.xsa.xiso_sn.msky130_fd_pr__pfet_01v8"]


def test_no_isolation_device_fails(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(EXTRACTED.replace(" sae ", " qen "))
    with pytest.raises(bench.BenchError):
        bench.isolation_devices(path)


def test_wire_estimates_are_read():
    assert bench.wire_per_cell() == pytest.approx(6.4e-15 / 16)
    assert bench.wordline_wire() == pytest.approx(11.5e-15)
