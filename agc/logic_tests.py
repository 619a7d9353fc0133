import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from agc import loop
from agc.loop import B, CLOCK_PERIOD, CORNERS, VHI, VLO, W, Chain, Detector, Source, db, undb

PERIOD_NS = round(CLOCK_PERIOD * 1e9)
QUIET = 40e-6                   # a code held this long counts as settled
MANUAL_LATENCY = 3              # falling edges from MAN to CODE
RELEASE_LATENCY = 5             # falling edges from RST_N to CODE in manual mode
MIDDLE = (VLO * VHI) ** 0.5     # output peak aimed at inside the window
FREQUENCIES = (1e6, 2.7e6, 10e6)
OUTPUTS = ("clr", "code[4]", "code[3]", "code[2]", "code[1]", "code[0]")
SEED = 20240


# RESULTS

class Results:
    def __init__(self, test):
        self.test = test
        self.path = os.environ.get("AGC_CHECKS", "checks.jsonl")

    def write(self, record):
        with open(self.path, "a") as stream:
            stream.write(json.dumps(record) + "\n")

    def check(self, name, ok, detail=""):
        self.write({"test": self.test, "check": name, "ok": bool(ok), "detail": detail})
        return ok

    def figure(self, name, value):
        self.write({"test": self.test, "figure": name, "value": value})

    def finish(self, bench):
        self.write({"test": self.test, "unknown": sorted(bench.unknown)})
        self.write({"test": self.test, "finished": True})


# BENCH

class Bench:
    def __init__(self, dut, results):
        self.dut = dut
        self.results = results
        self.unknown = set()
        self.chain = None
        self.detector = None
        self.code = None
        self.clr = False
        self.index = 0
        self.changes = []           # (rising edge, new code)
        self.peaks = []
        self.clr_cycles = []
        self.forced = None          # (hi, lo) driven in place of the detector's
        self.rng = random.Random(SEED)
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False))

    def now(self):
        return get_sim_time("ns") * 1e-9

    def unknown_bits(self):
        text = str(self.dut.clr.value) + str(self.dut.code.value)
        return {name for name, char in zip(OUTPUTS, text) if char not in "01"}

    def read(self):
        self.unknown |= self.unknown_bits()
        code_text = str(self.dut.code.value)
        code = int(code_text, 2) if all(char in "01" for char in code_text) else None
        return code, str(self.dut.clr.value) == "1"

    async def cycle(self):
        """One clock period, sampled at its falling edge, with the chain's hits for the next edge."""
        await FallingEdge(self.dut.clk)
        self.index += 1
        edge = self.now() - CLOCK_PERIOD / 2
        code, self.clr = self.read()
        if code is not None and code != self.code:
            if self.code is not None:
                self.changes.append((edge, code))
            self.code = code
        if self.clr:
            self.clr_cycles.append(self.index)
        if self.chain is not None and self.code is not None:
            self.chain.set_code(edge, self.code)
            peak = self.chain.peak(edge, edge + CLOCK_PERIOD)
            hi, lo = self.detector.step(peak, self.clr)
            if self.forced is not None:
                hi, lo = self.forced
            self.dut.hi.value = int(hi)
            self.dut.lo.value = int(lo)
            self.peaks.append(peak)

    async def run(self, seconds):
        for _ in range(max(1, round(seconds / CLOCK_PERIOD))):
            await self.cycle()

    async def until(self, name, condition, limit):
        """Run until CONDITION holds, for at most LIMIT; a time-out is a failed check."""
        start = self.now()
        while not condition():
            if self.now() - start > limit:
                self.results.check(f"{name}: reached", False, f"not within {limit * 1e6:.0f} us")
                return False
            await self.cycle()
        return True

    async def until_change(self, name, limit=50e-6):
        count = len(self.changes)
        return await self.until(name, lambda: len(self.changes) > count, limit)

    async def restart(self, agc_en, man=31):
        """Reset for three cycles with the chain detached, released at a falling edge."""
        self.chain = None
        self.dut.rst_n.value = 0
        self.dut.agc_en.value = agc_en
        self.dut.man.value = man
        self.dut.hi.value = 0
        self.dut.lo.value = 0
        for _ in range(3):
            await self.cycle()
        self.dut.rst_n.value = 1

    def attach(self, gains, limits, source):
        self.chain = Chain(gains, source)
        self.detector = Detector(limits)
        self.chain.set_code(self.now() - CLOCK_PERIOD / 2, self.code)
        self.peaks = []

    async def settle(self, limit):
        """Run until the code has held for QUIET, or LIMIT and twice QUIET have passed."""
        start = self.now()
        while True:
            await self.run(W * CLOCK_PERIOD)
            now = self.now()
            last = max([start] + [time for time, _ in self.changes if time >= start])
            if now - last >= QUIET or now - start >= limit + 2 * QUIET:
                return

    def expected_time(self, gains, limits, amplitude, code):
        output = amplitude * undb(gains[code])
        if output >= limits.vhi:
            return loop.SETTLE_BUDGET
        if output < limits.vlo:
            return loop.release_bound(loop.release_codes(gains, code, amplitude, limits))
        return 0.0

    async def judge(self, name, gains, limits, amplitude, start, start_code):
        """Run to the end of a case that began at START from START_CODE, then check it."""
        bound = self.expected_time(gains, limits, amplitude, start_code)
        await self.settle(bound)
        check = self.results.check
        end = self.now()
        changes = [(time, code) for time, code in self.changes if time >= start]

        # steps of the loop
        codes = [start_code] + [code for _, code in changes]
        illegal = [(a, b) for a, b in zip(codes, codes[1:]) if not loop.agc_step_ok(a, b)]
        check(f"{name}: steps", not illegal,
              f"{len(illegal)} of {len(changes)} changes illegal, first {illegal[:1]}")

        # final code and amplitude
        peak = loop.final_peak(self.peaks, 2 * W)
        if amplitude * undb(gains[31]) < limits.vlo:
            check(f"{name}: saturates at 31", self.code == 31, f"code {self.code}")
        elif amplitude * undb(gains[0]) >= limits.vhi:
            check(f"{name}: saturates at 0", self.code == 0, f"code {self.code}")
        else:
            check(f"{name}: final peak in window", limits.contains(peak),
                  f"{peak:.4f} V at code {self.code}, window {limits.vlo:.4f} to {limits.vhi:.4f} V")

        # steady code and windows
        late = loop.changes_between(changes, end - QUIET, end + CLOCK_PERIOD)
        check(f"{name}: steady", late == 0, f"{late} code changes in the last {QUIET * 1e6:.0f} us")
        quiet_cycles = [c for c in self.clr_cycles if c > self.index - round(QUIET / CLOCK_PERIOD)]
        spacing = {b - a for a, b in zip(quiet_cycles, quiet_cycles[1:])}
        check(f"{name}: clr every window", len(quiet_cycles) >= 2 and spacing == {W},
              f"{len(quiet_cycles)} pulses, spacings {sorted(spacing)} cycles")

        # time
        taken = loop.settle_time(changes, start)
        check(f"{name}: settle time", taken <= bound,
              f"{taken * 1e6:.1f} us against {bound * 1e6:.1f} us")
        return taken

    async def case(self, name, gains, limits, source, start_code=31):
        """Reset, start the loop at START_CODE on SOURCE and judge where it settles."""
        if start_code == 31:
            await self.restart(agc_en=1)
            self.attach(gains, limits, source)
        else:
            await self.restart(agc_en=0, man=start_code)
            self.attach(gains, limits, source)
            await self.run(10e-6)
            self.dut.agc_en.value = 1
        start = self.now()
        return await self.judge(name, gains, limits, source.amplitude(start), start, self.code)

    def source(self, amplitude, frequency=1e6):
        return Source(amplitude, frequency, self.rng.uniform(0.0, 6.283))

    async def check_reset_values(self, name):
        await Timer(1, unit="ns")
        code, clr = self.read()
        self.results.check(f"{name}: reset values", code == 31 and not clr,
                           f"code {code}, clr {int(clr)}")


def sweep_levels(gains, count):
    """Input amplitudes from 3 dB under VLO at code 31 to 3 dB over VHI at code 0."""
    low = db(VLO / undb(gains[31])) - 3.0
    high = db(VHI / undb(gains[0])) + 3.0
    return [undb(low + (high - low) * k / (count - 1)) for k in range(count)]


# TESTS

@cocotb.test()
async def unknown_outputs(dut):
    results = Results("unknown_outputs")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bench = Bench(dut, results)
    seen = set()

    async def monitor():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            seen.update(bench.unknown_bits())

    cocotb.start_soon(monitor())

    # inputs left floating in reset
    for _ in range(5):
        await bench.cycle()
    await bench.check_reset_values("unknown_outputs/floating inputs")

    dut.agc_en.value = 0
    dut.man.value = 10
    dut.hi.value = 0
    dut.lo.value = 0
    await bench.cycle()
    dut.rst_n.value = 1
    await bench.run(1e-6)

    # loop, then a reset between edges
    gains = loop.load_gains()["tt"]
    bench.attach(gains, loop.thresholds(), bench.source(VHI * undb(6.0) / undb(gains[20])))
    dut.agc_en.value = 1
    await bench.run(30e-6)
    await Timer(17, unit="ns")
    dut.rst_n.value = 0
    await bench.check_reset_values("unknown_outputs/reset in the loop")
    await bench.run(0.2e-6)
    dut.rst_n.value = 1
    await bench.run(20e-6)

    bench.unknown |= seen
    results.finish(bench)


@cocotb.test()
async def manual_mode(dut):
    results = Results("manual_mode")
    bench = Bench(dut, results)
    await bench.restart(agc_en=0, man=31)
    rng = random.Random(SEED + 1)

    # every code twice, held 1 to 8 cycles, with random hits
    codes = list(range(32)) * 2
    rng.shuffle(codes)
    applied = []
    misses, clr_cycles, first_miss = 0, 0, ""
    for value in codes:
        for _ in range(rng.randint(1, 8)):
            await bench.cycle()
            if len(applied) >= MANUAL_LATENCY + RELEASE_LATENCY:
                expected = applied[-MANUAL_LATENCY]
                if bench.code != expected:
                    misses += 1
                    first_miss = first_miss or f"code {bench.code} where man was {expected}"
            clr_cycles += bench.clr
            dut.man.value = value
            dut.hi.value = rng.getrandbits(1)
            dut.lo.value = rng.getrandbits(1)
            applied.append(value)

    results.check("manual_mode: code follows man", misses == 0, f"{misses} misses, first {first_miss}")
    results.check("manual_mode: clr low", clr_cycles == 0, f"{clr_cycles} cycles with clr high")
    results.finish(bench)


@cocotb.test()
async def level_sweep(dut):
    results = Results("level_sweep")
    bench = Bench(dut, results)
    tables = loop.load_gains()
    cases = list(loop.threshold_cases().items())
    for corner in CORNERS:
        gains = tables[corner]
        for k, amplitude in enumerate(sweep_levels(gains, 14)):
            limits_name, limits = cases[k % len(cases)]
            frequency = FREQUENCIES[k % len(FREQUENCIES)]
            for start_code in (31, 0):
                name = f"sweep/{corner}/{limits_name}/{db(amplitude):.1f}dBV/from{start_code}"
                await bench.case(name, gains, limits, bench.source(amplitude, frequency), start_code)
    results.finish(bench)


@cocotb.test()
async def attack_12db(dut):
    results = Results("attack_12db")
    bench = Bench(dut, results)
    tables = loop.load_gains()
    longest = 0.0
    for corner in CORNERS:
        gains = tables[corner]
        amplitude = VHI * undb(12.0) / undb(gains[31])
        for limits_name, limits in loop.threshold_cases().items():
            taken = await bench.case(f"attack12/{corner}/{limits_name}", gains, limits,
                                     bench.source(amplitude))
            longest = max(longest, taken)
    results.figure("settle_12db_us", longest * 1e6)
    results.finish(bench)


@cocotb.test()
async def steps_20db(dut):
    results = Results("steps_20db")
    bench = Bench(dut, results)
    tables = loop.load_gains()
    cases = list(loop.threshold_cases().items())
    longest_up, longest_down = 0.0, 0.0
    for index, corner in enumerate(CORNERS):
        gains = tables[corner]
        for limits_name, limits in (cases[0], cases[1 + index]):
            name = f"step20/{corner}/{limits_name}"
            amplitude = MIDDLE / undb(gains[8])
            source = bench.source(amplitude)
            await bench.case(f"{name}/start", gains, limits, source)

            start, code = bench.now(), bench.code
            source.step(start, amplitude / 10.0)
            longest_down = max(longest_down, await bench.judge(
                f"{name}/down", gains, limits, amplitude / 10.0, start, code))

            start, code = bench.now(), bench.code
            source.step(start, amplitude)
            longest_up = max(longest_up, await bench.judge(
                f"{name}/up", gains, limits, amplitude, start, code))
    results.figure("step20_down_us", longest_down * 1e6)
    results.figure("step20_up_us", longest_up * 1e6)
    results.finish(bench)


@cocotb.test()
async def uniform_steps(dut):
    results = Results("uniform_steps")
    bench = Bench(dut, results)
    worst = [(name, limits) for name, limits in loop.threshold_cases().items() if name != "nominal"]
    for step_db in (1.5, 0.5):
        gains = loop.uniform_gains(step_db)
        for limits_name, limits in worst:
            for k, amplitude in enumerate(sweep_levels(gains, 6)):
                start_code = 31 if k % 2 == 0 else 0
                name = f"uniform{step_db}dB/{limits_name}/{db(amplitude):.1f}dBV/from{start_code}"
                await bench.case(name, gains, limits, bench.source(amplitude), start_code)
    results.finish(bench)


@cocotb.test()
async def overrange_burst(dut):
    results = Results("overrange_burst")
    bench = Bench(dut, results)
    tables = loop.load_gains()
    limits = loop.thresholds()
    for corner in CORNERS:
        gains = tables[corner]
        name = f"burst/{corner}"
        burst = VHI * undb(6.0) / undb(gains[0])
        source = bench.source(burst)
        await bench.case(f"{name}/burst", gains, limits, source, start_code=16)
        await bench.run(20e-6)
        results.check(f"{name}: held at 0", bench.code == 0, f"code {bench.code}")

        inside = MIDDLE / undb(gains[20])
        start, code = bench.now(), bench.code
        source.step(start, inside)
        await bench.judge(f"{name}/after", gains, limits, inside, start, code)
    results.finish(bench)


@cocotb.test()
async def mode_changes(dut):
    results = Results("mode_changes")
    bench = Bench(dut, results)
    check = results.check
    gains = loop.load_gains()["tt"]
    limits = loop.thresholds()

    async def to_manual(name, man):
        """Drop AGC_EN at a falling edge, then check CODE and CLR for 100 cycles."""
        dut.man.value = man
        dut.agc_en.value = 0
        codes, clr_cycles = [], 0
        for k in range(100):
            await bench.cycle()
            codes.append(bench.code)
            clr_cycles += bench.clr and k >= MANUAL_LATENCY - 1
        check(f"{name}: code takes man", codes[MANUAL_LATENCY - 1:] == [man] * (101 - MANUAL_LATENCY),
              f"codes {codes[:6]} for man {man}")
        check(f"{name}: clr low", clr_cycles == 0, f"{clr_cycles} cycles with clr high")

    # manual to AGC, under the window
    source = bench.source(MIDDLE / undb(gains[20]))
    await bench.case("mode/manual to agc from 2", gains, limits, source, start_code=2)

    # AGC to manual when settled, then back on a tone 12 dB above the window
    await to_manual("mode/agc to manual settled", 9)
    source.step(bench.now(), VHI * undb(12.0) / undb(gains[31]))
    dut.man.value = 31
    await bench.run(10e-6)
    dut.agc_en.value = 1
    start = bench.now()
    await bench.judge("mode/manual to agc from 31", gains, limits, source.amplitude(start), start, 31)

    # AGC to manual during an attack, right after a code change
    await bench.restart(agc_en=1)
    bench.attach(gains, limits, bench.source(VHI * undb(12.0) / undb(gains[31])))
    await bench.until_change("mode/agc to manual in blanking")
    await to_manual("mode/agc to manual in blanking", 23)
    results.finish(bench)


@cocotb.test()
async def reset_in_every_state(dut):
    results = Results("reset_in_every_state")
    bench = Bench(dut, results)
    check = results.check
    tables = loop.load_gains()
    limits = loop.thresholds()

    async def reset_and_resume(name, gains, source):
        """Assert RST_N between edges, hold it for three cycles with both hits high,
        release in AGC mode and check that the loop starts over from 31."""
        await Timer(13, unit="ns")
        dut.rst_n.value = 0
        await bench.check_reset_values(name)
        dut.agc_en.value = 1
        bench.forced = (1, 1)
        held = []
        for _ in range(3):
            await bench.cycle()
            held.append((bench.code, bench.clr))
        check(f"{name}: held in reset", held == [(31, False)] * 3, f"code and clr {held}")
        dut.rst_n.value = 1
        bench.forced = None
        start = bench.now()
        early = []
        for _ in range(B + 4):
            await bench.cycle()
            early.append(bench.code)
        check(f"{name}: no decision in blanking", early == [31] * (B + 4), f"codes {sorted(set(early))}")
        await bench.judge(f"{name}/after", gains, limits, source.amplitude(start), start, 31)

    for corner in ("tt", "slow_cold"):
        gains = tables[corner]
        attack = VHI * undb(12.0) / undb(gains[31])

        # manual
        await bench.restart(agc_en=0, man=7)
        source = bench.source(MIDDLE / undb(gains[12]))
        bench.attach(gains, limits, source)
        await bench.run(2e-6)
        await reset_and_resume(f"reset/{corner}/manual", gains, source)
        await bench.restart(agc_en=0, man=7)
        codes = []
        for _ in range(10):
            await bench.cycle()
            codes.append(bench.code)
        expected = [31] * (RELEASE_LATENCY - 1) + [7] * (11 - RELEASE_LATENCY)
        check(f"reset/{corner}/manual: man loaded after release", codes == expected, f"codes {codes}")

        # settling, at the edge of a code change, and blanking, halfway through
        for label, delay in (("settling", 0), ("blanking", B // 2)):
            await bench.restart(agc_en=1)
            source = bench.source(attack)
            bench.attach(gains, limits, source)
            await bench.until_change(f"reset/{corner}/{label}")
            for _ in range(delay):
                await bench.cycle()
            await reset_and_resume(f"reset/{corner}/{label}", gains, source)

        # mid-window on a settled tone
        source = bench.source(MIDDLE / undb(gains[15]))
        await bench.case(f"reset/{corner}/window", gains, limits, source)
        await bench.until(f"reset/{corner}/mid-window", lambda: bench.clr, 2 * W * CLOCK_PERIOD)
        for _ in range(W // 2):
            await bench.cycle()
        await reset_and_resume(f"reset/{corner}/mid-window", gains, source)

        # both ends
        for label, amplitude, start_code in (("at 0", VHI * undb(6.0) / undb(gains[0]), 16),
                                             ("at 31", VLO * undb(-6.0) / undb(gains[31]), 31)):
            source = bench.source(amplitude)
            await bench.case(f"reset/{corner}/saturated {label}", gains, limits, source, start_code)
            await reset_and_resume(f"reset/{corner}/saturated {label}", gains, source)
    results.finish(bench)


@cocotb.test()
async def model_matches_rtl(dut):
    results = Results("model_matches_rtl")
    bench = Bench(dut, results)
    await bench.cycle()
    rtl = {"W": int(dut.W.value), "B": int(dut.B.value)}
    results.check("model_matches_rtl: W and B", rtl == {"W": W, "B": B},
                  f"RTL {rtl}, model W {W}, B {B}")
    results.finish(bench)
