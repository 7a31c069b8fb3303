import json
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.column import MID_CODE, Column  # noqa: E402

CASES = Path(os.environ.get("CONTROLLER_CASES", ROOT / "tests" / "cases" / "controller_cases.json"))

# CLOCK
PERIOD_NS = 10.0
SENSE_NS = 1.0              # the taps settle this long after the rising edge, as SAE fires in the high phase

# BUDGET
# Power-down release to first correct read is 20 cycles. PGOOD has 2 of them and the read 1,
# so the controller must raise READY within 17 cycles of PGOOD.
WAKE_CYCLES = 20
PGOOD_CYCLES = 2
READ_CYCLES = 1
READY_CYCLES = WAKE_CYCLES - PGOOD_CYCLES - READ_CYCLES

SEARCH_STEPS = 4
RESET_CYCLES = 2            # PGOOD low at the start of every case, at least
QUIET_CYCLES = 10           # run on after READY, at least
NOISE_SIGMAS = 3.0
COLUMNS = 16
OUTPUTS = ("trim", "cal", "cal_half", "settled", "ready")


# CASES
def per_column(value):
    if isinstance(value, list):
        if len(value) != COLUMNS:
            raise ValueError(f"expected {COLUMNS} column values, got {len(value)}")
        return value
    return [value] * COLUMNS


def load_cases():
    data = json.loads(CASES.read_text())
    defaults = data["defaults"]
    cases = []
    for case in data["cases"]:
        columns = case["columns"]
        figures = {key: per_column(columns.get(key, defaults.get(key)))
                   for key in ("offset_mv", "step_mv", "half", "noise_uv")}
        case = dict(case)
        case["column_figures"] = [{key: figures[key][index] for key in figures} for index in range(COLUMNS)]
        cases.append(case)
    return cases


CASE_LIST = load_cases()


def now_ns():
    return get_sim_time("ns")


def codes_of(trim_value):
    word = trim_value.to_unsigned()
    return [(word >> (4 * column)) & 0xF for column in range(COLUMNS)]


class CaseRun:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.columns = [Column(figures["offset_mv"], figures["step_mv"], figures["half"],
                               figures["noise_uv"], seed=case["seed"] * COLUMNS + index)
                        for index, figures in enumerate(case["column_figures"])]
        self.data = np.random.default_rng(case["seed"] + 1000)
        self.misses = []
        self.samples = []           # (ns, {output: text}) after every change of an output
        self.cclk_falls = []
        self.pgood_changes = []     # (ns, level)
        self.accesses = []          # (ns, cs, access) at every sense time
        self.reset_checked_at = None
        self.events_applied = 0

    # STIMULUS
    def event_time(self, event):
        return self.start + PERIOD_NS / 2 + event["cycle"] * PERIOD_NS + event.get("ns", 0.0)

    async def clock(self):
        dut = self.dut
        await Timer(PERIOD_NS / 2, unit="ns")
        for cycle in range(self.case["cycles"]):
            dut.clk.value = 1
            await Timer(SENSE_NS, unit="ns")
            self.drive_taps()
            await Timer(PERIOD_NS / 2 - SENSE_NS, unit="ns")
            dut.clk.value = 0
            if cycle == RESET_CYCLES - 1:
                await ReadOnly()
                self.check_known("after reset")
                self.reset_checked_at = now_ns()
                self.samples.append((now_ns(), self.read_outputs()))
            await Timer(PERIOD_NS / 2, unit="ns")

    def drive_taps(self):
        dut = self.dut
        access = str(dut.access.value)
        self.accesses.append((now_ns(), str(dut.cs.value), access))
        if access == "1" or str(dut.cal.value) != "1":
            # Read data, or taps left from an earlier cycle: random bits the controller must ignore.
            bits = self.data.integers(0, 2, COLUMNS)
        elif not dut.trim.value.is_resolvable:
            self.misses.append(f"{now_ns():.1f} ns: trim unknown during the search")
            bits = self.data.integers(0, 2, COLUMNS)
        else:
            codes = codes_of(dut.trim.value)
            bits = [column.decision(code) for column, code in zip(self.columns, codes)]
        dut.decision.value = sum(int(bit) << index for index, bit in enumerate(bits))

    async def events(self):
        dut = self.dut
        for event in sorted(self.case["events"], key=self.event_time):
            delay = self.event_time(event) - now_ns()
            if delay > 0:
                await Timer(round(delay, 1), unit="ns")
            if "cs" in event:
                dut.cs.value = event["cs"]
            if "pgood" in event:
                dut.pgood.value = event["pgood"]
                self.pgood_changes.append((now_ns(), event["pgood"]))
                if event["pgood"] == 0:
                    await ReadOnly()
                    self.check_reset_values()
            self.events_applied += 1

    async def monitor(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            await ReadOnly()
            time = now_ns()
            if not self.samples or self.samples[-1][0] != time:
                self.samples.append((time, self.read_outputs()))

    async def count_cclk(self):
        while True:
            await FallingEdge(self.dut.cclk)
            self.cclk_falls.append(now_ns())

    async def run(self):
        dut = self.dut
        dut.pgood.value = 0
        dut.cs.value = 0
        dut.clk.value = 0
        dut.decision.value = 0
        self.start = now_ns()
        await ReadOnly()
        self.samples.append((now_ns(), self.read_outputs()))
        watchers = [cocotb.start_soon(self.monitor(name)) for name in OUTPUTS]
        watchers.append(cocotb.start_soon(self.count_cclk()))
        events = cocotb.start_soon(self.events())
        await cocotb.start_soon(self.clock())
        for task in watchers + [events]:
            task.cancel()

    # OBSERVATION
    def read_outputs(self):
        return {name: str(getattr(self.dut, name).value) for name in OUTPUTS}

    def check_known(self, when):
        for name, text in self.read_outputs().items():
            if set(text) - {"0", "1"}:
                self.misses.append(f"{now_ns():.1f} ns: {name} is {text} {when}")

    def check_reset_values(self):
        outputs = self.read_outputs()
        mid = format(MID_CODE, "04b") * COLUMNS
        want = {"trim": mid, "cal": "0", "cal_half": "0", "settled": "0", "ready": "0"}
        for name, text in want.items():
            if outputs[name] != text:
                self.misses.append(f"{now_ns():.1f} ns: {name} is {outputs[name]} right after PGOOD fell")

    # CHECKS
    def check(self):
        misses = self.misses
        rises = [time for time, level in self.pgood_changes if level == 1]
        if not rises:
            return misses + ["case has no PGOOD rise"]
        last_rise = rises[-1]
        end = self.start + PERIOD_NS / 2 + self.case["cycles"] * PERIOD_NS

        known_from = self.reset_checked_at if self.reset_checked_at is not None else end
        if rises[0] < known_from:
            misses.append(f"case data: PGOOD rises before the reset check at cycle {RESET_CYCLES - 1}")
        if self.events_applied != len(self.case["events"]):
            misses.append(f"case data: {len(self.case['events']) - self.events_applied} events after the last cycle")
        for time, outputs in self.samples:
            if time >= known_from:
                for name, text in outputs.items():
                    if set(text) - {"0", "1"}:
                        misses.append(f"{time:.1f} ns: {name} is {text}")
        samples = [(time, outputs) for time, outputs in self.samples if time >= known_from]
        if not samples:
            return misses + ["no output sampled after reset"]

        # READY
        ready_at = next((time for time, outputs in samples
                         if time > last_rise and outputs["ready"] == "1"), None)
        if ready_at is None:
            return misses + [f"READY did not rise within {self.case['cycles']} cycles"]
        cycles = (ready_at - last_rise) / PERIOD_NS
        self.dut._log.info("%s: READY %.1f cycles after PGOOD", self.case["name"], cycles)
        if cycles > READY_CYCLES:
            misses.append(f"READY {cycles:.1f} cycles after PGOOD, budget {READY_CYCLES}")
        if end - ready_at < QUIET_CYCLES * PERIOD_NS:
            misses.append(f"case ends {(end - ready_at) / PERIOD_NS:.1f} cycles after READY, "
                          f"fewer than {QUIET_CYCLES}")

        # CAL AND CAL_HALF
        falls = {time for time, level in self.pgood_changes if level == 0}
        previous = samples[0][1]
        cal_rise = None
        for time, outputs in samples:
            if outputs["cal"] != outputs["cal_half"]:
                misses.append(f"{time:.1f} ns: cal {outputs['cal']} and cal_half {outputs['cal_half']} differ")
            if outputs["cal"] == "1" and outputs["ready"] == "1":
                misses.append(f"{time:.1f} ns: cal and ready both high")
            if previous["cal"] == "0" and outputs["cal"] == "1":
                cal_rise = time
                if previous["settled"] != "0" or outputs["settled"] != "1":
                    misses.append(f"{time:.1f} ns: cal rose without settled rising")
                if outputs["trim"] != format(MID_CODE, "04b") * COLUMNS:
                    misses.append(f"{time:.1f} ns: search started from {outputs['trim']}, not mid-code")
            if previous["cal"] == "1" and outputs["cal"] == "0":
                if time in falls:
                    cal_rise = None
                elif outputs["ready"] != "1" or previous["ready"] != "0":
                    misses.append(f"{time:.1f} ns: cal fell without READY rising")
                elif cal_rise is None:
                    misses.append(f"{time:.1f} ns: cal fell with no rise seen")
                else:
                    steps = sum(1 for fall in self.cclk_falls if cal_rise < fall <= time)
                    if steps != SEARCH_STEPS:
                        misses.append(f"{time:.1f} ns: search of {steps} clock edges, not {SEARCH_STEPS}")
            elif previous["ready"] == "0" and outputs["ready"] == "1" and previous["cal"] != "1":
                misses.append(f"{time:.1f} ns: READY rose without a search")
            previous = outputs
        searches = [time for time, outputs in samples if time > last_rise and outputs["cal"] == "1"]
        if not searches:
            misses.append("no search after the last PGOOD rise")

        # FROZEN AFTER READY
        at_ready = next(outputs for time, outputs in samples if time == ready_at)
        for time, outputs in samples:
            if time > ready_at and outputs != at_ready:
                changed = [name for name in OUTPUTS if outputs[name] != at_ready[name]]
                misses.append(f"{time:.1f} ns: {', '.join(changed)} changed after READY")
        late_edges = [fall for fall in self.cclk_falls if fall > ready_at]
        if late_edges:
            misses.append(f"{len(late_edges)} controller clock edges after READY, first at {late_edges[0]:.1f} ns")

        # ACCESSES
        for time, cs, access in self.accesses:
            if time < ready_at and access != "0":
                misses.append(f"{time:.1f} ns: access {access} accepted before READY")
            if time > ready_at and cs == "1" and access != "1":
                misses.append(f"{time:.1f} ns: access not accepted after READY")

        # CODES
        final = samples[-1][1]["trim"]
        if set(final) - {"0", "1"}:
            return misses + [f"final trim is {final}"]
        codes = [(int(final, 2) >> (4 * column)) & 0xF for column in range(COLUMNS)]
        targets = self.case.get("targets")
        worst_mv = 0.0
        for index, (column, code) in enumerate(zip(self.columns, codes)):
            accepted = column.accepted_codes(NOISE_SIGMAS)
            if code not in accepted:
                misses.append(f"column {index} ended on code {code}, expected {sorted(accepted)}")
            if targets is not None and targets[index] != column.target_code():
                misses.append(f"case data: column {index} is listed for code {targets[index]}, "
                              f"its figures lead to {column.target_code()}")
            worst_mv = max(worst_mv, abs(column.residual_mv(code)))
        self.dut._log.info("%s: codes %s, largest residual %.2f mV",
                           self.case["name"], " ".join(str(code) for code in codes), worst_mv)
        return misses


# TESTS
@cocotb.test()
@cocotb.parametrize(case=[cocotb.Param(value=case, name=case["name"]) for case in CASE_LIST])
async def wake(dut, case):
    run = CaseRun(dut, case)
    await run.run()
    misses = run.check()
    for miss in misses:
        dut._log.error("%s: %s", case["name"], miss)
    assert not misses, f"{case['name']}: {len(misses)} misses, first: {misses[0]}"
