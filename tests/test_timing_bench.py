import re
import subprocess

import pytest

import make_timing_bench as bench

VDD = 1.8
CALIBRATION = ("calibration", 1, 0, 1, 0, 0, 0xFFFF)
READ = ("read", 1, 0, 0, 1, 3, 0x5A3C)


def pwl(points):
    return "pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def ramp(start, stop, edge_ns):
    """0 V, then a linear rise from start to VDD and, unless stop is None, an equal fall from stop."""
    points = [(0, 0), (start, 0), (start + edge_ns, VDD)]
    if stop is not None:
        points += [(stop, VDD), (stop + edge_ns, 0)]
    return points


def run(tmp_path, lines, sources, end=21):
    """Runs the bench's measure lines on ideal waveforms. Nodes named xdut.NODE sit in a stub subcircuit."""
    inner = {name.split(".", 1)[1]: points for name, points in sources.items() if name.startswith("xdut.")}
    outer = {name: points for name, points in sources.items() if not name.startswith("xdut.")}
    stub = [
        ".subckt stub vss",
        *(f"v{node} {node} vss {pwl(points)}" for node, points in inner.items()),
        ".ends stub",
        "xdut 0 stub",
    ]
    deck = [
        "measure test",
        *(stub if inner else []),
        *(f"v{node} {node} 0 {pwl(points)}" for node, points in outer.items()),
        f"vhalf half 0 {VDD / 2}",
        ".control",
        f"tran 1p {end}n",
        "meas tran half find v(half) at=1n",
        "let low = half * 0.2",
        "let high = half * 1.8",
        f"let run_end = {end}e-9",
        "meas tran clk_rise0 when v(clk)=$&half rise=1",
        "meas tran clk_fall0 when v(clk)=$&half fall=1",
        "meas tran clk_rise1 when v(clk)=$&half rise=2",
        "meas tran clk_fall1 when v(clk)=$&half fall=2",
        *lines,
        ".endc",
        ".end",
    ]
    path = tmp_path / "test.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    return done.stdout + done.stderr


def figure(output, name):
    found = re.search(rf"(?m)^{name} = (\S+)\s*$", output)
    assert found, f"{name} printed no number"
    return float(found[1])


# Clock: rising at 5 and 15 ns, falling at 10 and 20 ns.
CLOCK = [(0, 0), (4.95, 0), (5.05, VDD), (9.95, VDD), (10.05, 0), (14.95, 0), (15.05, VDD), (19.95, VDD), (20.05, 0)]


def calibration_sources(eqb_rise=6.0, sae_rise=6.3):
    return {
        "clk": CLOCK,
        # EQB rises over 0.1 ns, SAE over 0.2 ns, and both fall after the clock's fall
        "eqb": ramp(eqb_rise - 0.05, 10.2, 0.1),
        "sae": ramp(sae_rise - 0.1, 10.8, 0.2),
        "pcb": ramp(5.2, 10.3, 0.1),
    }


# KNOWN ANSWERS
def test_release_and_edges(tmp_path):
    lines = [*bench.calibration_measures(0), *bench.rise_time("sae_rise_cal", "sae", "clk_rise0", "clk_fall0")]
    lines += [f"echo {name} = $&{name}" for name in ("eqb_release_before_sae_ns", "eqb_on_before_pcb_cal_ns", "sae_rise_cal_ns")]
    output = run(tmp_path, lines, calibration_sources())
    assert figure(output, "eqb_release_before_sae_ns") == pytest.approx(0.3, abs=0.005)
    # EQB falls at 10.25 ns and PCB at 10.35 ns
    assert figure(output, "eqb_on_before_pcb_cal_ns") == pytest.approx(0.1, abs=0.005)
    assert figure(output, "sae_rise_cal_ns") == pytest.approx(0.16, abs=0.005)


def test_release_after_sae_is_negative(tmp_path):
    lines = [*bench.calibration_measures(0), "echo eqb_release_before_sae_ns = $&eqb_release_before_sae_ns"]
    output = run(tmp_path, lines, calibration_sources(eqb_rise=6.5, sae_rise=6.3))
    assert figure(output, "eqb_release_before_sae_ns") == pytest.approx(-0.2, abs=0.005)


# GLITCHES
def glitch_sources(calibration_wlen, read_wen, eqb_n_bump=0.0):
    bump = lambda level, at: [(at - 0.1, 0), (at, level), (at + 0.1, 0)]
    eqb_n = [(0, VDD), (15.0, VDD), (15.1, 0), (17, 0), (17.1, eqb_n_bump), (17.2, 0), (20.1, 0), (20.2, VDD)]
    return {
        "clk": CLOCK,
        "eqb": ramp(6.0, 10.2, 0.1) + [(15.1, 0), (15.2, VDD), (20.1, VDD), (20.2, 0)],
        "sae": ramp(6.2, 10.8, 0.2),
        "wlen": [(0, 0), *bump(calibration_wlen, 7.0)],
        "qen": [(0, 0)],
        "wen": [(0, 0), *bump(read_wen, 17.0)],
        "cclk": [(0, 0)],
        "xdut.eqb_n": eqb_n,
    }


@pytest.fixture
def two_cycles(monkeypatch):
    monkeypatch.setattr(bench, "CYCLES", [CALIBRATION, READ])


def glitch(tmp_path, sources):
    output = run(tmp_path, bench.glitch_measures() + ["echo glitch_v = $&glitch_v"], sources)
    assert "failed" not in output
    return figure(output, "glitch_v")


def test_worst_glitch_in_both_orders(tmp_path, two_cycles):
    assert glitch(tmp_path, glitch_sources(0.3, 0.1)) == pytest.approx(0.3, abs=0.005)
    assert glitch(tmp_path, glitch_sources(0.1, 0.3)) == pytest.approx(0.3, abs=0.005)


def test_release_is_no_glitch(tmp_path, two_cycles):
    assert glitch(tmp_path, glitch_sources(0.0, 0.0)) < 0.01


def test_equalize_gate_dip_in_a_read(tmp_path, two_cycles):
    assert glitch(tmp_path, glitch_sources(0.0, 0.0, eqb_n_bump=0.25)) == pytest.approx(0.25, abs=0.005)


def test_early_release_is_a_glitch(tmp_path, two_cycles):
    sources = glitch_sources(0.0, 0.0)
    sources["eqb"] = [(0, 0), (5.4, 0), (5.5, 0.4), (5.6, 0)] + sources["eqb"][1:]
    assert glitch(tmp_path, sources) == pytest.approx(0.4, abs=0.005)


# MISSING INPUTS
def test_missing_release_prints_no_figure(tmp_path):
    sources = calibration_sources()
    sources["eqb"] = [(0, 0)]
    lines = [*bench.calibration_measures(0), "echo eqb_release_before_sae_ns = $&eqb_release_before_sae_ns"]
    output = run(tmp_path, lines, sources)
    assert "failed" in output
    with pytest.raises(AssertionError):
        figure(output, "eqb_release_before_sae_ns")


def test_release_in_the_next_cycle_is_not_taken(tmp_path):
    # An EQB that first rises in the following cycle must not count as this cycle's release.
    sources = calibration_sources()
    sources["eqb"] = ramp(15.2, None, 0.1)
    lines = [*bench.calibration_measures(0), "echo eqb_release_before_sae_ns = $&eqb_release_before_sae_ns"]
    output = run(tmp_path, lines, sources)
    with pytest.raises(AssertionError):
        figure(output, "eqb_release_before_sae_ns")


def test_sae_that_never_reaches_90_percent_prints_no_edge(tmp_path):
    sources = calibration_sources()
    sources["sae"] = [(0, 0), (6.2, 0), (6.4, 0.8 * VDD), (10.8, 0.8 * VDD), (11, 0)]
    lines = [*bench.rise_time("sae_rise_cal", "sae", "clk_rise0", "clk_fall0"), "echo sae_rise_cal_ns = $&sae_rise_cal_ns"]
    output = run(tmp_path, lines, sources)
    with pytest.raises(AssertionError):
        figure(output, "sae_rise_cal_ns")
