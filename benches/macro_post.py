"""Figures of the whole-macro benches (march, wake) from the saved waveforms and the host's access schedule."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, read_raw  # noqa: E402

WORDS = 16
BITS = 16
PERIOD = 10e-9
SAMPLE_BEFORE_EDGE = 0.2e-9     # Q is judged this long before the next rising edge
WORDLINE_OFF_V = 0.45           # V, about the threshold of the cells' access devices at tt
PRECHARGE_START = 0.9           # of VDD on the falling PCB, where the precharge PMOS begins to conduct


class ScheduleError(Exception):
    """The host's schedule is missing, cut off or garbled."""


@dataclasses.dataclass(frozen=True)
class Entry:
    operation: str
    cycle: int
    time: float      # s, the host's rising edge, or the moment of an event
    address: int
    data: int
    ready: int


OPERATIONS = {"stored", "read", "write", "held", "idle", "release", "ready", "power_down", "end"}


def read_schedule(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ScheduleError(f"cannot read {path}: {error}") from None
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            operation, cycle, time, address, data, ready = words
            entry = Entry(operation, int(cycle), float(time) * 1e-9, int(address), int(data), int(ready))
        except ValueError:
            raise ScheduleError(f"{path}, line {number}: {line!r} is not 'operation cycle ns address data ready'") from None
        if entry.operation not in OPERATIONS or not 0 <= entry.address < WORDS or not 0 <= entry.data < 2 ** BITS:
            raise ScheduleError(f"{path}, line {number}: {line!r} is out of range")
        entries.append(entry)
    if not entries or entries[-1].operation != "end":
        raise ScheduleError(f"{path} does not end with an 'end' line, so the host did not finish")
    return entries


@dataclasses.dataclass
class Check:
    """What Q must show at the end of one clock cycle."""

    entry: Entry
    expected: int = None     # None where the word read was never written
    is_read: bool = False    # a read that the macro must perform


def replay(entries):
    """Expected Q after every cycle, by the port rules. An access counts only if READY was high at its edge.

    A 'stored' line gives a word that the cells hold from the start of the run.
    """
    memory, q, checks, last_write, read_after = [None] * WORDS, 0, [], {}, set()
    for entry in entries:
        if entry.operation == "release":
            q = 0
        elif entry.operation == "stored" or entry.operation in ("write", "held") and entry.ready:
            memory[entry.address] = entry.data
            last_write[entry.address] = entry
            read_after.discard(entry.address)
        elif entry.operation == "read" and entry.ready:
            q = memory[entry.address]
            read_after.add(entry.address)
        if entry.operation in ("read", "write", "held", "idle"):
            checks.append(Check(entry, q, entry.operation == "read" and bool(entry.ready)))
    never_read = sorted(set(last_write) - read_after)
    return checks, never_read


def wrong_bits(word, expected):
    if expected is None:
        return BITS
    return bin(word ^ expected).count("1")


class Macro:
    """The waveforms of one whole-macro run, seen through the pins and probes that the decks save."""

    def __init__(self, waves, vdd):
        self.waves, self.vdd = waves, vdd

    def clock_edge(self, entry):
        """The CLK pin's rising crossing of vdd/2 that belongs to the host's edge."""
        found = self.waves.crossings("v(clk)", self.vdd / 2, entry.time - 0.5e-9, entry.time + 1.5e-9, +1)
        if len(found) != 1:
            raise WaveError(f"the clock edge of cycle {entry.cycle} at {entry.time * 1e9:.3f} ns was crossed {len(found)} times")
        return found[0]

    def q_word(self, time):
        return sum((self.waves.at(f"v(q{bit})", time) > self.vdd / 2) << bit for bit in range(BITS))

    def q_settles(self, start, stop):
        """The last vdd/2 crossing of any Q bit in the window, or None where no bit moved."""
        moments = [moment for bit in range(BITS) for moment in self.waves.crossings(f"v(q{bit})", self.vdd / 2, start, stop)]
        return max(moments, default=None)

    def one_crossing(self, name, level, start, stop, direction, what):
        found = self.waves.crossings(name, level, start, stop, direction)
        if len(found) != 1:
            raise WaveError(f"{what} was crossed {len(found)} times between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        return found[0]

    def sense_onset(self, edge):
        """The instant that the sense amplifier starts to act on the bitlines: SAE leaving 10% of VDDP.

        SAE drives the isolation gates, which close only well above 10%, and the tail follows later still,
        so SAE's 10% crossing is the earlier of the two events that could end the cells' own signal.
        """
        level = 0.1 * self.waves.at("v(vddp)", edge)
        return self.one_crossing("v(xdut.sae)", level, edge, edge + PERIOD / 2, +1, f"SAE's 10% level in the read at {edge * 1e9:.3f} ns")

    def data_differential(self, column, expected, time):
        """BL - BLB of one column in the direction of the data (positive for a correct signal)."""
        sign = 1 if expected >> column & 1 else -1
        return sign * (self.waves.at(f"v(xdut.bl{column})", time) - self.waves.at(f"v(xdut.blb{column})", time))

    def bitline_differential(self, edge, expected):
        """The smallest differential in the direction of the data, over the columns, at the sense onset."""
        onset = self.sense_onset(edge)
        return min(self.data_differential(column, expected, onset) for column in range(BITS))

    def bitline_disturbance(self, edge, expected, address):
        """The largest loss of differential against the data, over the columns, from the moment that the
        selected wordline falls below the cells' threshold until SAE falls or the precharge starts, whichever
        is first. Only the sense amplifier can act on the bitlines then."""
        wordline_off = self.one_crossing(f"v(xdut.wl{address})", WORDLINE_OFF_V, edge, edge + PERIOD / 2, -1,
                                         f"the fall of wordline {address} in the read at {edge * 1e9:.3f} ns")
        sense_end = self.one_crossing("v(xdut.sae)", self.vdd / 2, wordline_off, edge + PERIOD, -1,
                                      f"SAE's fall in the read at {edge * 1e9:.3f} ns")
        precharge = self.one_crossing("v(xdut.pcb)", PRECHARGE_START * self.vdd, edge, edge + PERIOD, -1,
                                      f"the precharge's start after the read at {edge * 1e9:.3f} ns")
        sense_end = min(sense_end, precharge)
        time = self.waves.time
        inside = time[(time > wordline_off) & (time < sense_end)]
        moments = np.concatenate(([wordline_off], inside, [sense_end]))
        losses = []
        for column in range(BITS):
            sign = 1 if expected >> column & 1 else -1
            trace = sign * (np.interp(moments, time, self.waves[f"v(xdut.bl{column})"]) - np.interp(moments, time, self.waves[f"v(xdut.blb{column})"]))
            losses.append(trace[0] - trace.min())
        return max(losses)

    def cycle_energy(self, edge):
        """Energy drawn from the VDD source over one clock period from the edge."""
        return -self.vdd * self.waves.integral("i(vsupply)", edge, edge + PERIOD)


@dataclasses.dataclass(frozen=True)
class Read:
    check: Check
    access: float          # s, None where no Q bit moved
    differential: float    # V at the sense onset, None where the word was never written
    disturbance: float     # V lost against the data after the wordline fell, None as above
    energy: float          # J over the cycle
    correct: bool


def judge(macro, checks, never_read):
    """bits wrong, and the figures of every read."""
    wrong, reads = BITS * len(never_read), []
    for check in checks:
        edge = macro.clock_edge(check.entry)
        word = macro.q_word(edge + PERIOD - SAMPLE_BEFORE_EDGE)
        wrong += wrong_bits(word, check.expected)
        if not check.is_read:
            continue
        settled = macro.q_settles(edge, edge + PERIOD - SAMPLE_BEFORE_EDGE)
        access = None if settled is None else settled - edge
        differential = None if check.expected is None else macro.bitline_differential(edge, check.expected)
        disturbance = None if check.expected is None else macro.bitline_disturbance(edge, check.expected, check.entry.address)
        reads.append(Read(check, access, differential, disturbance, macro.cycle_energy(edge), wrong_bits(word, check.expected) == 0))
    return wrong, reads


def worst(values, pick):
    """The worst of the values that exist; pick is max or min."""
    found = [value for value in values if value is not None]
    if not found:
        raise WaveError("no read gave this figure")
    return pick(found)


def march_figures(macro, entries):
    checks, never_read = replay(entries)
    wrong, reads = judge(macro, checks, never_read)
    return {
        "bits_wrong": wrong,
        "reads": len(reads),
        "access_ns": worst([read.access for read in reads], max) * 1e9,
        "bl_diff_mv": worst([read.differential for read in reads], min) * 1e3,
        "bl_disturb_mv": worst([read.disturbance for read in reads], max) * 1e3,
        "read_energy_pj": sum(read.energy for read in reads) / len(reads) * 1e12,
        "read_energy_max_pj": worst([read.energy for read in reads], max) * 1e12,
    }


def wake_figures(macro, entries):
    releases = [entry for entry in entries if entry.operation == "release"]
    down = [entry for entry in entries if entry.operation == "power_down"]
    if len(releases) != 2 or len(down) != 1:
        raise ScheduleError("the wake schedule needs a power-up, one power-down and its release")
    release = releases[1]
    after = [entry for entry in entries if entry.time >= release.time]
    checks, never_read = replay(entries)
    wrong, reads = judge(macro, [check for check in checks if check.entry.time >= release.time], never_read)
    first = next((read for read in reads if read.correct), None)
    if first is None:
        raise WaveError("no read after the release returned its word")
    valid = macro.clock_edge(first.check.entry) + (first.access or 0.0)
    return {
        "bits_wrong": wrong,
        "reads_after_release": sum(entry.operation == "read" and entry.ready for entry in after),
        "release_to_read_cycles": (valid - release.time) / PERIOD,
        "vddp_at_release_v": macro.waves.at("v(vddp)", release.time),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("march", "wake"):
        raise SystemExit("usage: macro_post.py march|wake")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    entries = read_schedule(folder / "schedule.txt")
    macro = Macro(read_raw(folder / f"{argv[1]}.raw"), vdd)
    figures = (march_figures if argv[1] == "march" else wake_figures)(macro, entries)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (WaveError, ScheduleError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
