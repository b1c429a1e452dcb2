"""irota_ctrl in closed loop around the sampled loop model"""

import math
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from irota import model
from logic_cases import BAD_SETTINGS, CORNERS, SETTINGS, UNREACHABLE
from logic_trace import PRESET_CYCLES, RESET, SETTLE_CYCLES, decode, ever, overlaps, rises, trials, window

PERIOD_PS = 12800
PERIOD = PERIOD_PS * 1e-12


def sequence_bound(k):
    """Cycles from a start to the last at which locked or cal_fail may rise: hold, four trials, eight windows."""
    return PRESET_CYCLES + 4 * (SETTLE_CYCLES + window(k)) + 8 * window(k) + 16


def parameters(corner):
    folder = os.environ.get("IROTA_LOGIC_PARAMETERS")
    if not folder:
        raise RuntimeError("IROTA_LOGIC_PARAMETERS names no folder of model parameters")
    return model.Parameters.load(Path(folder) / f"model_{corner}.json")


def search_bands(parameters, k):
    """Bands the search may choose: the model's own choice, and its choice with the ring one count faster or slower.

    A window's count can be one off the model's rounded count, depending on where the fb8 edges fall, so
    a band whose count ties with its neighbour's within a count may go either way.
    """
    share = 1 / (128 * model.setting(k))
    return sorted({model.search_band(parameters.scaled(factor), k)[0] for factor in (1 - share, 1, 1 + share)})


def preset_hz(parameters, band):
    """The model's ring frequency in band at the preset voltage, once the bias has settled."""
    loop = model.Loop(parameters)
    loop.advance(200e-9, k=8, m=1, band=band, preset=True, pump=False)
    return loop.ring_hz


class Bench:
    """The DUT and the model's loop, stepped together one clk cycle at a time."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.loop = model.Loop(parameters)
        self.log = cocotb.log
        self.trace = []
        self.pending = {}
        self.origin = self.now = 0
        self.out = None

    @classmethod
    async def begin(cls, dut, parameters, relock=False):
        """Reset the DUT, release it, and start the loop at a rising edge of clk."""
        bench = cls(dut, parameters)
        for name, value in (("rst_n", 0), ("start", 0), ("k_req", 0), ("relock_en", int(relock)), ("fb8", 0)):
            getattr(dut, name).value = value
        for _ in range(3):
            await RisingEdge(dut.clk)
        await ReadOnly()
        bench.origin = bench.now = round(get_sim_time("ps"))
        bench.drive(rst_n=1)
        await bench.step()
        return bench

    @property
    def cycle(self):
        return len(self.trace)

    def drive(self, **inputs):
        """Inputs to apply at the middle of the present cycle."""
        self.pending.update(inputs)

    async def step(self):
        """Read the outputs at this edge, run the model over the cycle, and move to the next edge."""
        word = self.dut.outputs.value
        if not word.is_resolvable:
            raise AssertionError(f"cycle {self.cycle}: unknown outputs {word}")
        out = self.out = decode(word.to_unsigned())
        self.trace.append(out)
        changes = self.loop.advance(self.cycle * PERIOD, k=out.k, m=out.m, band=out.band, preset=bool(out.preset),
                                    pump=bool(out.pump_en))

        # Keep every change inside this cycle, since rounding to the picosecond may put one on its first edge
        start = self.origin + (self.cycle - 1) * PERIOD_PS
        edge = start + PERIOD_PS
        events = [(min(max(self.origin + round(time * 1e12), start + 1), edge), level) for time, level in changes]
        if self.pending:
            events.append((start + PERIOD_PS // 2, None))
            events.sort(key=lambda event: event[0])

        # Drive fb8 at the model's times and the inputs at mid-cycle
        for at, level in events:
            if at > self.now:
                await Timer(at - self.now, unit="ps")
                self.now = at
            if level is None:
                for name, value in self.pending.items():
                    getattr(self.dut, name).value = value
                self.pending = {}
            else:
                self.dut.fb8.value = level

        # Wait for the next edge and the registers behind it
        if edge > self.now:
            await Timer(edge - self.now, unit="ps")
            self.now = edge
        await ReadOnly()

    async def run(self, cycles, stop=None):
        """Step up to cycles, or until stop(outputs) holds; returns the cycles run."""
        for count in range(1, cycles + 1):
            await self.step()
            if stop is not None and stop(self.out):
                return count
        return cycles

    async def start(self, k):
        self.drive(k_req=k, start=1)
        await self.step()
        self.drive(start=0)
        await self.step()

    async def start_and_lock(self, k):
        """Start k and run until locked or cal_fail rises, or past the last cycle either may."""
        begin = self.cycle
        await self.start(k)
        await self.run(sequence_bound(k), stop=lambda out: out.locked or out.cal_fail)
        closed = next((index for index in range(begin, self.cycle) if self.trace[index].pump_en), None)
        if self.out.locked and closed is not None:
            self.log.info("k = %d: band %d, locked %.2f us after closure, %.2f us after start", k, self.out.band,
                          microseconds(self.cycle - closed), microseconds(self.cycle - begin))
        else:
            self.log.info("k = %d: no lock %d cycles after start, cal_fail %d", k, self.cycle - begin,
                          self.out.cal_fail)


def microseconds(cycles):
    return cycles * PERIOD * 1e6


class Checks:
    def __init__(self):
        self.problems = []

    def expect(self, condition, text):
        if not condition:
            self.problems.append(text)

    def done(self):
        assert not self.problems, "; ".join(self.problems)


def lock_checks(bench, k, bands, checks=None):
    """What every start that should lock must reach."""
    out, checks = bench.out, checks or Checks()
    checks.expect(out.locked, f"locked did not rise within {sequence_bound(k)} cycles of the start")
    checks.expect(out.k == k and out.m == model.setting(k), f"k = {out.k} and m = {out.m}")
    checks.expect(out.band in bands, f"band {out.band}, the model's search gives {' or '.join(map(str, bands))}")
    for name in ("cal_fail", "lost", "cfg_err"):
        checks.expect(not getattr(out, name), f"{name} is high")
    checks.expect(not out.preset and out.pump_en, f"preset {out.preset} and pump_en {out.pump_en} at lock")
    early = overlaps(bench.trace)
    checks.expect(early == 0, f"pump_en high with or just after preset in {early} cycles")
    return checks


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, k=SETTINGS)
async def setting(dut, corner, k):
    """Every setting locks in the band of the model's own search."""
    model_parameters = parameters(corner)
    bands = search_bands(model_parameters, k)
    if len(bands) > 1:
        cocotb.log.info("k = %d: bands %s tie within a count", k, " and ".join(map(str, bands)))
    bench = await Bench.begin(dut, model_parameters)
    await bench.start_and_lock(k)
    lock_checks(bench, k, bands).done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, case=UNREACHABLE)
async def unreachable(dut, corner, case):
    """A band map that cannot hold the target raises cal_fail after one search and never closes the loop."""
    model_parameters = parameters(corner)
    if case == "top_short":
        k, band, target = 4, 7, 0.82 * 625e6
    else:
        k, band, target = 8, 0, 1.2 * 312.5e6
    model_parameters = model_parameters.scaled(target / preset_hz(model_parameters, band))
    bench = await Bench.begin(dut, model_parameters, relock=True)
    await bench.start(k)
    await bench.run(sequence_bound(k), stop=lambda out: out.cal_fail)
    failed = bench.cycle
    await bench.run(8 * window(k))

    # Check the one search and the open loop
    checks, trace = Checks(), bench.trace
    checks.expect(rises(trace, "cal_fail"), "cal_fail did not rise")
    checks.expect(bench.out.cal_fail and not bench.out.busy, "cal_fail low or busy high at the end")
    checks.expect(not ever(trace, "pump_en"), "pump_en rose")
    checks.expect(all(out.preset for out in trace), "preset fell")
    for name in ("locked", "lost"):
        checks.expect(not ever(trace, name), f"{name} rose")
    searches, tried = len(rises(trace, "busy")), trials(trace, k)
    checks.expect(searches == 1, f"{searches} searches")
    checks.expect(tried in (3, 4), f"{tried} band trials")
    bench.log.info("%s: cal_fail %d cycles after reset, %d search of %d trials, band %d", case, failed, searches,
                   tried, bench.out.band)
    checks.done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def half_step(dut, corner):
    """A target half the largest band step from both bands around it still locks."""
    model_parameters = parameters(corner)
    hz = [preset_hz(model_parameters, band) for band in range(8)]
    low = max(range(7), key=lambda band: hz[band + 1] / hz[band])
    model_parameters = model_parameters.scaled(312.5e6 / math.sqrt(hz[low] * hz[low + 1]))
    bands = search_bands(model_parameters, 8)
    bench = await Bench.begin(dut, model_parameters)
    bench.log.info("largest step %.3f, between bands %d and %d", hz[low + 1] / hz[low], low, low + 1)
    await bench.start_and_lock(8)
    checks = lock_checks(bench, 8, bands)
    checks.expect(bench.out.band in (low, low + 1), f"band {bench.out.band} is neither {low} nor {low + 1}")
    checks.done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def start_off(dut, corner):
    """A start with the nearest band 11% slow locks with relock_en high and never raises lost."""
    model_parameters = parameters(corner)
    target = 625e6
    hz = [preset_hz(model_parameters, band) for band in range(8)]
    low = max([band for band in range(8) if hz[band] <= target] or [0])
    scale = 0.89 * target / hz[low]
    model_parameters = model_parameters.scaled(scale)

    # Move the band above to 15% fast, so that the slow band stays the nearer
    if low < 7 and scale * hz[low + 1] < 1.15 * target:
        model_parameters = model_parameters.scaled(1.15 * target / (scale * hz[low + 1]), bands=range(low + 1, 8))
    bands = search_bands(model_parameters, 4)

    bench = await Bench.begin(dut, model_parameters, relock=True)
    await bench.start_and_lock(4)
    checks = lock_checks(bench, 4, bands)
    checks.expect(bands == [low], f"the model's search gives {' or '.join(map(str, bands))}, not the slow band {low}")
    if bench.out.locked:
        locked = bench.cycle
        await bench.run(8 * window(4))
        checks.expect(all(out.locked for out in bench.trace[locked:]), "locked fell after lock")
    checks.expect(not ever(bench.trace, "lost"), "lost rose")
    checks.expect(len(rises(bench.trace, "busy")) == 1, f"{len(rises(bench.trace, 'busy'))} searches")
    checks.done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def loss(dut, corner):
    """A ring slowed to 0.6 after lock raises lost and, with relock_en low, no restart."""
    model_parameters = parameters(corner)
    bands = search_bands(model_parameters, 8)
    bench = await Bench.begin(dut, model_parameters)
    await bench.start_and_lock(8)
    lock_checks(bench, 8, bands).done()

    # Slow the ring and wait for lost
    bench.loop.scale_ring(0.6)
    disturbed = bench.cycle
    seen = await bench.run(4 * window(8), stop=lambda out: out.lost)
    after = bench.out
    await bench.run(8 * window(8))

    checks = Checks()
    checks.expect(after.lost and not after.locked, f"no lost within {seen} cycles of the disturbance")
    checks.expect(seen <= 3 * window(8), f"lost took {seen} cycles")
    since = disturbed + seen
    checks.expect(not rises(bench.trace, "busy", since), "the sequencer restarted")
    checks.expect(all(out == after for out in bench.trace[since:]), "outputs moved after lost")
    checks.expect(not after.preset and after.pump_en, "the loop opened after lost")
    early = overlaps(bench.trace)
    checks.expect(early == 0, f"pump_en high with or just after preset in {early} cycles")
    bench.log.info("lost %d cycles after the disturbance", seen)
    checks.done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def reset_search(dut, corner):
    """A reset during the band search returns every output to its reset value, and a new start locks."""
    model_parameters = parameters(corner)
    k = 12
    bands = search_bands(model_parameters, k)
    bench = await Bench.begin(dut, model_parameters)
    await bench.start(k)
    await bench.run(PRESET_CYCLES + 2 * (SETTLE_CYCLES + window(k)) + 50)

    # Reset in the third trial
    checks = Checks()
    searching = bench.out
    checks.expect(searching.busy and searching.preset and searching.k == k, f"not searching at reset: {searching}")
    bench.drive(rst_n=0)
    await bench.step()
    held = bench.cycle
    await bench.run(4)
    bench.drive(rst_n=1)
    await bench.run(8)
    wrong = [out for out in bench.trace[held:] if out != RESET]
    checks.expect(not wrong, f"{len(wrong)} cycles off the reset values, first {wrong[:1]}")

    await bench.start_and_lock(k)
    lock_checks(bench, k, bands, checks).done()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, k=BAD_SETTINGS)
async def bad_setting(dut, corner, k):
    """A k outside 4 to 20 raises cfg_err and starts nothing, and a valid start then clears it and locks."""
    model_parameters = parameters(corner)
    bands = search_bands(model_parameters, 4)
    bench = await Bench.begin(dut, model_parameters)
    since = bench.cycle
    await bench.start(k)
    await bench.run(PRESET_CYCLES + SETTLE_CYCLES + window(4))

    checks = Checks()
    checks.expect(rises(bench.trace, "cfg_err", since), "cfg_err did not rise")
    wrong = [out for out in bench.trace[since:] if out._replace(cfg_err=0) != RESET]
    checks.expect(not wrong, f"{len(wrong)} cycles moved from idle, first {wrong[:1]}")
    checks.expect(bench.out.cfg_err, "cfg_err fell without a valid start")

    await bench.start_and_lock(4)
    lock_checks(bench, 4, bands, checks).done()
