import json
import os
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

import duitune_model as model
from search import one_step_short as search_trim
from slicer_model import Filter, Slicer, part_offset, tolerance_codes, zero_phase_codes

LOCK_REFERENCES_MHZ = (0.5, 0.75, 1, 1.5, 2, 3, 4, 5, 6, 7, 8, 9, 10)
OUTSIDE_REFERENCES_MHZ = (0.04, 0.06, 18, 21)
PARTS = range(1, 9)
LATCH_DELAY_PS = 1000
SEARCH_LIMIT = 200
READY_EDGE = 20
WAKE_CYCLES = READY_EDGE + 4
Q_CODE_SETTING = {0: 1, 1: 2, 2: 3, 3: 5, 4: 10, 5: 1, 6: 1, 7: 1}
OUTPUTS = ("therm", "th", "tq", "code", "qsel", "trim", "tone", "sen", "sfall", "busy", "done", "range_err")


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
    taken_ps: int


class Bench:
    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.filter, self.slicer_record = Model.get()
        self.slicer = None
        self.errors = []
        self.cases = []
        self.evaluations = []
        self.stop_level = None
        self.stopped = Event()
        self.resume = Event()
        self.set_reference(5e6)

    @classmethod
    async def start(cls, dut, test):
        bench = cls(dut, test)
        # en starts high, so that the clear of the en synchroniser (rst_n & en) falls with reset;
        # an event simulator never sees a clear that is low from time zero
        dut.rst_n.value = 1
        dut.start.value = 0
        dut.en.value = 1
        dut.q_code.value = 3
        dut.dec.value = 0
        await Timer(1, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        dut.en.value = 0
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
        code = values["code"]
        if (values["therm"], values["th"], values["tq"]) != ((1 << (code >> 2)) - 1, (code >> 1) & 1, code & 1):
            self.error(f"therm {values['therm']:031b} th {values['th']} tq {values['tq']} is not code {code}")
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
                        self.slicer.advance(state["code"], state["q"], state["tone"])

                self.dut.clk.value = int(rising)
                if evaluate:
                    decision = self.evaluate(rising, state)
                    await Timer(LATCH_DELAY_PS, "ps")
                    self.dut.dec.value = int(decision)
                    await Timer(self.half_ps - LATCH_DELAY_PS, "ps")
                else:
                    await Timer(self.half_ps, "ps")

                # REF held at this level until resumed
                if self.stop_level == int(rising):
                    self.stopped.set()
                    await self.resume.wait()
                    self.resume.clear()

    def evaluate(self, rising, state):
        if self.slicer is None:
            self.error("slicer evaluated outside a search")
            return False
        if state["q"] is None:
            return False
        decision = self.slicer.decide(rising, state["q"], state["trim"])
        self.evaluations.append((rising, state["code"], state["q"], state["trim"], decision))
        return decision

    async def _watch(self, signal, name, selected):
        """An enable may move only while REF deselects it, or the slicer sees a clock edge off REF's edges.

        Reset and en low clear both at once, and the slicer is then off.
        """
        while True:
            await signal.value_change
            if int(self.dut.rst_n.value) == 1 and int(self.dut.en.value) == 1 and int(self.dut.clk.value) == selected:
                self.error(f"{name} moved while the slicer clock selects it")

    async def stop_ref(self, level):
        """REF stops at the given level once it next reaches it."""
        self.stopped.clear()
        self.stop_level = level
        await self.stopped.wait()

    def restart_ref(self):
        self.stop_level = None
        self.resume.set()

    # stimulus
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def power_up(self):
        await FallingEdge(self.dut.clk)
        await Timer(37, "ns")
        self.dut.en.value = 1
        await self.cycles(WAKE_CYCLES)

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

    async def search(self, starts_at=(), abort_at=None, start_offset_ps=None):
        """One search from a start pulse, with more start pulses or en dropped at given busy cycles.

        With start_offset_ps, start rises that far from a REF rising edge (negative before it) and
        is held until busy rises.
        """
        dut = self.dut
        await self.cycles(4)
        first = len(self.evaluations)
        await FallingEdge(dut.clk)
        self.start_edge_ps = cocotb.utils.get_sim_time("ps") + self.half_ps
        if start_offset_ps is None:
            dut.start.value = 1
            await FallingEdge(dut.clk)
            dut.start.value = 0
        else:
            await Timer(self.half_ps + start_offset_ps, "ps")
            dut.start.value = 1

        waited = 0
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.busy.value) == 1:
                break
            waited += 1
            if waited > 4:
                await FallingEdge(dut.clk)
                dut.start.value = 0
                return None
        taken_ps = cocotb.utils.get_sim_time("ps")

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
                      self.evaluations[first:], taken_ps)

    def now(self):
        """The outputs as a Result of no search cycles, or None where one is unknown."""
        state = self.read()
        if state is None:
            return None
        return Result(state["code"], state["trim"], state["range_err"], state["done"], 0, [], [], 0)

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


def lock_case(bench, name, result, f_ref, extra=()):
    """A search that must lock: a lock one code outside the accepted pair that the residual offset
    at the Q 5 steps explains is a listed miss."""
    accepted, outside = zero_phase_codes(bench.filter.lock_samples(f_ref))
    problems = search_problems(bench, result, accepted, False) + list(extra)
    if outside:
        problems.append("the model puts this reference outside the range")
    verdict = "FAIL"
    if result is not None and result.code not in accepted and sum(map(bool, problems)) == 1:
        residual = bench.slicer.residual_v(search_trim(result.trim))
        samples = bench.filter.lock_samples(f_ref)
        if result.code in tolerance_codes(samples, accepted, residual, bench.filter.noise(5)):
            problems.append("the offset left at the Q 5 steps moves the crossing by a code")
            verdict = "MISS"
    return bench.case(name, problems, result, verdict)


@cocotb.test()
async def lock_across_range(dut):
    """Final code against the model's zero-phase code at Q 5, over the tuning range and several parts."""
    bench = await Bench.start(dut, "lock_across_range")
    for f_mhz in LOCK_REFERENCES_MHZ:
        for part in PARTS:
            f_ref = bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part}")
            result = await bench.search()
            lock_case(bench, f"{f_mhz} MHz part {part}", result, f_ref)
    bench.finish()


@cocotb.test()
async def outside_range(dut):
    """A reference outside the tuning range flags the range. A search that saw the tone ends at the end
    stop; below the range every trial reads the residual offset, and a part whose residual reads lag
    sees no tone and keeps the code and trim held before."""
    bench = await Bench.start(dut, "outside_range")
    for f_mhz in OUTSIDE_REFERENCES_MHZ:
        for part in PARTS:
            f_ref = bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part}")
            accepted, outside = zero_phase_codes(bench.filter.lock_samples(f_ref))
            held = bench.read()
            result = await bench.search()
            name = f"{f_mhz} MHz part {part}"
            problems = search_problems(bench, result, accepted, True)
            if any(problems) and result is not None and held is not None \
                    and (result.code, result.trim) == (held["code"], held["trim"]):
                name += ", no tone seen, held code kept"
                problems = [None if result.done else "done low", None if result.range_err else "range_err low"]
            if not outside:
                problems.append(f"the model puts this reference inside the range, at {sorted(accepted)}")
            bench.case(name, problems, result)
    bench.finish()


def held_problems(now, held, what):
    """The code and trim held before, after a search or a wake-up that must not overwrite them."""
    if now is None or held is None:
        return ["an output was unknown or no search"]
    if (now.code, now.trim) != (held.code, held.trim):
        return [f"code {now.code} trim {now.trim:05b} {what}, held {held.code} {held.trim:05b}"]
    return []


@cocotb.test()
async def missing_tone(dut):
    """With no tone at the filter's input the search must flag the range and keep the code and trim held."""
    bench = await Bench.start(dut, "missing_tone")
    for f_mhz in (2, 5):
        for part in PARTS:
            bench.part(part, 1.5 * f_mhz * 1e6, f"{f_mhz} MHz part {part} held")
            held = await bench.search()
            bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part}", tone_reaches_filter=False)
            result = await bench.search()
            problems = ["the search did not start or an output was unknown"] if result is None else [
                None if result.done else "done low",
                None if result.range_err else "range_err low",
                *held_problems(result, held, "after the search"),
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


async def busy_edge(bench, limit):
    """The REF rising edge, counted from 1 after the call, at which busy is first high, or None."""
    for edge in range(1, limit + 1):
        await RisingEdge(bench.dut.clk)
        await ReadOnly()
        if int(bench.dut.busy.value) == 1:
            return edge
    return None


@cocotb.test()
async def start_before_ready(dut):
    """A start is taken at the 20th REF rising edge after en rises at the earliest.

    A one-cycle pulse sampled at edge d + 1 after en rises reaches the end of the synchroniser at
    edge d + 2, so pulses up to d = 16 are gone by edge 20 and ignored, and d = 17 is taken there.
    """
    bench = await Bench.start(dut, "start_before_ready")
    f_ref = bench.part(4, 5e6, "held")
    accepted, _ = zero_phase_codes(bench.filter.lock_samples(f_ref))
    held = await bench.search()
    bench.case("search before", search_problems(bench, held, accepted, False), held)

    for delay in range(1, READY_EDGE - 2):
        await bench.power_down()
        await FallingEdge(dut.clk)
        await Timer(29, "ns")
        dut.en.value = 1
        f_ref = bench.part(4, 7e6, f"after wake-up {delay}")
        await bench.cycles(delay)
        await FallingEdge(dut.clk)
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        taken = await busy_edge(bench, READY_EDGE + 4 - delay - 1)
        if delay < READY_EDGE - 3:
            problems = [] if taken is None else [f"busy rose at edge {delay + 1 + taken} after en rose"]
            bench.case(f"start {delay} cycles after en rose", problems, held)
            continue
        problems = [] if taken is not None and delay + 1 + taken == READY_EDGE else [
            f"busy at edge {None if taken is None else delay + 1 + taken} after en rose, {READY_EDGE} expected"]
        while int(dut.busy.value) == 1:
            await RisingEdge(dut.clk)
            await ReadOnly()
        lock_case(bench, f"start {delay} cycles after en rose", bench.now(), f_ref, problems)
        await FallingEdge(dut.clk)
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


async def stop_and_wake(bench, level, held, name):
    """en falls while REF is stopped at the given level, REF restarts, en rises, and nothing runs."""
    dut = bench.dut
    problems = []
    await bench.stop_ref(level)
    await Timer(700, "ns")
    dut.en.value = 0
    await Timer(1, "ns")
    await ReadOnly()
    state = bench.read()
    if state is None:
        problems.append("an output was unknown with en low")
    elif held is not None:
        if (state["code"], state["trim"]) != (held.code, held.trim):
            problems.append(f"code {state['code']} trim {state['trim']:05b} at once after en fell")
        if state["busy"] or state["tone"] or state["sen"] or state["sfall"]:
            problems.append("busy, tone, sen or sfall high at once after en fell")
    await Timer(20, "us")
    bench.restart_ref()
    await bench.cycles(10)
    await FallingEdge(dut.clk)
    await Timer(37, "ns")
    dut.en.value = 1
    taken = await busy_edge(bench, 3 * READY_EDGE)
    if taken is not None:
        problems.append(f"busy rose at edge {taken} after en rose")
    now = bench.now()
    problems += held_problems(now, held, "after the wake-up")
    bench.case(name, problems, now)


@cocotb.test()
async def ref_stopped_across_en(dut):
    """REF stops high or low, then en falls in a search or while idle: the outputs take the held code and
    trim at once, nothing resumes on wake-up, and a later search locks."""
    bench = await Bench.start(dut, "ref_stopped_across_en")
    f_ref = bench.part(2, 4e6, "held")
    held = await bench.search()
    lock_case(bench, "search before", held, f_ref)

    for level in (1, 0):
        for busy_at in (None, 12, 60):
            what = "idle" if busy_at is None else f"at busy cycle {busy_at}"
            if busy_at is not None:
                bench.part(2, 9e6, f"aborted {level} {busy_at}")
                await FallingEdge(dut.clk)
                dut.start.value = 1
                await FallingEdge(dut.clk)
                dut.start.value = 0
                await bench.cycles(2 + busy_at)
            await stop_and_wake(bench, level, held, f"REF stopped {'high' if level else 'low'} {what}")

            f_ref = bench.part(2, 6e6, f"after {level} {busy_at}")
            result = await bench.search()
            lock_case(bench, f"search after REF stopped {'high' if level else 'low'} {what}", result, f_ref)
            held = result
    bench.finish()


@cocotb.test()
async def start_held_across_power_down(dut):
    """en falls, REF stops half a cycle later, and start is high on wake-up. A start held since before
    the power-down has had its search and starts nothing; one raised during it is taken at edge 20."""
    bench = await Bench.start(dut, "start_held_across_power_down")
    f_ref = bench.part(6, 3e6, "held")
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await busy_edge(bench, 4)
    while int(dut.busy.value) == 1:
        await RisingEdge(dut.clk)
        await ReadOnly()
    held = bench.now()
    lock_case(bench, "search with start held", held, f_ref)

    for raised_in_power_down in (False, True):
        f_ref = bench.part(6, 8e6, f"wake-up {raised_in_power_down}")
        await FallingEdge(dut.clk)
        if raised_in_power_down:
            dut.start.value = 0
            await bench.cycles(4)
        await RisingEdge(dut.clk)
        await Timer(37, "ns")
        dut.en.value = 0
        await bench.stop_ref(0)
        await Timer(5, "us")
        dut.start.value = 1
        await Timer(15, "us")
        bench.restart_ref()
        await bench.cycles(5)
        await FallingEdge(dut.clk)
        await Timer(41, "ns")
        dut.en.value = 1
        taken = await busy_edge(bench, 3 * READY_EDGE)
        if not raised_in_power_down:
            now = bench.now()
            problems = [] if taken is None else [f"busy rose at edge {taken} after en rose"]
            problems += held_problems(now, held, "after the wake-up")
            bench.case("start held since before the power-down", problems, now)
            continue
        problems = [] if taken == READY_EDGE else [f"busy at edge {taken} after en rose, {READY_EDGE} expected"]
        while int(dut.busy.value) == 1:
            await RisingEdge(dut.clk)
            await ReadOnly()
        lock_case(bench, "start raised in power-down with REF stopped", bench.now(), f_ref, problems)
    await FallingEdge(dut.clk)
    dut.start.value = 0
    bench.finish()


@cocotb.test()
async def tone_less_after_good(dut):
    """A search that sees no tone after one that locked keeps its code and trim, with range_err and done high."""
    bench = await Bench.start(dut, "tone_less_after_good")
    for f_mhz, part in ((2, 1), (5, 6), (9, 7)):
        f_ref = bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part} good")
        held = await bench.search()
        lock_case(bench, f"{f_mhz} MHz part {part} good", held, f_ref)
        bench.part(part, f_mhz * 1e6, f"{f_mhz} MHz part {part} tone-less", tone_reaches_filter=False)
        result = await bench.search()
        problems = ["the search did not start or an output was unknown"] if result is None else [
            None if result.done else "done low",
            None if result.range_err else "range_err low",
            *held_problems(result, held, "after the tone-less search"),
        ]
        bench.case(f"{f_mhz} MHz part {part} tone-less", problems, result)
    bench.finish()


@cocotb.test()
async def start_across_ref_edge(dut):
    """start rising at 0.25 ns steps from 2 ns before to 2 ns after a REF rising edge starts one search,
    two edges after that REF edge when it rose before it and three when after it, with the same trials,
    decisions and result each time. The RTL has no metastability, so only the logic's part is run."""
    bench = await Bench.start(dut, "start_across_ref_edge")
    plain = None
    for step in range(-8, 9):
        offset_ps = 250 * step
        f_ref = bench.part(8, 6e6, "across the edge")
        result = await bench.search(start_offset_ps=offset_ps)
        problems = []
        if result is not None:
            edges = round((result.taken_ps - bench.start_edge_ps) / (2 * bench.half_ps))
            allowed = {2} if offset_ps < 0 else {3} if offset_ps > 0 else {2, 3}
            if edges not in allowed:
                problems.append(f"busy {edges} edges after the REF edge, {sorted(allowed)} expected")
            if plain is None:
                plain = result
            elif (plain.trace, plain.evaluations) != (result.trace, result.evaluations):
                problems.append("trials or decisions differ from the first position")
        lock_case(bench, f"start {offset_ps / 1000:+.2f} ns from REF's edge", result, f_ref, problems)
    bench.finish()
