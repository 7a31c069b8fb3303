import numpy as np
import pytest

import macro_post
from macro_post import Macro, ScheduleError, march_figures, read_schedule, replay, wake_figures
from rawfile import write_raw
from waves import WaveError, read_raw

VDD = 1.8
STEP = 1e-12


# SYNTHETIC RUNS

def edge(time, at, rising=True, width=100e-12):
    """A 0 to VDD ramp centred on at (or VDD to 0)."""
    ramp = np.clip((time - at) / width + 0.5, 0, 1) * VDD
    return ramp if rising else VDD - ramp


def pulses(time, starts, stops):
    return sum((edge(time, start) - VDD + edge(time, stop, rising=False) for start, stop in zip(starts, stops)), np.zeros_like(time))


class Run:
    """Waveforms of a short run: a release at 0 ns, then accesses at 15, 25, 35 ... ns."""

    def __init__(self, stop=60e-9):
        self.time = np.arange(0, stop, 5 * STEP)
        self.vectors = {"v(clk)": np.zeros_like(self.time), "v(xdut.sae)": np.zeros_like(self.time), "v(xdut.pcb)": np.zeros_like(self.time),
                        "v(vddp)": np.full_like(self.time, VDD), "i(vsupply)": np.full_like(self.time, -1e-3)}
        for row in range(16):
            self.vectors[f"v(xdut.wl{row})"] = np.zeros_like(self.time)
        for bit in range(16):
            self.vectors[f"v(q{bit})"] = np.zeros_like(self.time)
            self.vectors[f"v(xdut.bl{bit})"] = np.full_like(self.time, VDD)
            self.vectors[f"v(xdut.blb{bit})"] = np.full_like(self.time, VDD)
        self.lines = ["release 0 0.0 0 0 0"]
        self.cycle = 0

    def access(self, operation, address, data, ready=1):
        rising = 15e-9 + 10e-9 * self.cycle
        self.vectors["v(clk)"] += pulses(self.time, [rising], [rising + 5e-9])
        self.lines.append(f"{operation} {self.cycle} {rising * 1e9:.4f} {address} {data} {ready}")
        self.cycle += 1
        return rising

    def read(self, address, word, access=2.5e-9, differential=0.1, previous=0, ready=1, swap=False, latch=0.0, pull=0.0):
        """The cells' differential appears 0.5 ns after the edge. The wordline is on from 0.5 to 1.2 ns and
        SAE from 1.5 to 5 ns, and the precharge is off from 0 to 5 ns and restores the bitlines by 5.5 ns. latch adds to the differential once SAE is at half its swing; pull takes
        from it, against the data, at 1.3 ns, after the wordline has fallen."""
        rising = self.access("read", address, 65535, ready)
        self.vectors["v(xdut.pcb)"] += pulses(self.time, [rising], [rising + 5e-9])
        sae = rising + 1.5e-9
        self.vectors["v(xdut.sae)"] += pulses(self.time, [sae], [rising + 5e-9])
        self.vectors[f"v(xdut.wl{address})"] += pulses(self.time, [rising + 0.5e-9], [rising + 1.2e-9])
        for bit in range(16):
            value = word >> bit & 1
            low = "v(xdut.bl{})" if (value == 0) != swap else "v(xdut.blb{})"
            high = "v(xdut.blb{})" if (value == 0) != swap else "v(xdut.bl{})"
            window = (self.time > rising + 0.5e-9) & (self.time < rising + 5.5e-9)
            self.vectors[low.format(bit)][window] = VDD - differential
            self.vectors[low.format(bit)][(self.time > sae) & window] -= latch
            self.vectors[high.format(bit)][(self.time > rising + 1.3e-9) & window] -= pull
            before = previous >> bit & 1
            if value != before:
                self.vectors[f"v(q{bit})"] += (edge(self.time, rising + access) if value else edge(self.time, rising + access, rising=False) - VDD)
        return rising

    def finish(self, folder, name="march"):
        self.lines.append(f"end {self.cycle} {(15 + 10 * self.cycle):.4f} 0 0 0")
        write_raw(folder / f"{name}.raw", self.time, self.vectors)
        (folder / "schedule.txt").write_text("\n".join(self.lines) + "\n")
        return Macro(read_raw(folder / f"{name}.raw"), VDD), read_schedule(folder / "schedule.txt")


# WAVEFORM FILES

def test_crossings_of_a_known_ramp(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    write_raw(tmp_path / "ramp.raw", time, {"v(a)": time / 10e-9 * VDD})
    waves = read_raw(tmp_path / "ramp.raw")
    assert waves.crossings("v(a)", VDD / 2, 0, 10e-9) == pytest.approx([5e-9], abs=1e-15)
    assert waves.crossings("v(a)", VDD / 2, 0, 10e-9, direction=-1) == []
    assert waves.integral("v(a)", 0, 10e-9) == pytest.approx(VDD * 5e-9)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_raw(tmp_path / "absent.raw")


def test_cut_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "cut.raw", time, {"v(a)": time}, cut=8)
    with pytest.raises(WaveError):
        read_raw(tmp_path / "cut.raw")


def test_garbled_raw_header_fails(tmp_path):
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(32))
    with pytest.raises(WaveError):
        read_raw(tmp_path / "garbled.raw")


def test_unsaved_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "one.raw", time, {"v(a)": time})
    with pytest.raises(WaveError):
        read_raw(tmp_path / "one.raw")["v(b)"]


# SCHEDULE

def test_garbled_schedule_fails(tmp_path):
    (tmp_path / "schedule.txt").write_text("read 0 15.0 3 x 1\nend 1 25.0 0 0 0\n")
    with pytest.raises(ScheduleError):
        read_schedule(tmp_path / "schedule.txt")


def test_unfinished_schedule_fails(tmp_path):
    (tmp_path / "schedule.txt").write_text("read 0 15.0 3 8 1\n")
    with pytest.raises(ScheduleError):
        read_schedule(tmp_path / "schedule.txt")


def test_replay_ignores_accesses_before_ready(tmp_path):
    (tmp_path / "schedule.txt").write_text(
        "release 0 0.0 0 0 0\nheld 0 15.0 2 65531 0\nwrite 1 25.0 2 4 1\nheld 2 35.0 5 7 0\nread 3 45.0 2 65535 1\n"
        "read 4 55.0 5 65535 1\nend 5 65.0 0 0 0\n")
    checks, never_read = replay(read_schedule(tmp_path / "schedule.txt"))
    assert [check.expected for check in checks] == [0, 0, 0, 4, None]
    assert never_read == []


def test_stored_words_are_expected_and_must_be_read(tmp_path):
    (tmp_path / "schedule.txt").write_text(
        "stored 0 0.0 0 1 1\nstored 0 0.0 1 2 1\nrelease 0 0.0 0 0 0\nread 0 15.0 1 65535 1\nend 1 25.0 0 0 0\n")
    checks, never_read = replay(read_schedule(tmp_path / "schedule.txt"))
    assert [check.expected for check in checks] == [2]
    assert never_read == [0]


def test_word_written_and_never_read_counts(tmp_path):
    (tmp_path / "schedule.txt").write_text("release 0 0.0 0 0 0\nwrite 0 15.0 2 4 1\nwrite 1 25.0 3 8 1\nread 2 35.0 2 65535 1\nend 3 45.0 0 0 0\n")
    _, never_read = replay(read_schedule(tmp_path / "schedule.txt"))
    assert never_read == [3]


# MARCH FIGURES

def test_known_answer(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1, access=2.5e-9, differential=0.1)
    macro, entries = run.finish(tmp_path)
    figures = march_figures(macro, entries)
    assert figures["bits_wrong"] == 0
    assert figures["access_ns"] == pytest.approx(2.5, abs=0.002)
    assert figures["bl_diff_mv"] == pytest.approx(100, abs=0.5)
    assert figures["read_energy_pj"] == pytest.approx(18, rel=1e-3)


def test_swapped_bitlines_give_a_negative_differential(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1, differential=0.1, swap=True)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bl_diff_mv"] == pytest.approx(-100, abs=0.5)


def test_wrong_word_counts_its_bits(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 6)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bits_wrong"] == 3


@pytest.mark.parametrize("order", [(2.0e-9, 3.0e-9), (3.0e-9, 2.0e-9)])
def test_slowest_access_is_taken_in_either_order(tmp_path, order):
    run = Run()
    run.access("write", 0, 1)
    run.access("write", 1, 2)
    run.read(0, 1, access=order[0])
    run.read(1, 2, access=order[1], previous=1)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.002)


@pytest.mark.parametrize("order", [(0.08, 0.12), (0.12, 0.08)])
def test_smallest_differential_is_taken_in_either_order(tmp_path, order):
    run = Run()
    run.access("write", 0, 1)
    run.access("write", 1, 2)
    run.read(0, 1, differential=order[0])
    run.read(1, 2, differential=order[1], previous=1)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bl_diff_mv"] == pytest.approx(80, abs=0.5)


def test_idle_cycle_must_hold_q(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1)
    run.access("idle", 4, 0, ready=1)
    run.vectors["v(q0)"][run.time > 42e-9] = 0.0
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bits_wrong"] == 1


def test_read_without_sense_enable_fails(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1)
    run.vectors["v(xdut.sae)"][:] = 0.0
    with pytest.raises(WaveError):
        march_figures(*run.finish(tmp_path))


# WAKE FIGURES

def test_release_to_read_counts_from_the_release(tmp_path):
    run = Run(stop=120e-9)
    run.access("write", 0, 1)
    run.read(0, 1)
    run.lines.append("power_down 2 40.0 0 0 0")
    run.lines.append("release 2 40.0 0 0 0")
    run.cycle = 3
    run.vectors["v(q0)"][run.time > 40e-9] = 0.0
    run.access("held", 0, 65534, ready=0)
    run.read(0, 1, access=2.0e-9)
    macro, entries = run.finish(tmp_path, "wake")
    figures = wake_figures(macro, entries)
    assert figures["bits_wrong"] == 0
    assert figures["release_to_read_cycles"] == pytest.approx((55e-9 + 2.0e-9 - 40e-9) / 10e-9, abs=1e-3)
    assert figures["vddp_at_release_v"] == pytest.approx(VDD)


def test_main_refuses_a_missing_schedule(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ScheduleError):
        macro_post.main(["macro_post.py", "march"])


def test_differential_is_taken_before_the_latch_acts(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1, differential=0.07, latch=0.5)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bl_diff_mv"] == pytest.approx(70, abs=0.5)


def test_disturbance_counts_a_pull_against_the_data(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1, differential=0.1, pull=0.03)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bl_disturb_mv"] == pytest.approx(30, abs=0.5)


def test_disturbance_ignores_a_change_with_the_data(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1, differential=0.1, latch=0.5)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bl_disturb_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("order", [(0.01, 0.04), (0.04, 0.01)])
def test_largest_disturbance_is_taken_in_either_order(tmp_path, order):
    run = Run()
    run.access("write", 0, 1)
    run.access("write", 1, 2)
    run.read(0, 1, pull=order[0])
    run.read(1, 2, pull=order[1], previous=1)
    figures = march_figures(*run.finish(tmp_path))
    assert figures["bl_disturb_mv"] == pytest.approx(40, abs=0.5)


def test_read_without_a_wordline_fall_fails(tmp_path):
    run = Run()
    run.access("write", 0, 1)
    run.read(0, 1)
    run.vectors["v(xdut.wl0)"][:] = 0.0
    with pytest.raises(WaveError):
        march_figures(*run.finish(tmp_path))
