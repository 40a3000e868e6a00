import json
import os
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import duitune_model as model
from search import one_step_short as search_trim
from slicer_model import Filter, Slicer, part_offset, tolerance_codes, zero_phase_codes

LOCK_REFERENCES_MHZ = (0.5, 0.75, 1, 1.5, 2, 3, 4, 5, 6, 7, 8, 9, 10)
OUTSIDE_REFERENCES_MHZ = (0.2, 0.3, 11, 13)
PARTS = range(1, 9)
LATCH_DELAY_PS = 1000
SEARCH_LIMIT = 200
Q_CODE_SETTING = {0: 1, 1: 2, 2: 3, 3: 5, 4: 10, 5: 1, 6: 1, 7: 1}
OUTPUTS = ("therm", "code", "qsel", "trim", "tone", "sen", "sfall", "busy", "done", "range_err")


class Model:
    """Parameters are read on first use, so that a missing file fails each test that needs it."""

    _loaded = None

    @classmethod
    def get(cls):
        if cls._loaded is None:
            path = Path(os.environ["LOGIC_PARAMS"])
            record = json.loads(path.read_text())
            cls._loaded = (Filter(model.load(path)), model.load_slicer(record["slicer"]))
        return cls._loaded


def record_cases(lines):
    with open(os.environ["LOGIC_CASES"], "a") as cases:
        for line in lines:
            cases.write(line + "\n")


@dataclass
class Result:
    code: int
    trim: int
    range_err: int
    done: int
    cycles: int
    trace: list
    evaluations: list


class Bench:
    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.filter, self.slicer_record = Model.get()
        self.slicer = None
        self.errors = []
        self.cases = []
        self.evaluations = []
        self.set_reference(5e6)

    @classmethod
    async def start(cls, dut, test):
        bench = cls(dut, test)
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.en.value = 0
        dut.q_code.value = 3
        dut.dec.value = 0
        await Timer(1, "ns")
        cocotb.start_soon(bench._reference())
        cocotb.start_soon(bench._watch(dut.sen, "sen", 1))
        cocotb.start_soon(bench._watch(dut.sfall, "sfall", 0))
        await bench.cycles(3)
        dut.rst_n.value = 1
        await bench.power_up()
        return bench

    # reference and slicer
    def set_reference(self, frequency):
        self.half_ps = round(0.5e12 / frequency)
        self.f_ref = 0.5e12 / self.half_ps
        return self.f_ref

    def error(self, message):
        if len(self.errors) < 10:
            self.errors.append(f"{message} (t {cocotb.utils.get_sim_time('ns'):.0f} ns)")

    def read(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.error(f"{name} unknown ({value})")
                return None
            values[name] = int(value)
        if values["therm"] != (1 << values["code"]) - 1:
            self.error(f"therm {values['therm']:031b} is not code {values['code']}")
        values["slices"] = bin(values["therm"]).count("1")
        values["q"] = model.QSEL_SETTING.get(values["qsel"])
        return values

    async def _reference(self):
        """REF, and the slicer clocked by REF ? sen : sfall, with dec from its latch."""
        while True:
            for rising in (True, False):
                state = self.read()
                if state is None:
                    evaluate = False
                elif rising:
                    evaluate = state["sen"] and not state["sfall"]
                else:
                    evaluate = state["sfall"] and not state["sen"]
                if state is not None and self.slicer is not None:
                    if state["q"] is None:
                        self.error(f"qsel {state['qsel']:05b} is no Q setting")
                    else:
                        self.slicer.advance(state["slices"], state["q"], state["tone"])

                self.dut.clk.value = int(rising)
                if evaluate:
                    decision = self.evaluate(rising, state)
                    await Timer(LATCH_DELAY_PS, "ps")
                    self.dut.dec.value = int(decision)
                    await Timer(self.half_ps - LATCH_DELAY_PS, "ps")
                else:
                    await Timer(self.half_ps, "ps")

    def evaluate(self, rising, state):
        if self.slicer is None:
            self.error("slicer evaluated outside a search")
            return False
        if state["q"] is None:
            return False
        decision = self.slicer.decide(rising, state["q"], state["trim"])
        self.evaluations.append((rising, state["slices"], state["q"], state["trim"], decision))
        return decision

    async def _watch(self, signal, name, selected):
        """An enable may move only while REF deselects it, or the slicer sees a clock edge off REF's edges."""
        while True:
            await signal.value_change
            if int(self.dut.rst_n.value) == 1 and int(self.dut.clk.value) == selected:
                self.error(f"{name} moved while the slicer clock selects it")

    # stimulus
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def power_up(self):
        await FallingEdge(self.dut.clk)
        await Timer(37, "ns")
        self.dut.en.value = 1
        await self.cycles(14)

    async def power_down(self):
        await FallingEdge(self.dut.clk)
        await Timer(53, "ns")
        self.dut.en.value = 0
        await self.cycles(6)

    def part(self, part, frequency, key, tone_reaches_filter=True):
        """The slicer of a part against a reference; its noise is drawn from a seed named by key."""
        f_ref = self.set_reference(frequency)
        offset = part_offset(self.slicer_record.sigma_v, part)
        self.slicer = Slicer(self.filter, self.slicer_record, offset, f_ref, f"{self.test} {key}",
                             tone_reaches_filter)
        return f_ref

    async def search(self, starts_at=(), abort_at=None):
        """One search from a start pulse, with more start pulses or en dropped at given busy cycles."""
        dut = self.dut
        await self.cycles(4)
        first = len(self.evaluations)
        await FallingEdge(dut.clk)
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0

        waited = 0
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.busy.value) == 1:
                break
            waited += 1
            if waited > 3:
                return None

        trace = []
        while True:
            state = self.read()
            trace.append(None if state is None else
                         (state["code"], state["qsel"], state["trim"], state["tone"], state["sen"], state["sfall"]))
            await FallingEdge(dut.clk)
            cycle = len(trace)
            dut.start.value = int(cycle in starts_at)
            if cycle == abort_at:
                await Timer(11, "ns")
                dut.en.value = 0
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.busy.value) == 0 or cycle > SEARCH_LIMIT:
                break

        state = self.read()
        await FallingEdge(dut.clk)
        dut.start.value = 0
        if state is None:
            return None
        return Result(state["code"], state["trim"], state["range_err"], state["done"], len(trace), trace,
                      self.evaluations[first:])

    # checks
    def describe(self, result):
        if result is None:
            return "no search"
        residual = self.slicer.residual_v(result.trim)
        return (f"code {result.code} range_err {result.range_err} done {result.done} trim {result.trim:05b} "
                f"(offset {1e3 * self.slicer.offset_v:+.2f} mV, residual {1e3 * residual:+.2f} mV) "
                f"after {result.cycles} cycles")

    def trim_fault(self, result):
        """The trim must leave the offset within a step, plus three sigma of the noise at Q 1."""
        limit = self.slicer_record.trim_step_v + 3 * self.filter.noise(1)
        residual = self.slicer.residual_v(result.trim)
        if abs(residual) > limit:
            return f"residual over {1e3 * limit:.2f} mV"
        return None

    def case(self, name, problems, result, verdict="FAIL"):
        problems = [problem for problem in problems if problem]
        verdict = verdict if problems else "pass"
        line = f"{verdict} {self.test}: {name}: {self.describe(result)}"
        if problems:
            line += "; " + "; ".join(problems)
        self.cases.append(line)
        record_cases([line])
        dut_log = self.dut._log.info if verdict == "pass" else self.dut._log.warning
        dut_log(line)
        return verdict

    def finish(self):
        monitor = [f"FAIL {self.test}: monitor: {message}" for message in self.errors]
        self.cases += monitor
        record_cases(monitor)
        failed = [line for line in self.cases if line.startswith("FAIL")]
        assert not failed, f"{len(failed)} failed cases, first: {failed[0]}"


def search_problems(bench, result, accepted, range_expected):
    if result is None:
        return ["the search did not start or an output was unknown"]
    return [
        None if result.done else "done low",
        None if result.cycles <= SEARCH_LIMIT else "still busy",
        None if result.range_err == int(range_expected) else f"range_err {result.range_err}",
        None if result.code in accepted else f"code outside {sorted(accepted)}",
        bench.trim_fault(result),
    ]


@cocotb.test()
async def lock_across_range(dut):
    """Final code against the model's zero-phase code at Q 5, over the tuning range and several parts."""
    bench = await Bench.start(dut, "lock_across_range")
    for f_mhz in LOCK_REFERENCES_MHZ:
        for part in PARTS:
            f_ref = bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part}")
            accepted, outside = zero_phase_codes(bench.filter.lock_samples(f_ref))
            result = await bench.search()
            problems = search_problems(bench, result, accepted, False)
            if outside:
                problems.append("the model puts this reference outside the range")
            verdict = "FAIL"
            if result is not None and result.code not in accepted and sum(map(bool, problems)) == 1:
                residual = bench.slicer.residual_v(search_trim(result.trim))
                samples = bench.filter.lock_samples(f_ref)
                if result.code in tolerance_codes(samples, accepted, residual, bench.filter.noise(5)):
                    problems.append("the offset left at the Q 5 steps moves the crossing by a code")
                    verdict = "MISS"
            bench.case(f"{f_mhz} MHz part {part}", problems, result, verdict)
    bench.finish()


@cocotb.test()
async def outside_range(dut):
    """A reference outside the tuning range flags the range and leaves the code at the end stop."""
    bench = await Bench.start(dut, "outside_range")
    for f_mhz in OUTSIDE_REFERENCES_MHZ:
        for part in PARTS:
            f_ref = bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part}")
            accepted, outside = zero_phase_codes(bench.filter.lock_samples(f_ref))
            result = await bench.search()
            problems = search_problems(bench, result, accepted, True)
            if not outside:
                problems.append(f"the model puts this reference inside the range, at {sorted(accepted)}")
            bench.case(f"{f_mhz} MHz part {part}", problems, result)
    bench.finish()


@cocotb.test()
async def missing_tone(dut):
    """With no tone at the filter's input the search must flag the range."""
    bench = await Bench.start(dut, "missing_tone")
    for f_mhz in (2, 5):
        for part in PARTS:
            bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part}", tone_reaches_filter=False)
            result = await bench.search()
            problems = ["the search did not start or an output was unknown"] if result is None else [
                None if result.done else "done low",
                None if result.range_err else "range_err low",
                bench.trim_fault(result),
            ]
            bench.case(f"{f_mhz} MHz part {part}", problems, result)
    bench.finish()


@cocotb.test()
async def abort_on_en_low(dut):
    """en falling in a search drops busy and keeps the code and trim held before it."""
    bench = await Bench.start(dut, "abort_on_en_low")
    f_ref = bench.part(1, 2e6, "held")
    accepted, _ = zero_phase_codes(bench.filter.lock_samples(f_ref))
    held = await bench.search()
    bench.case("search before the aborts", search_problems(bench, held, accepted, False), held)

    for abort_at in (5, 20, 40, 70):
        bench.part(1, 8e6, f"abort at {abort_at}")
        result = await bench.search(abort_at=abort_at)
        problems = []
        if result is None or held is None:
            problems.append("the search did not start or an output was unknown")
        else:
            if result.cycles > abort_at + 4:
                problems.append(f"busy high {result.cycles - abort_at} cycles after en fell")
            await bench.cycles(3)
            state = bench.read()
            if state is None:
                problems.append("an output was unknown")
            else:
                if (state["code"], state["trim"]) != (held.code, held.trim):
                    problems.append(f"code {state['code']} trim {state['trim']:05b} after the abort, "
                                    f"held {held.code} {held.trim:05b}")
                if state["busy"] or state["done"] or state["tone"] or state["sen"] or state["sfall"]:
                    problems.append("busy, done, tone, sen or sfall high after the abort")
        bench.case(f"en low at busy cycle {abort_at}", problems, result)
        await bench.power_up()

    f_ref = bench.part(1, 8e6, "after the aborts")
    accepted, _ = zero_phase_codes(bench.filter.lock_samples(f_ref))
    result = await bench.search()
    bench.case("search after the aborts", search_problems(bench, result, accepted, False), result)
    bench.finish()


@cocotb.test()
async def start_during_search(dut):
    """Start pulses during a search change nothing: the same trials, decisions and result as without them."""
    bench = await Bench.start(dut, "start_during_search")
    runs = []
    for starts_at in ((), (2, 10, 23, 40, 60, 74)):
        bench.part(3, 1e6, "before")
        await bench.search()
        f_ref = bench.part(3, 3e6, "search")
        runs.append(await bench.search(starts_at=starts_at))
    plain, disturbed = runs
    accepted, _ = zero_phase_codes(bench.filter.lock_samples(f_ref))
    problems = search_problems(bench, disturbed, accepted, False)
    if plain is None or disturbed is None:
        problems.append("a search did not start")
    elif (plain.trace, plain.evaluations) != (disturbed.trace, disturbed.evaluations):
        problems.append(f"{plain.cycles} cycles without the pulses and {disturbed.cycles} with them, "
                        "trials or decisions differ")
    bench.case("start pulses at busy cycles 2, 10, 23, 40, 60 and 74", problems, disturbed)
    bench.finish()


@cocotb.test()
async def start_before_ready(dut):
    """A start within 8 REF cycles of en rising is ignored, and one after the wake-up count is taken."""
    bench = await Bench.start(dut, "start_before_ready")
    f_ref = bench.part(4, 5e6, "held")
    accepted, _ = zero_phase_codes(bench.filter.lock_samples(f_ref))
    held = await bench.search()
    bench.case("search before", search_problems(bench, held, accepted, False), held)

    for delay in range(1, 9):
        await bench.power_down()
        await FallingEdge(dut.clk)
        await Timer(29, "ns")
        dut.en.value = 1
        await bench.cycles(delay)
        await FallingEdge(dut.clk)
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        taken = False
        for _ in range(20):
            await RisingEdge(dut.clk)
            await ReadOnly()
            taken |= int(dut.busy.value) == 1
        problems = ["busy rose"] if taken else []
        bench.case(f"start {delay} cycles after en rose", problems, None if taken else held)

    await bench.power_down()
    await FallingEdge(dut.clk)
    await Timer(29, "ns")
    dut.en.value = 1
    await bench.cycles(8)
    f_ref = bench.part(4, 7e6, "after wake-up")
    accepted, _ = zero_phase_codes(bench.filter.lock_samples(f_ref))
    result = await bench.search()
    bench.case("start 12 cycles after en rose", search_problems(bench, result, accepted, False), result)
    bench.finish()


@cocotb.test()
async def q_code_after_search(dut):
    """q_code 0 to 7 after a search select Q by the table, and the code and trim stay held."""
    bench = await Bench.start(dut, "q_code_after_search")
    f_ref = bench.part(5, 4e6, "held")
    accepted, _ = zero_phase_codes(bench.filter.lock_samples(f_ref))
    held = await bench.search()
    bench.case("search before", search_problems(bench, held, accepted, False), held)
    for value in range(8):
        await FallingEdge(dut.clk)
        await Timer(13, "ns")
        dut.q_code.value = value
        await bench.cycles(2)
        await ReadOnly()
        state = bench.read()
        problems = []
        if state is None or held is None:
            problems.append("an output was unknown or no search")
        else:
            if state["q"] != Q_CODE_SETTING[value]:
                problems.append(f"qsel {state['qsel']:05b}, Q {Q_CODE_SETTING[value]} expected")
            if (state["code"], state["trim"], state["busy"], state["done"]) != (held.code, held.trim, 0, 1):
                problems.append(f"code {state['code']} trim {state['trim']:05b} busy {state['busy']} "
                                f"done {state['done']}")
        bench.case(f"q_code {value}", problems, held)
        await FallingEdge(dut.clk)
    bench.finish()
