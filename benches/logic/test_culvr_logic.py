"""Logic bench cases."""

import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.loop import Loop, LoopParams  # noqa: E402

PERIOD_NS = 8
N_VALUES = tuple(range(16, 29, 2))
GATE_CYCLES = 16
STAGE_CYCLES = 256
LDO_CYCLES = 768
SETTLE_CYCLES = 2000

# Register map
CTRL, NDIV, BAND, STATUS, TABLE = 0x00, 0x01, 0x02, 0x03, 0x10
ENABLE, AUTO_RELOCK, FORCE_BAND = 0x01, 0x02, 0x04
LOCK, LOSS, CAL_FAIL, BUSY, BAD_WRITE = 0x01, 0x02, 0x04, 0x08, 0x10

# Bounds in reference cycles
START_BOUND = 2 * STAGE_CYCLES + LDO_CYCLES + SETTLE_CYCLES + 16 * (GATE_CYCLES + 2) + 16
LOCK_BOUND = 500
QUIET_CYCLES = 400

# Phase error at the largest pump offset: 39.07 ps, the pumps bench's zero of net charge at
# Vi = 0.9 V, slow, sample 5, with the feedback from the real divider (signoff sim of pumps
# at the three corners with five samples, on the PFD reset from its delayed both signal and
# the half-width steering switches); samples 1 and 3 at slow have no zero of net charge
# within the bench's sweep at 0.9 V, so their offsets are larger still and not known
PUMP_OFFSET = 39.07e-12
PHASE_NOISE_RMS = 6e-12
LOCK_WINDOW = 43.75e-12  # narrowest window of pfd_window at the CI corners (slow and fast)
OFFSET_SEED = 47
OFFSET_LOCK_CYCLES = 64
OFFSET_HOLD_CYCLES = 10_000

OUTPUTS = ("band", "m", "loop_en", "preset", "div_hold", "cnt_en", "cnt_gate", "cnt_clear",
           "bias_en", "fast_start", "ldo_en", "ring_en", "lock", "reg_rdata")

RESET_LEVELS = {"band": 0, "m": 4, "loop_en": 0, "preset": 0, "div_hold": 1, "cnt_en": 0,
                "cnt_gate": 0, "cnt_clear": 1, "bias_en": 0, "fast_start": 0, "ldo_en": 0,
                "ring_en": 0, "lock": 0}


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def euler_tour(values):
    """Visit every ordered pair of distinct values once, as one sequence."""
    remaining = {a: [b for b in values if b != a] for a in values}
    stack, tour = [values[0]], []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop(0))
        else:
            tour.append(stack.pop())
    return tour[::-1]


class Harness:
    """Drives culvr_logic against the loop model, one reference cycle at a time."""

    def __init__(self, dut, seed=1):
        self.dut = dut
        self.params = LoopParams.typical()
        self.loop = Loop(self.params, band=8)
        self.random = random.Random(seed)
        self.read_error = False
        self.ring_count = 0.0
        self.presented = 0
        self.cycle = 0
        self.history = []
        self.reads = []
        self.gates = 0
        self.gate_length = 0
        self.unknown = []
        self.violations = []
        self.changes = []
        self.stale = False
        self.sweep = []
        self.phase_error = None
        self.window = None
        self.drawn = []
        self.driver = None

    # Simulation plumbing

    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.count.value = 0
        dut.fb.value = 0
        dut.up_late.value = 0
        dut.dn_late.value = 0
        self.clock = Clock(dut.ref_clk, PERIOD_NS, unit="ns")
        self.clock.start()
        self.driver = cocotb.start_soon(self.drive())
        await self.reset()

    def end(self):
        self.driver.cancel()
        self.clock.stop()

    async def reset(self, cycles=4):
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1

        # Wait out the reset synchroniser before the first write
        for _ in range(2):
            await FallingEdge(self.dut.ref_clk)

    def snapshot(self):
        levels = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown.append((self.cycle, name))
                levels[name] = -1
            else:
                levels[name] = int(value)
        return levels

    async def drive(self):
        dut = self.dut
        last = None
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = self.snapshot()
            now["cycle"] = self.cycle
            await Timer(500, unit="ps")
            self.history.append(now)
            self.invariants(last, now)

            # Run the loop for this period with the controls of its starting edge
            result = self.loop.reference_cycle(
                band=max(now["band"], 0), n=2 * (max(now["m"], 0) + 8), loop_en=now["loop_en"] == 1,
                preset=now["preset"] == 1, div_hold=now["div_hold"] == 1)

            # Count ring cycles over 4 while the gate is open
            if now["cnt_clear"] != 0 or now["cnt_en"] != 1:
                self.ring_count = 0.0
            elif now["cnt_gate"] == 1:
                self.ring_count += result.ring_cycles
            opened = now["cnt_gate"] == 1 and (last is None or last["cnt_gate"] != 1)
            closed = now["cnt_gate"] != 1 and last is not None and last["cnt_gate"] == 1
            if opened:
                self.gates += 1
                self.gate_length = 0
                self.gate_band = now["band"]
            if now["cnt_gate"] == 1:
                self.gate_length += 1
            value = math.floor(self.ring_count / 4) % 256
            if closed:
                if self.read_error:
                    value = (value + self.random.choice((-1, 1))) % 256
                self.presented = value
                self.reads.append((self.gate_band, value, self.gate_length))
            elif now["cnt_gate"] == 1 or now["cnt_clear"] == 1:
                self.presented = value
            dut.count.value = self.presented

            # Draw the phase error of every comparison after the release. A drawn error stands
            # for a loop resting at a lag, so the period holds exactly one feedback edge, and the
            # model's edges are set aside because its loop is still pulling in from hundreds of ps.
            up_late, dn_late, fb_edges = result.up_late, result.dn_late, result.fb_edges
            comparing = last is not None and last["loop_en"] == 1 and now["loop_en"] == 1
            if self.phase_error is not None and comparing:
                error = self.phase_error()
                up_late, dn_late = error > self.window, error < -self.window
                fb_edges = 1
                self.drawn.append((now["cycle"], error))

            # Flags for the whole period, then one pulse per feedback edge
            dut.up_late.value = int(up_late)
            dut.dn_late.value = int(dn_late)
            for _ in range(fb_edges):
                dut.fb.value = 1
                await Timer(100, unit="ps")
                dut.fb.value = 0
                await Timer(100, unit="ps")

            self.cycle += 1
            last = now

    def invariants(self, last, now):
        if now["loop_en"] == 1 and (now["div_hold"] != 0 or now["preset"] != 0):
            self.violations.append(f"cycle {now['cycle']}: pumps on with the divider held or Vi preset")
        if now["cnt_gate"] == 1 and (now["cnt_en"] != 1 or now["div_hold"] != 1 or now["cnt_clear"] != 0):
            self.violations.append(f"cycle {now['cycle']}: gate open outside a count")
        if last is not None and last["div_hold"] == 1 and now["div_hold"] == 0 and now["loop_en"] != 1:
            self.violations.append(f"cycle {now['cycle']}: divider released without the pumps")

    # Register bus

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        value = dut.reg_rdata.value
        check(value.is_resolvable, f"register {address:#04x} reads unknown")
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = STATUS
        return int(value)

    async def status(self):
        return await self.read(STATUS)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, condition, bound):
        """Cycles until condition() holds on a rising edge, or None."""
        for waited in range(bound):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition():
                await FallingEdge(self.dut.ref_clk)
                return waited + 1
        await FallingEdge(self.dut.ref_clk)
        return None

    def pin(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else -1

    # Expected outcome from the model

    def preset_counts(self):
        vi = self.params.preset.voltage
        current = self.params.tune.dc(vi)
        return [self.loop.ring_scale * float(self.params.ring.laws[band].frequency(current)) * 32e-9
                for band in range(16)]

    def acceptable_bands(self, n):
        """The band nearest 4N, and every band whose count can read within the search's tolerance."""
        counts = self.preset_counts()
        target = 4 * n
        errors = [abs(count - target) for count in counts]
        nearest = min(range(16), key=lambda band: errors[band])
        allowed = {nearest}
        slack = 2 if self.read_error else 1
        for band in range(16):
            steps = [self.sweep[other] - self.sweep[band] if other < band else self.sweep[band] - self.sweep[other]
                     for other in (band - 1, band + 1) if 0 <= other < 16]
            if errors[band] - slack <= max(max(steps) / 2, 2):
                allowed.add(band)
        return allowed

    # Steps of a case

    async def start_up(self, n, control=ENABLE | AUTO_RELOCK, expect_lock=True):
        first = len(self.reads)
        await self.write(NDIV, n)
        await self.write(CTRL, control)
        if not expect_lock:
            return
        waited = await self.wait_for(lambda: self.pin("lock") == 1, START_BOUND + LOCK_BOUND)
        check(waited is not None, f"no lock at N = {n} within {START_BOUND + LOCK_BOUND} cycles of enable")
        self.sweep = [value for _, value, _ in self.reads[first:first + 16]]
        await self.expect_locked(n)

    async def expect_locked(self, n):
        status = await self.status()
        check(status & LOCK and not status & CAL_FAIL and not status & BUSY,
              f"N = {n}: status {status:#04x} after lock")
        check(self.pin("m") == n // 2 - 8, f"N = {n}: m = {self.pin('m')}")
        band = self.pin("band")
        allowed = self.acceptable_bands(n)
        check(band in allowed, f"N = {n}: band {band}, expected one of {sorted(allowed)}")

    async def change_n(self, n, count_limit=3):
        before = self.gates
        start = self.cycle
        await self.write(NDIV, n)
        dropped = await self.wait_for(lambda: self.pin("lock") == 0, 4)
        check(dropped is not None, f"change to N = {n}: lock kept")
        waited = await self.wait_for(lambda: self.pin("lock") == 1, LOCK_BOUND)
        counts = self.gates - before
        self.changes.append(counts)
        check(waited is not None, f"change to N = {n}: no lock within {LOCK_BOUND} cycles "
              f"({counts} counts)")
        check(counts <= count_limit, f"change to N = {n}: {counts} counts")
        await self.expect_locked(n)
        return self.cycle - start, counts

    async def expect_no_lock(self, cycles, reason):
        before = len([1 for snapshot in self.history if snapshot["lock"] == 1])
        await self.cycles(cycles)
        after = len([1 for snapshot in self.history if snapshot["lock"] == 1])
        check(after == before, f"{reason}: lock asserted")

    async def wait_gate(self, cycles_open=1, bound=LOCK_BOUND):
        waited = await self.wait_for(lambda: self.gate_length >= cycles_open and self.pin("cnt_gate") == 1,
                                     bound)
        check(waited is not None, "no count started")


async def run_case(dut, name, body, seed=1):
    harness = Harness(dut, seed=seed)
    await harness.begin()
    detail = ""
    passed = True
    try:
        detail = await body(harness) or ""
        check(not harness.unknown, f"unknown outputs: {harness.unknown[:3]}")
        check(not harness.violations, "; ".join(harness.violations[:3]))
    except CaseFailure as error:
        passed = False
        detail = str(error)
    finally:
        harness.end()
    record = {"case": name, "passed": passed, "detail": detail, "changes": harness.changes,
              "stale": harness.stale, "cycles": harness.cycle}
    path = os.environ.get("LOGIC_RECORD")
    if path:
        with open(path, "a") as file:
            file.write(json.dumps(record) + "\n")
    dut._log.info("%s: %s %s", name, "pass" if passed else "MISS", detail)
    if not passed:
        raise CaseFailure(f"{name}: {detail}")


# Cases

@cocotb.test()
async def cold_start(dut):
    async def body(h):
        levels = h.snapshot()
        wrong = [name for name, level in RESET_LEVELS.items() if levels[name] != level]
        check(not wrong, f"outputs off their reset levels: {wrong}")
        reset_table = [await h.read(TABLE + band) for band in range(16)]
        await h.start_up(24)

        # Start-up timing from the recorded edges
        def rise(name):
            return next(s["cycle"] for s in h.history if s[name] == 1)

        def fall(name):
            start = rise(name)
            return next(s["cycle"] for s in h.history if s["cycle"] > start and s[name] == 0)

        check(rise("bias_en") == rise("fast_start"), "bias_en and fast_start rise apart")
        check(rise("ldo_en") - rise("bias_en") == STAGE_CYCLES, "bias_en to ldo_en")
        check(rise("ring_en") - rise("ldo_en") == LDO_CYCLES, "ldo_en to ring_en")
        check(fall("fast_start") - rise("ring_en") == STAGE_CYCLES, "fast_start not held past ring_en")
        check(rise("cnt_gate") - fall("fast_start") >= SETTLE_CYCLES, "sweep starts before the bias settles")

        # Sweep counts every band once, in order, and fills the table
        sweep = h.reads[:16]
        check([band for band, _, _ in sweep] == list(range(16)), f"sweep order {[b for b, _, _ in sweep]}")
        check(all(length == GATE_CYCLES for _, _, length in h.reads), "a gate is not 16 cycles")
        table = [await h.read(TABLE + band) for band in range(16)]
        written = {band: value for band, value, _ in h.reads}
        check(all(table[band] == written[band] for band in range(16)),
              f"table {table} against counts {written}")
        check(table != reset_table, "table still holds its reset values")
        check(len(h.reads) - 16 <= 3, f"{len(h.reads) - 16} counts after the sweep")
        h.changes.append(len(h.reads) - 16)
        return f"locked on band {h.pin('band')} after {h.cycle} cycles"
    await run_case(dut, "cold_start", body)


@cocotb.test()
async def every_change_of_n(dut):
    async def body(h):
        tour = euler_tour(list(N_VALUES))
        await h.start_up(tour[0])
        longest = 0
        for n in tour[1:]:
            cycles, _ = await h.change_n(n)
            longest = max(longest, cycles)
        return f"{len(tour) - 1} changes, longest {longest} cycles to lock, counts {h.changes}"
    await run_case(dut, "every_change_of_n", body)


@cocotb.test()
async def stale_table(dut):
    async def body(h):
        await h.start_up(24)
        h.loop.ring_scale = 0.92
        h.stale = True
        for n in (16, 28, 20, 26, 18, 24):
            await h.change_n(n)
        return f"ring 8 % slow after the sweep, counts {h.changes}"
    await run_case(dut, "stale_table", body)


@cocotb.test()
async def count_read_error(dut):
    async def body(h):
        h.read_error = True
        await h.start_up(16)
        sequence = list(N_VALUES[1:]) + list(N_VALUES[-2::-1]) + [28, 16]
        for n in sequence:
            await h.change_n(n)
        return f"every count read one off, counts {h.changes}"
    await run_case(dut, "count_read_error", body, seed=7)


async def end_band(h, n, scale, band, expect_lock):
    h.loop.ring_scale = scale
    await h.start_up(n, expect_lock=expect_lock)
    if not expect_lock:
        waited = await h.wait_for(lambda: h.pin("loop_en") == 1, START_BOUND + LOCK_BOUND)
        check(waited is not None, "loop never closed")
        status = await h.status()
        check(status & CAL_FAIL, f"status {status:#04x}, cal_fail expected")
        await h.expect_no_lock(QUIET_CYCLES, "end band out of reach")
    check(h.pin("band") == band, f"band {h.pin('band')}, expected {band}")
    return f"ring scaled by {scale:.3f}, band {h.pin('band')}"


@cocotb.test()
async def end_band_fastest(dut):
    async def body(h):
        counts = h.preset_counts()
        return await end_band(h, 28, 108 / counts[0], 0, True)
    await run_case(dut, "end_band_fastest", body)


@cocotb.test()
async def end_band_slowest(dut):
    async def body(h):
        counts = h.preset_counts()
        return await end_band(h, 16, 66 / counts[15], 15, True)
    await run_case(dut, "end_band_slowest", body)


@cocotb.test()
async def end_band_out_of_reach(dut):
    async def body(h):
        counts = h.preset_counts()
        return await end_band(h, 28, 95 / counts[0], 0, False)
    await run_case(dut, "end_band_out_of_reach", body)


@cocotb.test()
async def dead_ring(dut):
    async def body(h):
        h.loop.ring_scale = 0.0
        await h.start_up(24, expect_lock=False)
        waited = await h.wait_for(lambda: h.pin("loop_en") == 1, START_BOUND + LOCK_BOUND)
        check(waited is not None, "loop never closed")
        status = await h.status()
        check(status & CAL_FAIL and not status & BUSY, f"status {status:#04x}")
        await h.expect_no_lock(QUIET_CYCLES, "dead ring")
        return f"cal_fail on band {h.pin('band')} after {len(h.reads) - 16} counts"
    await run_case(dut, "dead_ring", body)


@cocotb.test()
async def ring_stops_mid_search(dut):
    async def body(h):
        await h.start_up(24)
        await h.write(NDIV, 16)
        await h.wait_gate(GATE_CYCLES // 2)
        h.loop.ring_scale = 0.0
        waited = await h.wait_for(lambda: h.pin("loop_en") == 1, LOCK_BOUND)
        check(waited is not None, "loop never closed")
        status = await h.status()
        check(status & CAL_FAIL, f"status {status:#04x}, cal_fail expected")
        await h.expect_no_lock(QUIET_CYCLES, "stopped ring")
        return f"cal_fail on band {h.pin('band')}"
    await run_case(dut, "ring_stops_mid_search", body)


@cocotb.test()
async def write_n_during_search(dut):
    async def body(h):
        await h.start_up(24)
        reads = len(h.reads)
        await h.write(NDIV, 16)
        await h.wait_gate(5)
        await h.change_n(28, count_limit=4)
        check(h.reads[reads][2] < GATE_CYCLES, "the count for N = 16 was not cut short")
        return f"counts {h.reads[reads:]}"
    await run_case(dut, "write_n_during_search", body)


@cocotb.test()
async def bad_write(dut):
    async def body(h):
        await h.start_up(24)
        gates = h.gates
        for value in (17, 30, 14, 0, 27, 255):
            await h.write(NDIV, value)
            check(await h.read(NDIV) == 24, f"N changed by a write of {value}")
            check(await h.status() & BAD_WRITE, f"bad_write not set by {value}")
        await h.cycles(40)
        check(h.gates == gates and h.pin("lock") == 1, "a refused write disturbed the loop")
        await h.write(STATUS, BAD_WRITE)
        check(not await h.status() & BAD_WRITE, "bad_write not cleared")
        await h.change_n(20)
        check(not await h.status() & BAD_WRITE, "bad_write set by a good write")
        return "six writes refused"
    await run_case(dut, "bad_write", body)


@cocotb.test()
async def phase_jump_relock(dut):
    async def body(h):
        await h.start_up(24)

        # Auto relock: a loss starts a new search
        gates = h.gates
        h.loop.step_reference_phase(2e-9)
        waited = await h.wait_for(lambda: h.pin("lock") == 0, 64)
        check(waited is not None, "lock kept through a 2 ns phase jump")
        status = await h.status()
        check(status & LOSS, f"status {status:#04x}, loss expected")
        waited = await h.wait_for(lambda: h.pin("lock") == 1, LOCK_BOUND)
        check(waited is not None, "no relock after the jump")
        check(h.gates > gates, "no search after the loss")
        check(await h.status() & LOSS, "loss bit not sticky")
        await h.write(STATUS, LOSS)
        check(not await h.status() & LOSS, "loss bit not cleared")

        # Without auto relock the loop pulls back in on its own
        await h.write(CTRL, ENABLE)
        gates = h.gates
        h.loop.step_reference_phase(-2e-9)
        waited = await h.wait_for(lambda: h.pin("lock") == 0, 64)
        check(waited is not None, "lock kept through a -2 ns phase jump")
        waited = await h.wait_for(lambda: h.pin("lock") == 1, LOCK_BOUND)
        check(waited is not None, "no lock after the second jump")
        check(h.gates == gates, "a search started without auto relock")
        check(await h.status() & LOSS, "loss bit not set by the second jump")
        return "lost and relocked with and without auto relock"
    await run_case(dut, "phase_jump_relock", body)


@cocotb.test()
async def reset_mid_search(dut):
    async def body(h):
        reset_table = [await h.read(TABLE + band) for band in range(16)]
        await h.start_up(24)
        await h.write(NDIV, 16)
        await h.wait_gate(3)
        h.dut.rst_n.value = 0
        await h.cycles(1)
        await ReadOnly()
        levels = h.snapshot()
        await FallingEdge(h.dut.ref_clk)
        wrong = [name for name, level in RESET_LEVELS.items() if levels[name] != level]
        check(not wrong, f"outputs off their reset levels in reset: {wrong}")
        await h.cycles(3)
        await FallingEdge(h.dut.ref_clk)
        h.dut.rst_n.value = 1
        await h.cycles(2)
        check(await h.read(CTRL) == 0 and await h.read(NDIV) == 24, "registers not reset")
        table = [await h.read(TABLE + band) for band in range(16)]
        check(table == reset_table, "table not back to its reset values")
        await h.start_up(16)
        return f"relocked on band {h.pin('band')}"
    await run_case(dut, "reset_mid_search", body)


@cocotb.test()
async def forced_band(dut):
    async def body(h):
        await h.start_up(24)
        locked_band = h.pin("band")
        gates = h.gates
        await h.write(BAND, locked_band + 3)
        await h.write(CTRL, ENABLE | FORCE_BAND)
        waited = await h.wait_for(lambda: h.pin("band") == locked_band + 3 and h.pin("loop_en") == 1, 16)
        check(waited is not None, "forced band not applied")
        await h.expect_no_lock(QUIET_CYCLES, "band three steps slow")
        check(await h.read(BAND) == locked_band + 3, "BAND does not read the forced band")
        await h.write(BAND, locked_band)
        waited = await h.wait_for(lambda: h.pin("lock") == 1, LOCK_BOUND)
        check(waited is not None, "no lock on the right forced band")
        check(h.gates == gates, "a forced band ran a count")
        return f"held on band {locked_band + 3} without lock, locked on band {locked_band}"
    await run_case(dut, "forced_band", body)


def hold_figures(history, drawn, closed, span, window):
    """Lock edges and window flags over `span` cycles from the release at cycle `closed`."""
    levels = [snapshot for snapshot in history if closed <= snapshot["cycle"] < closed + span]
    check([snapshot["cycle"] for snapshot in levels] == list(range(closed, closed + span)),
          f"{len(levels)} of {span} cycles recorded after the loop closed")
    errors = [error for cycle, error in drawn if closed < cycle < closed + span]
    check(len(errors) == span - 1, f"{len(errors)} phase errors drawn in {span - 1} cycles")
    check(all(math.isfinite(error) for error in errors), "a drawn phase error is not a number")

    # Longest run of clean comparisons
    flags = [abs(error) > window for error in errors]
    clean = longest = 0
    for flag in flags:
        clean = 0 if flag else clean + 1
        longest = max(longest, clean)

    pairs = list(zip(levels, levels[1:]))
    return {"rises": [now["cycle"] for last, now in pairs if last["lock"] != 1 and now["lock"] == 1],
            "falls": [now["cycle"] for last, now in pairs if last["lock"] == 1 and now["lock"] != 1],
            "flagged": sum(flags) / len(flags), "compared": len(flags), "longest": longest}


@cocotb.test()
async def lock_at_largest_offset(dut):
    async def body(h):
        # Take the offset as a lag, because the pumps bench gives its size only
        noise = random.Random(OFFSET_SEED)
        h.window = LOCK_WINDOW
        h.phase_error = lambda: noise.gauss(PUMP_OFFSET, PHASE_NOISE_RMS)
        await h.start_up(24, expect_lock=False)
        waited = await h.wait_for(lambda: h.pin("loop_en") == 1, START_BOUND + LOCK_BOUND)
        check(waited is not None, "loop never closed")
        span = OFFSET_LOCK_CYCLES + OFFSET_HOLD_CYCLES + 1
        await h.cycles(span + 4)

        closed = next(snapshot["cycle"] for snapshot in h.history if snapshot["loop_en"] == 1)
        figures = hold_figures(h.history, h.drawn, closed, span, LOCK_WINDOW)
        rises, falls = figures["rises"], figures["falls"]
        summary = (f"{100 * figures['flagged']:.1f} % of {figures['compared']} cycles flagged, "
                   f"longest clean run {figures['longest']}, {len(rises)} locks, {len(falls)} losses")

        # Lock within the bound, then no loss over the hold
        check(rises, f"no lock within {span} cycles of the loop closing: {summary}")
        first = rises[0] - closed
        check(first <= OFFSET_LOCK_CYCLES, f"lock {first} cycles after the loop closed, "
              f"against {OFFSET_LOCK_CYCLES}: {summary}")
        lost = [cycle for cycle in falls if cycle <= rises[0] + OFFSET_HOLD_CYCLES]
        check(not lost, f"lock {first} cycles after the loop closed, lost {len(lost)} times in "
              f"{OFFSET_HOLD_CYCLES}: {summary}")
        return f"lock {first} cycles after the loop closed: {summary}"
    await run_case(dut, "lock_at_largest_offset", body)
