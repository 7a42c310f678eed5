"""Cases of the logic bench: txpll_ctrl closed around the loop model's plant, one reference cycle a step."""
import json
import os
import sys
import time
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_model  # noqa: E402

CTRL, DIV, ICP, BAND, FINE, GAIN, WINDOW, STATUS, BAND_RD, FINE_RD, FINE_FRAC, PUMP_K, PROBE_RD = range(13)
START, AUTO_RECAL, HOLD_BAND, HOLD_FINE, HOLD_ICP, PUMP_OFF = 1, 2, 4, 8, 16, 32
FRAC = 12
BIAS_WAIT = 4096


# Packed view of the harness, lowest bit first
FIELDS = [("range", 2), ("coarse", 31), ("fine", 7), ("dither", 1), ("icp", 5), ("pump_en", 1), ("div_rst", 1),
          ("pfd_rst", 1), ("bias_fast", 1), ("n", 5), ("probe_up", 1), ("probe_dn", 1), ("read_data", 16),
          ("pump_on", 1), ("pfd_hold", 1), ("probe_up_on", 1), ("probe_dn_on", 1), ("missing", 1)]
STATUS_FIELDS = [("lock", 1), ("lol", 1), ("cal_done", 1), ("cal_fail", 1), ("err", 1), ("fine_rail", 1),
                 ("searching", 1), ("ref_lost", 1), ("retries", 2), ("ref_missing", 1)]


class Unknown(RuntimeError):
    pass


def fields(word, layout):
    values, position = {}, 0
    for name, width in layout:
        values[name] = (word >> position) & ((1 << width) - 1)
        position += width
    return values


def decode(word):
    state = fields(word, FIELDS)
    units = bin(state["coarse"]).count("1")
    state["thermometer"] = state["coarse"] == (1 << units) - 1
    state["coarse"] = units
    return state


def decode_status(word):
    return fields(word, STATUS_FIELDS)


def band_read(word):
    """BAND_RD as range, coarse and pump code."""
    return {"range": word & 3, "coarse": word >> 2 & 31, "icp": word >> 8 & 31}


def table(corner):
    return json.loads((ROOT / "model" / "tables" / f"{corner}.json").read_text())


class Logic:
    """The harness stepped one reference cycle at a time against a plant, with checks on every cycle."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.state = None
        self.history = []
        self.writes = []
        self.failures = []
        self.driven = {}
        self.highest = (0.0, None)
        self.keep = 4096
        self.status = decode_status(0)
        self.address = STATUS
        self.reads = {}
        self.stopped = 0
        self.stop_pending = 0
        self.pump_off = False
        self.pump_off_change = -100
        self.bias_low_since = None
        self.probed = False

    def fail(self, text):
        if text not in self.failures:
            self.failures.append(text)

    async def step(self):
        await RisingEdge(self.dut.exchange)
        value = self.dut.observed.value
        if not value.is_resolvable:
            raise Unknown(f"unknown output at cycle {self.cycle}: {value}")
        state = decode(value.to_unsigned())

        # The read port shows the address of the edge before, so STATUS is fresh only after a cycle on it.
        self.reads[self.address] = state["read_data"]
        if self.address == STATUS:
            self.status = decode_status(state["read_data"])
        state.update(self.status)
        state["reference"] = not self.stopped
        if not state["thermometer"]:
            self.fail(f"coarse bank not a thermometer code at cycle {self.cycle}")
        self.check_sequence(state)
        if state["n"] != self.plant.n and 8 <= state["n"] <= 31:
            self.plant.n = state["n"]
        if state["searching"] and self.plant.held_hz is None:
            frequency = self.plant.frequency(state)
            if frequency > self.highest[0]:
                self.highest = (frequency, state["range"])
        # The monitor's flag gates the falling-edge flops' outputs, so the plant takes them gated too.
        if state["missing"]:
            state.update(pump_on=0, pfd_hold=1, probe_up_on=0, probe_dn_on=0)
        count, early = self.plant.cycle(state)
        if count > 15:
            self.fail(f"{count} feedback edges in one reference cycle")
        self.drive("fb_count", min(count, 15))
        self.drive("early", early)

        # A stop or return of the reference takes effect from the next cycle on, in the harness's gate and in
        # the plant alike. Register traffic waits for cycles with a reference edge.
        if self.stop_pending:
            self.stopped, self.stop_pending = self.stop_pending, 0
        elif self.stopped:
            self.stopped -= 1
        running = not self.stopped
        self.drive("ref_enable", int(running))
        self.plant.reference_running = running
        if self.writes and running:
            address, data = self.writes.pop(0)
            self.drive("reg_write", int(data is not None))
            if data is not None:
                self.drive("reg_write_data", data)
        else:
            address = STATUS
            self.drive("reg_write", 0)
        self.drive("reg_address", address)
        if running:
            self.address = address
        state["count"] = count
        self.history.append(state)
        if len(self.history) > self.keep:
            del self.history[:self.keep // 2]
        self.state = state
        self.cycle += 1
        return state

    def drive(self, name, value):
        # Writes through the GPI cost more than the rest of a cycle, so only changes are written.
        if self.driven.get(name) != value:
            getattr(self.dut, name).value = value
            self.driven[name] = value

    def check_sequence(self, state):
        """Divider released one edge before the pump, detector with the pump, no pump while cal_fail.

        The pump and detector move on the falling edge after that, so the bench sees them a cycle later.
        The probe, and the loop after it, run only once bias_fast has been low for BIAS_WAIT cycles, and
        only a restart or a range change, neither of which comes with the pump running, raises it again.
        """
        if state["bias_fast"]:
            self.bias_low_since = None
        elif self.bias_low_since is None:
            self.bias_low_since = self.cycle
        settled = self.bias_low_since is not None and self.cycle - self.bias_low_since >= BIAS_WAIT
        if probing(state):
            self.probed = True

        # pump_off stops the pump with the detector running, since the sign still feeds the integral path.
        if self.pump_off or self.cycle - self.pump_off_change < 12:
            return
        if len(self.history) >= 3:
            before, last = self.history[-3], self.history[-2]
            if state["pump_en"] and not self.history[-1]["pump_en"] and not probing(state) and not (
                    before["div_rst"] and not last["div_rst"]):
                self.fail(f"pump enabled at cycle {self.cycle} without the divider released on the edge before")
        if state["pump_en"] == state["pfd_rst"]:
            self.fail(f"pfd_rst not the inverse of pump_en at cycle {self.cycle}")
        if probing(state) and (not state["pump_en"] or state["icp"] != loop_model.PROBE_CODE or state["div_rst"]):
            self.fail(f"probe at cycle {self.cycle} with pump_en {state['pump_en']}, code {state['icp']}, "
                      f"div_rst {state['div_rst']}")
        if state["probe_up"] and state["probe_dn"]:
            self.fail(f"probe_up and probe_dn both high at cycle {self.cycle}")

        # The UP count follows the DN count on the next edge, with nothing in between.
        previous = self.history[-1] if self.history else None
        if previous and state["probe_up"] and not previous["probe_up"] and not previous["probe_dn"]:
            self.fail(f"probe_up raised at cycle {self.cycle} without a DN count before it")
        if previous and state["probe_dn"] and not previous["probe_dn"] and previous["probe_up"]:
            self.fail(f"probe_dn raised straight after the UP count at cycle {self.cycle}")

        # Probe and loop on settled bias filters
        if probing(state) and not (previous and probing(previous)) and not settled:
            self.fail(f"probe started at cycle {self.cycle} before the bias filters settled")
        if loop_running(state) and previous and not loop_running(previous) and self.probed:
            self.probed = False
            if not settled:
                self.fail(f"loop started at cycle {self.cycle} after a probe before the bias filters settled")
        if self.history and state["pump_en"] and self.history[-1]["pump_en"] and state["bias_fast"] and not \
                self.history[-1]["bias_fast"]:
            self.fail(f"bias_fast raised with the pump running at cycle {self.cycle}")
        if state["cal_fail"] and self.history and self.history[-1]["cal_fail"] and state["pump_en"]:
            self.fail(f"pump on with cal_fail at cycle {self.cycle}")

    async def run(self, cycles, until=None):
        """Step up to cycles times, stopping after the first state that satisfies until; the cycles used or None."""
        for used in range(1, cycles + 1):
            state = await self.step()
            if until is not None and until(state):
                return used
        return None if until is not None else cycles

    async def reset(self):
        self.drive("rst_n", 0)
        self.drive("start", 0)
        self.pump_off = False
        await self.run(4)
        self.drive("rst_n", 1)
        await self.run(3)

    def write(self, address, data):
        self.writes.append((address, data))
        if address == CTRL and bool(data & PUMP_OFF) != self.pump_off:
            self.pump_off = bool(data & PUMP_OFF)
            self.pump_off_change = self.cycle + len(self.writes)

    async def read(self, address):
        """A register through the read port, which shows it one edge after the address."""
        await self.settle_writes()
        self.writes.append((address, None))
        while self.writes:
            await self.step()
        self.reads.pop(address, None)
        while address not in self.reads:
            await self.step()
        return self.reads[address]

    async def settle_writes(self):
        """Queued writes done and STATUS read again after them."""
        while self.writes:
            await self.step()
        await self.run(3)

    def stop_reference(self, cycles):
        """No reference edge in the cycles after the next step, cycles of them."""
        self.stop_pending = cycles

    async def start_pin(self):
        """Pulse the start pin for three cycles, which its synchroniser turns into one start."""
        self.drive("start", 1)
        await self.run(3)
        self.drive("start", 0)


# Expected codes from the plant's own table

def band_target(dco, n, f_ref, range_code, coarse):
    """Fine code at which the band gives n times the reference, from the period linear in the fine code."""
    period = 1 / (n * f_ref)
    return (dco.period_low[range_code, coarse] - period) / dco.period_step[range_code, coarse]


def codes_per_unit(dco, range_code, coarse):
    neighbour = coarse - 1 if coarse == 31 else coarse + 1
    difference = abs(dco.frequency(range_code, neighbour, 64) - dco.frequency(range_code, coarse, 64))
    return difference / dco.fine_slope(range_code, coarse, 64)


def probe_count(dco, range_code, coarse, fine, probe, window, target):
    """UP count less DN count that the varactor's curve gives over the probe's two levels (low, high)."""
    low, high = probe
    change = dco.control(range_code, coarse, fine, high) - dco.control(range_code, coarse, fine, low)
    return change * 32 * window / target


def probing(state):
    return bool(state["probe_up"] or state["probe_dn"])


def loop_running(state):
    """Pump enabled for the loop, not for the search's probe."""
    return state["pump_en"] and not probing(state)


async def search_and_lock(logic, name, search_limit=60000, lock_limit=3000):
    """Run the search to the pump enable, then to lock; the numbers for the case line, or None on a miss."""
    used = await logic.run(search_limit, lambda s: loop_running(s) or s["cal_fail"])
    if used is None or logic.state["cal_fail"]:
        logic.fail(f"{name}: search ended {'in cal_fail' if used else 'not at all'}")
        return None
    found = dict(logic.state)
    locked = await logic.run(lock_limit, lambda s: s["lock"])
    if locked is None:
        logic.fail(f"{name}: no lock within {lock_limit} cycles of the pump enable")
        return None
    return {"search_cycles": used, "lock_cycles": locked, "range": found["range"], "coarse": found["coarse"],
            "fine_start": found["fine"], "icp": found["icp"]}


async def hold_lock(logic, name, cycles=512):
    """Lock held for cycles with the feedback count right and the fine code off its rails."""
    edges = 0
    for _ in range(cycles):
        state = await logic.step()
        edges += state["count"]
        if not state["lock"] or state["lol"]:
            logic.fail(f"{name}: lock lost at cycle {logic.cycle}")
            break
        if state["fine"] in (0, 127):
            logic.fail(f"{name}: fine code on a rail in lock")
            break
    if abs(edges - cycles) > 2:
        logic.fail(f"{name}: {edges} feedback edges in {cycles} locked cycles")
    return edges


def configure(logic, case):
    """Register writes that a case asks for, before its start."""
    if "count_shift" in case or "lock_shift" in case:
        logic.write(WINDOW, case.get("lock_shift", 6) << 4 | case.get("count_shift", 8))
    if "acq_shift" in case or "track_shift" in case:
        logic.write(GAIN, case.get("track_shift", 8) << 4 | case.get("acq_shift", 4))


async def start_search(logic, case, n, control=0, pin=False):
    """Ratio, windows and gains loaded, then start with the search, from CTRL or from the start pin."""
    logic.write(DIV, n)
    configure(logic, case)
    logic.write(CTRL, control | (0 if pin else START))
    await logic.settle_writes()
    if pin:
        await logic.start_pin()


def overlap(dco, range_code, coarse):
    """Least overlap of a band with its neighbours, as a share of its fine span."""
    low, high = dco.frequency(range_code, coarse, 0), dco.frequency(range_code, coarse, 127)
    shares = []
    if coarse < 31:
        shares.append((high - dco.frequency(range_code, coarse + 1, 0)) / (high - low))
    if coarse > 0:
        shares.append((dco.frequency(range_code, coarse - 1, 127) - low) / (high - low))
    return min(shares)


def start_window(dco, range_code, coarse, target, window):
    """Largest distance of the start fine code from 64 that the search may leave.

    The nearer of two codes at fine 64 leaves the target within half a coarse spacing, which is the fine span
    less the overlap. The start code is interpolated on the chord between fine 0 and 127, so the bow of the
    band at fine 64 off that chord adds its share of the span. One count of the 8M-cycle check at either end
    and one of the 32M-cycle pair counts add their share of the span in fine codes, and the rounded quotient
    half a code.
    """
    low, middle, high = (dco.frequency(range_code, coarse, fine) for fine in (0, 64, 127))
    span = (high - low) / target
    bow = 127 * abs(middle - (low + (high - low) * 64 / 127)) / (high - low)
    counting = 127 * (1 / (8 * window) + 1 / (32 * window)) / span
    return 127 * (1 - overlap(dco, range_code, coarse)) / 2 + bow + counting + 0.5


async def check_found(logic, name, result, dco, n, f_ref, count_shift, probe):
    """Chosen codes against the plant's table, allowing the one count by which any window can differ."""
    window = 1 << min(max(count_shift, 4), 8)
    target = n * f_ref

    # codes read back through BAND_RD, FINE_RD and PROBE_RD
    band = band_read(await logic.read(BAND_RD))
    pins = {key: logic.state[key] for key in ("range", "coarse", "icp")}
    if band != pins or (band["range"], band["coarse"], band["icp"]) != (result["range"], result["coarse"],
                                                                        result["icp"]):
        logic.fail(f"{name}: BAND_RD {band}, pins {pins}, at the enable {result}")
    counted = await logic.read(PROBE_RD)
    result["probe_count"] = counted

    # lowest range whose top code reaches the target
    for range_code in range(result["range"]):
        if dco.frequency(range_code, 31, 64) / target * window >= window + 1:
            logic.fail(f"{name}: range {range_code} reaches the target but range {result['range']} was kept")
    if dco.frequency(result["range"], 31, 64) / target * window < window - 1:
        logic.fail(f"{name}: range {result['range']} does not reach the target")

    # band, start code, codes per unit and pump code of the chosen coarse code
    expected = loop_model.search(dco, n, f_ref, count_shift=count_shift, probe=probe)
    same_band = expected is not None and (expected["range"], expected["coarse"]) == (result["range"],
                                                                                    result["coarse"])
    if expected is not None and expected["range"] == result["range"] and abs(
            result["coarse"] - expected["coarse"]) > 1:
        logic.fail(f"{name}: coarse {result['coarse']}, model search {expected['coarse']}")
    wanted = band_target(dco, n, f_ref, result["range"], result["coarse"])
    if not 8 <= wanted <= 119:
        logic.fail(f"{name}: the band reaches the target only at fine {wanted:.1f}")
    if abs(result["fine_start"] - wanted) > 8:
        logic.fail(f"{name}: start fine code {result['fine_start']}, band gives {wanted:.1f}")
    allowed = start_window(dco, result["range"], result["coarse"], target, window)
    result["start_window"] = allowed
    if abs(result["fine_start"] - 64) > allowed:
        logic.fail(f"{name}: start fine code {result['fine_start']}, more than {allowed:.1f} from 64")

    # The probe count can differ from the model's by a count at either end of both windows.
    wanted_probe = probe_count(dco, result["range"], result["coarse"], result["fine_start"], probe, window, target)
    if abs(counted - wanted_probe) > 2.5:
        logic.fail(f"{name}: probe count {counted}, the varactor's curve over the probe gives {wanted_probe:.1f}")
    scaled = loop_model.PUMP_CONSTANT << min(max(count_shift, 4), 8) >> 8
    pump = 31 if counted == 0 else min(max((scaled + counted // 2) // counted, 1), 31)
    if result["icp"] != pump:
        logic.fail(f"{name}: pump code {result['icp']}, the probe count {counted} gives {pump}")
    if same_band and abs(result["icp"] - expected["icp"]) > 1:
        logic.fail(f"{name}: pump code {result['icp']}, model search {expected['icp']}")
    per_unit = codes_per_unit(dco, result["range"], result["coarse"])
    measured = (await logic.read(FINE_RD)) >> 8 & 0x7F
    result["codes_per_unit"] = measured
    if abs(measured - per_unit) > 0.2 * per_unit:
        logic.fail(f"{name}: {measured} codes per coarse unit, band gives {per_unit:.1f}")


# Cases

def narrowed_bands(data, share):
    """The table with every band's fine span cut about its fine-64 frequency, so neighbours overlap by share.

    With equal spans S and fine-64 frequencies d apart, neighbours overlap by S - d, so S = d / (1 - share),
    with d the wider of the spacings on either side, which leaves the least overlap at share. The table's
    chosen code is dropped, so the plant takes the bands as given.
    """
    dco = loop_model.Dco(data)
    narrowed = json.loads(json.dumps(data))
    narrowed.pop("codes_4g8", None)
    for range_code in range(4):
        middles = [dco.frequency(range_code, coarse, 64) for coarse in range(32)]
        for coarse in range(32):
            sides = [abs(middles[k] - middles[coarse]) for k in (coarse - 1, coarse + 1) if 0 <= k < 32]
            span = max(sides) / (1 - share)
            narrowed["bands"][range_code][coarse] = [middles[coarse] - span / 2, middles[coarse] + span / 2]
    return narrowed


async def case_lock(logic, case):
    """Search and lock at every ratio, each from reset, even ratios started from the pin."""
    lines, highest = [], (0.0, None)
    data = table(case["corner"])
    if "overlap" in case:
        data = narrowed_bands(data, case["overlap"])
        dco = loop_model.Dco(data)
        least = min(overlap(dco, r, c) for r in range(4) for c in range(32))
        lines.append(f"bands narrowed to a least overlap of {100 * least:.1f} %")
    for n in case["ratios"]:
        logic.plant = loop_model.Plant(data, n)
        logic.highest = (0.0, None)
        await logic.reset()
        await start_search(logic, case, n, pin=n % 2 == 0)
        name = f"N = {n}"
        result = await search_and_lock(logic, name)
        if result is None:
            lines.append(f"{name}: miss")
            continue
        await check_found(logic, name, result, logic.plant.dco, n, data["f_ref_hz"], case.get("count_shift", 8),
                          loop_model.probe_levels(data))
        visited, visited_range = logic.highest
        if visited_range != result["range"]:
            logic.fail(f"{name}: the search visited range {visited_range} above the chosen {result['range']}")
        highest = max(highest, (visited, n))
        await hold_lock(logic, name)
        lines.append(f"{name}: range {result['range']} coarse {result['coarse']} fine {result['fine_start']} "
                     f"(64 +- {result['start_window']:.0f}) icp {result['icp']} probe {result['probe_count']} "
                     f"codes/unit {result['codes_per_unit']}, search {result['search_cycles']} and lock "
                     f"{result['lock_cycles']} cycles, highest frequency visited {visited / 1e9:.3f} GHz")
    lines.append(f"highest frequency visited by any search: {highest[0] / 1e9:.3f} GHz, at N = {highest[1]}")
    return lines


async def case_cal_fail(logic, case):
    """Target above every band: cal_fail, pump off, held until start or a new ratio."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    top = max(band[-1][1] for band in data["bands"])
    logic.plant.offset_hz = case["top_fraction"] * n * data["f_ref_hz"] - top
    await logic.reset()
    await start_search(logic, case, n)
    used = await logic.run(20000, lambda s: s["cal_fail"])
    if used is None:
        logic.fail("no cal_fail with the target above every band")
        return ["no cal_fail"]
    if await logic.run(case["hold_cycles"], lambda s: not s["cal_fail"] or s["pump_en"] or s["searching"]):
        logic.fail("cal_fail did not hold with the pump off")

    # the start pin searches again and fails again
    await logic.start_pin()
    cleared = await logic.run(8, lambda s: not s["cal_fail"])
    again = await logic.run(20000, lambda s: s["cal_fail"])
    if cleared is None or again is None:
        logic.fail("start did not clear cal_fail and search again")

    # an invalid ratio leaves it, a valid new one clears it and the search then locks
    logic.write(DIV, 20)
    await logic.settle_writes()
    if not logic.state["cal_fail"] or not logic.state["err"]:
        logic.fail("a refused ratio cleared cal_fail or left err low")
    logic.plant.offset_hz = 0.0
    logic.write(DIV, case["new_n"])
    cleared = await logic.run(8, lambda s: not s["cal_fail"])
    result = await search_and_lock(logic, f"N = {case['new_n']} after cal_fail")
    if cleared is None:
        logic.fail("a valid new ratio did not clear cal_fail")
    if result is not None:
        await hold_lock(logic, "after cal_fail")
    return [f"cal_fail after {used} cycles, held {case['hold_cycles']} cycles, "
            f"relock at N = {case['new_n']}: {'yes' if result else 'no'}"]


async def case_neighbour(logic, case):
    """The chosen code's fine span narrowed so that it cannot reach the target: the neighbour is tried."""
    data = table(case["corner"])
    n, f_ref = case["n"], data["f_ref_hz"]
    dco = loop_model.Plant(data, n).dco
    found = loop_model.search(dco, n, f_ref, probe=loop_model.probe_levels(data))
    range_code, coarse = found["range"], found["coarse"]

    # target a third of the way to the next code at fine 64, so the search keeps the chosen code, then narrow
    # that band (and its upper neighbour too when the case asks for a fail) to a share of its span about
    # fine 64
    low, high = dco.frequency(range_code, coarse, 64), dco.frequency(range_code, coarse + 1, 64)
    offset = n * f_ref - (low + 0.35 * (high - low))
    narrowed = json.loads(json.dumps(data))
    for code in range(coarse, coarse + case["narrowed"]):
        middle = dco.frequency(range_code, code, 64)
        span = dco.frequency(range_code, code, 127) - dco.frequency(range_code, code, 0)
        share = case["span_share"] / 2
        narrowed["bands"][range_code][code] = [middle - share * span, middle + share * span]
    logic.plant = loop_model.Plant(narrowed, n)
    logic.plant.offset_hz = offset
    await logic.reset()
    await start_search(logic, case, n)
    if case["expect"] == "cal_fail":
        used = await logic.run(30000, lambda s: s["cal_fail"] or loop_running(s))
        if used is None or not logic.state["cal_fail"]:
            logic.fail("no cal_fail with both the band and its neighbour narrowed")
        return [f"band {range_code}/{coarse} and {coarse + 1} narrowed: "
                f"{'cal_fail' if logic.state['cal_fail'] else 'no cal_fail'}"]
    result = await search_and_lock(logic, "neighbour")
    if result is None:
        return ["no lock"]
    if result["coarse"] != coarse + 1:
        logic.fail(f"coarse {result['coarse']} chosen, neighbour {coarse + 1} expected")
    await hold_lock(logic, "neighbour")
    return [f"band {range_code}/{coarse} narrowed: coarse {result['coarse']} chosen, fine {result['fine_start']}"]


async def case_recal(logic, case):
    """Loss of lock with auto_recal: three recalibrations, then cal_fail at the fourth loss."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n, AUTO_RECAL)
    lines = []
    for attempt in range(4):
        result = await search_and_lock(logic, f"lock {attempt + 1}")
        if result is None:
            return lines + [f"lock {attempt + 1}: miss"]
        if logic.state["retries"] != attempt:
            logic.fail(f"retries {logic.state['retries']} at lock {attempt + 1}")
        logic.plant.offset_hz += case["step_fraction"] * n * data["f_ref_hz"] * (-1) ** attempt
        lost = await logic.run(2000, lambda s: s["searching"] or s["cal_fail"])
        if lost is None or not logic.state["lol"]:
            logic.fail(f"no loss of lock after frequency step {attempt + 1}")
            return lines
        lines.append(f"lock {attempt + 1} at coarse {result['coarse']}, lost {lost} cycles after the step")
    if not logic.state["cal_fail"]:
        logic.fail("no cal_fail at the fourth loss of lock")
    if await logic.run(2000, lambda s: not s["cal_fail"] or s["pump_en"] or s["searching"]):
        logic.fail("cal_fail after the retries did not hold with the pump off")
    lines.append(f"cal_fail after the fourth loss: {'yes' if logic.state['cal_fail'] else 'no'}")
    return lines


async def case_refused_ratio(logic, case):
    """Ratios outside 8 to 16 refused with err, lock and ratio kept; the same ratio again restarts nothing."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n)
    if await search_and_lock(logic, "lock") is None:
        return ["no lock"]
    for refused in case["refused"]:
        logic.write(DIV, refused)
        await logic.settle_writes()
        if not logic.state["err"] or logic.state["n"] != n:
            logic.fail(f"ratio {refused}: err {logic.state['err']}, n {logic.state['n']}")
        await hold_lock(logic, f"after ratio {refused}", 256)
        if logic.state["searching"]:
            logic.fail(f"ratio {refused} restarted the search")
    logic.write(DIV, n)
    await logic.settle_writes()
    if logic.state["err"]:
        logic.fail("a valid write left err set")
    await hold_lock(logic, "after the same ratio again", 256)
    return [f"ratios {case['refused']} refused at N = {n}, lock kept"]


async def case_new_ratio(logic, case):
    """A valid new ratio while locked restarts the search and locks at the new ratio."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n)
    if await search_and_lock(logic, "first lock") is None:
        return ["no first lock"]
    await hold_lock(logic, "first lock", 256)
    logic.write(DIV, case["new_n"])
    restarted = await logic.run(8, lambda s: s["searching"] and not s["lock"] and not s["pump_en"])
    if restarted is None:
        logic.fail("the new ratio did not restart the search")
    result = await search_and_lock(logic, "second lock")
    if result is None:
        return ["no second lock"]
    if logic.state["n"] != case["new_n"]:
        logic.fail(f"n is {logic.state['n']} after the new ratio")
    await hold_lock(logic, "second lock")
    return [f"N = {n} then {case['new_n']}: coarse {result['coarse']}, lock after {result['lock_cycles']} cycles"]


async def case_tracking_entry(logic, case):
    """hold_band with BAND and FINE loaded: no search, pump at the tracking gain, exit on loss of lock."""
    data = table(case["corner"])
    n = case["n"]
    codes = data["codes_4g8"] if n == 16 else loop_model.search(
        loop_model.Plant(data, n).dco, n, data["f_ref_hz"], probe=loop_model.probe_levels(data))
    fine = codes.get("fine", codes.get("fine_start"))
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    logic.write(DIV, n)
    logic.write(BAND, codes["coarse"] << 2 | codes["range"])
    logic.write(FINE, case["codes_per_unit"] << 8 | fine)
    logic.write(ICP, case["icp"])
    configure(logic, case)
    logic.write(CTRL, HOLD_BAND | AUTO_RECAL | START)
    entered = await logic.run(40, lambda s: s["pump_en"])
    if entered is None:
        logic.fail("the tracking entry did not enable the pump")
        return ["no entry"]
    # The pump shows a cycle after the entry, by which time the integral path has taken one step.
    state = logic.history[-2]
    if (state["range"], state["coarse"], state["fine"], state["icp"]) != (codes["range"], codes["coarse"], fine,
                                                                         case["icp"]):
        logic.fail(f"entry codes {state['range']}/{state['coarse']}/{state['fine']}/{state['icp']}")
    if str(logic.dut.dut.track.value) != "1":
        logic.fail("the entry did not start at the tracking gain")
    if any(s["cal_done"] for s in logic.history[-entered:]):
        logic.fail("the entry ran a search")
    locked = await logic.run(3000, lambda s: s["lock"])
    if locked is None:
        logic.fail("no lock after the tracking entry")
        return ["no lock"]
    await hold_lock(logic, "entry")

    # loss of lock leaves the entry through a full search
    logic.plant.offset_hz = case["step_fraction"] * n * data["f_ref_hz"]
    lost = await logic.run(2000, lambda s: s["lol"])
    searched = await logic.run(8, lambda s: s["searching"] and not s["pump_en"])
    if lost is None or searched is None:
        logic.fail("loss of lock did not leave the entry for a search")
        return [f"entry locked after {locked} cycles, no exit"]
    result = await search_and_lock(logic, "after the entry")
    return [f"entry at {codes['range']}/{codes['coarse']}/{fine}, lock after {locked} cycles, "
            f"search after loss of lock: {'lock' if result else 'miss'}"]


async def case_drift(logic, case):
    """Slow drift in lock, through a coarse hop with the fine code moved by the measured codes per unit."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n)
    if await search_and_lock(logic, "lock") is None:
        return ["no lock"]
    per_unit = (await logic.read(FINE_RD)) >> 8 & 0x7F
    logic.plant.drift_hz_per_cycle = case["drift_hz_per_cycle"]
    logic.plant.cycles = 0
    hops, last_hop = [], 0
    for _ in range(case["cycles"]):
        before = logic.state
        state = await logic.step()
        if state["coarse"] != before["coarse"]:
            moved = state["fine"] - before["fine"]
            hops.append((state["coarse"] - before["coarse"], moved))
            last_hop = logic.cycle
            if abs(state["coarse"] - before["coarse"]) != 1 or abs(moved + per_unit * (
                    state["coarse"] - before["coarse"])) > 2:
                logic.fail(f"hop of {state['coarse'] - before['coarse']} units moved the fine code by {moved}")
        if not state["lock"]:
            logic.fail(f"lock lost during the drift at cycle {logic.cycle} (coarse {state['coarse']}, fine "
                       f"{state['fine']}, {logic.cycle - last_hop} cycles after a hop)")
            break
        if hops and len(hops) >= case["hops"] and logic.cycle - last_hop > 500:
            break
    if len(hops) < case["hops"]:
        logic.fail(f"{len(hops)} coarse hops during the drift, {case['hops']} expected")
    return [f"drift {case['drift_hz_per_cycle'] / 1e3:g} kHz a cycle: hops {hops}, codes per unit {per_unit}"]


async def case_rail(logic, case):
    """Plant held beyond a rail: the fine code never moves by more than the step plus one, hops aside."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n)
    result = await search_and_lock(logic, "lock")
    if result is None:
        return ["no lock"]
    per_unit = (await logic.read(FINE_RD)) >> 8 & 0x7F
    step = 2.0 ** -case.get("acq_shift", 4)
    lines = [f"locked at range {result['range']} coarse {result['coarse']}, {per_unit} codes per unit"]
    for direction in case["directions"]:
        target = n * data["f_ref_hz"]
        logic.plant.held_hz = target * (1 - case["held_fraction"] if direction == "up" else 1 + case["held_fraction"])
        rail = 127 if direction == "up" else 0
        jumps = wraps = 0
        hops, reached = [], None
        for number in range(case["cycles"]):
            before = logic.state
            state = await logic.step()
            # The fine code may move by the step plus one, and the dither bit by one more.
            moved = state["fine"] - before["fine"]
            dithered = moved + state["dither"] - before["dither"]
            units = state["coarse"] - before["coarse"]
            if units:
                hops.append(units)
                moved += per_unit * units
                dithered += per_unit * units
            if abs(moved) > step + 1 or abs(dithered) > step + 2:
                jumps += 1
                if jumps <= 3:
                    logic.fail(f"{direction}: fine code moved by {moved:+}, with the dither {dithered:+}, at cycle "
                               f"{logic.cycle} (coarse {before['coarse']} to {state['coarse']}, fine "
                               f"{before['fine']} to {state['fine']})")
            if abs(state["fine"] - before["fine"]) > 100:
                wraps += 1
            if state["fine"] == rail and reached is None:
                reached = number
        edge = 31 if direction == "up" else 0
        if jumps or wraps:
            logic.fail(f"{direction}: {jumps} moves beyond the step plus one, {wraps} wraps")
        if logic.state["fine"] != rail or logic.state["dither"] or logic.state["coarse"] != edge:
            logic.fail(f"{direction}: ended at coarse {logic.state['coarse']} fine {logic.state['fine']} "
                       f"dither {logic.state['dither']}")
        if not logic.state["lol"]:
            logic.fail(f"{direction}: no loss of lock flagged on the rail")
        lines.append(f"held {direction}: hops {''.join('+' if units > 0 else '-' for units in hops)}, rail after "
                     f"{reached} cycles, {jumps} jumps, {wraps} wraps")
        logic.plant.held_hz = None
    return lines


def first_order(fraction, cycles):
    """Dither of a first-order modulator started from an empty residue, fraction in 1/2^FRAC."""
    return [((k + 1) * fraction >> FRAC) - (k * fraction >> FRAC) for k in range(cycles)]


async def enter(logic, case, codes, fraction, control=0):
    """Tracking entry from reset with FINE and FINE_FRAC loaded; the cycles in which the pump showed."""
    await logic.reset()
    logic.write(DIV, case["n"])
    logic.write(BAND, codes["coarse"] << 2 | codes["range"])
    logic.write(FINE, codes["fine"])
    logic.write(FINE_FRAC, fraction)
    logic.write(ICP, case["icp"])
    configure(logic, case)
    logic.write(CTRL, HOLD_BAND | START | control)
    values = []
    for _ in range(40):
        state = await logic.step()
        values.append(logic.dut.dut.integral.accumulator.value.to_unsigned())
        if state["pump_en"]:
            return values
    logic.fail("the tracking entry did not enable the pump")
    return None


async def case_fine_fraction(logic, case):
    """FINE_FRAC read back, preset with FINE at the entry and in hold_fine, and a modulator that starts empty."""
    data = table(case["corner"])
    logic.plant = loop_model.Plant(data, case["n"])
    codes = data["codes_4g8"]
    fraction = int(round(codes["frac"] * (1 << FRAC)))
    preset = codes["fine"] << FRAC | fraction
    step = 1 << (FRAC - case["track_shift"])
    lines = []

    # read back, with the unused bits at zero
    await logic.reset()
    logic.write(FINE_FRAC, 0xF000 | fraction)
    await logic.settle_writes()
    readback = await logic.read(FINE_FRAC)
    if readback != fraction:
        logic.fail(f"FINE_FRAC reads {readback:#06x} after a write of {0xF000 | fraction:#06x}")
    lines.append(f"FINE_FRAC {fraction} written with the top nibble set, read back {readback}")

    # tracking entry: the accumulator holds the whole preset until the first step
    values = await enter(logic, case, codes, fraction)
    if values is None:
        return lines + ["no entry"]
    if values[-2] != preset:
        logic.fail(f"accumulator {values[-2] / (1 << FRAC):.5f} before the first step, "
                   f"preset {preset / (1 << FRAC):.5f}")
    if abs(values[-1] - preset) != step:
        logic.fail(f"first step of {(values[-1] - preset) / (1 << FRAC):+.5f} codes, "
                   f"tracking step {step / (1 << FRAC)}")
    lines.append(f"entry at {codes['fine']} + {fraction}/4096: accumulator {values[-2] / (1 << FRAC):.5f}, "
                 f"first step {(values[-1] - values[-2]) / (1 << FRAC):+.5f}")

    # hold_fine after some tracking, then twice from reset, with another fraction run in between
    await logic.run(case["cycles"])
    sequences = []
    for other in (None, (fraction + 1234) % (1 << FRAC), fraction):
        if other is not None:
            values = await enter(logic, case, codes, other, HOLD_FINE)
            if values is None:
                return lines + ["no entry with hold_fine"]
        else:
            logic.write(CTRL, HOLD_BAND | HOLD_FINE)
            await logic.settle_writes()
        dither, fine, held = [logic.state["dither"]], [logic.state["fine"]], []
        for _ in range(case["cycles"] - 1):
            state = await logic.step()
            dither.append(state["dither"])
            fine.append(state["fine"])
            held.append(logic.dut.dut.integral.accumulator.value.to_unsigned())
        loaded = codes["fine"] << FRAC | (fraction if other is None else other)
        if set(fine) != {codes["fine"]} or set(held) != {loaded}:
            logic.fail(f"hold_fine moved the code: fine {sorted(set(fine))}, accumulator not held at {loaded}")
        density = sum(dither) / len(dither)
        wanted = (loaded & ((1 << FRAC) - 1)) / (1 << FRAC)
        if abs(density - wanted) > 1 / 256:
            logic.fail(f"hold_fine at {loaded / (1 << FRAC):.4f}: dither density {density:.4f}")
        sequences.append(dither)
        lines.append(f"hold_fine at {loaded / (1 << FRAC):.4f}: dither density {density:.4f} over {len(dither)} cycles")
    expected = first_order(fraction, case["cycles"])
    if sequences[2] != expected:
        wrong = sum(a != b for a, b in zip(sequences[2], expected))
        logic.fail(f"dither after the entry differs from an empty-residue start in {wrong} cycles")
    lines.append(f"dither after the second entry at {fraction}/4096: "
                 f"{'as an empty residue gives' if sequences[2] == expected else 'not from an empty residue'}")
    return lines


def bias_fall(history, since):
    """Index in history of the first cycle with bias_fast low after it was high from since on, or None."""
    high = next((index for index in range(since, len(history)) if history[index]["bias_fast"]), None)
    if high is None:
        return None
    return next((index for index in range(high, len(history)) if not history[index]["bias_fast"]), None)


async def case_bias_timer(logic, case):
    """bias_fast held for BIAS_WAIT cycles after a restart or the search's last range change, pump running or not,
    and a short search that holds its probe until BIAS_WAIT cycles after the fall.

    A restart seen in cycle c reloads the timer on the next edge, and a range change seen in cycle c on the
    edge after it. Either way bias_fast is first seen low BIAS_WAIT + 2 cycles after c. The tracking entry
    from reset also moves the range on its restart edge, which adds a cycle.
    """
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    codes = data["codes_4g8"]
    wait = BIAS_WAIT + 2
    lines = []
    logic.keep = 4 * BIAS_WAIT

    # tracking entry, then a restart while locked
    for attempt, extra in (("entry", 1), ("restart in lock", 0)):
        if attempt == "entry":
            await logic.reset()
            logic.write(DIV, n)
            logic.write(BAND, codes["coarse"] << 2 | codes["range"])
            logic.write(FINE, codes["fine"])
            logic.write(ICP, case["icp"])
            configure(logic, case)
        logic.write(CTRL, HOLD_BAND | START)
        restarted = None
        for _ in range(wait + extra + 8):
            await logic.step()
            if restarted is None and str(logic.dut.dut.restart.value) == "1":
                restarted = len(logic.history) - 1
        if restarted is None:
            logic.fail(f"{attempt}: no restart seen")
            continue
        fall = bias_fall(logic.history, restarted)
        pumped = next((index for index in range(restarted + 1, len(logic.history)) if logic.history[index]["pump_en"]
                       and not logic.history[index - 1]["pump_en"]), None)
        if fall is None or pumped is None or fall - restarted != wait + extra:
            logic.fail(f"{attempt}: bias_fast low {None if fall is None else fall - restarted} cycles after the "
                       f"restart, {wait + extra} expected, pump at {None if pumped is None else pumped - restarted}")
            continue
        if not all(logic.history[index]["bias_fast"] for index in range(restarted + 2, fall)):
            logic.fail(f"{attempt}: bias_fast dropped before the timer ran out")
        lines.append(f"{attempt}: bias_fast low {fall - restarted} cycles after the restart, "
                     f"{fall - pumped} of them with the pump running")
        if attempt == "entry" and not logic.state["lock"]:
            locked = await logic.run(3000, lambda s: s["lock"])
            if locked is None:
                logic.fail("no lock after the tracking entry")
                return lines

    # a short search waits for the handover and the filters' settling before its probe and the loop
    await logic.reset()
    logic.history.clear()
    await start_search(logic, case, n)
    used = await logic.run(20000, lambda s: loop_running(s) or s["cal_fail"])
    if used is None or logic.state["cal_fail"]:
        logic.fail("the short search did not enable the pump")
        return lines
    history = logic.history
    changes = [index for index in range(1, len(history)) if history[index]["range"] != history[index - 1]["range"]]
    pumped = len(history) - 1
    fall = bias_fall(history, changes[-1]) if changes else None
    probe = next((index for index in range(len(history)) if probing(history[index])), None)
    if fall is None or fall - changes[-1] != wait:
        logic.fail(f"search: bias_fast low {None if fall is None else fall - changes[-1]} cycles after the last "
                   f"range change, {wait} expected")
    elif probe is None or probe - fall < BIAS_WAIT:
        logic.fail(f"search: probe {None if probe is None else probe - fall} cycles after bias_fast fell, "
                   f"at least {BIAS_WAIT} expected")
    else:
        lines.append(f"search: bias_fast low {fall - changes[-1]} cycles after the last range change, probe "
                     f"{probe - fall} and pump {pumped - fall} cycles after that")
    return lines


async def case_handover(logic, case):
    """Search and lock with auto_recal on a plant whose ring steps when bias_fast falls, by the corner's measured
    handover, and decays through R6 and C4: lock within 3 us of the pump enable, then held with no loss of lock."""
    data = table(case["corner"])
    if not data.get("bias_handover"):
        raise KeyError(f"the {case['corner']} table holds no bias handover runs")
    period = 1 / data["f_ref_hz"]
    lines = []
    for n in case["ratios"]:
        name = f"N = {n}"
        logic.plant = loop_model.Plant(data, n)
        await logic.reset()
        await start_search(logic, case, n, AUTO_RECAL)
        used = await logic.run(60000, lambda s: loop_running(s) or s["cal_fail"])
        if used is None or logic.state["cal_fail"]:
            logic.fail(f"{name}: search ended {'in cal_fail' if used else 'not at all'}")
            continue
        if logic.bias_low_since is None:
            logic.fail(f"{name}: bias_fast still high at the pump enable")
            continue
        since = logic.cycle - logic.bias_low_since
        left = logic.plant.bias_step(logic.plant.ring_frequency(logic.state))
        locked = await logic.run(case["lock_cycles"], lambda s: s["lock"])
        if locked is None:
            logic.fail(f"{name}: no lock within {case['lock_cycles']} cycles of the pump enable")
            continue
        held = 0
        for held in range(1, case["hold_cycles"] + 1):
            state = await logic.step()
            if not state["lock"] or state["lol"] or state["retries"]:
                logic.fail(f"{name}: lock lost {held} cycles after it was declared")
                break
        lines.append(f"{name}: bias_fast fell {since} cycles before the pump enable, step then {100 * left:+.2e} %, "
                     f"lock {locked} cycles ({locked * period * 1e6:.2f} us) after the enable, held "
                     f"{held} cycles")
    return lines


async def case_reference_stop(logic, case):
    """Reference stopped in lock: flagged, pump and integral path held, a fresh release and relock on return."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n)
    if await search_and_lock(logic, "lock") is None:
        return ["no lock"]
    await hold_lock(logic, "before the stop", 256)
    before = dict(logic.state)
    locked_hz = logic.plant.frequency(before)
    lines = []

    # the stop, with the monitor's hold on the pins
    logic.stop_reference(case["cycles"])
    await logic.step()
    held_at, lowest = None, locked_hz
    for number in range(case["cycles"]):
        state = await logic.step()
        lowest = min(lowest, logic.plant.frequency(state) + logic.plant.dco.control(
            state["range"], state["coarse"], state["fine"], logic.plant.x))
        if held_at is None and not state["pump_en"] and state["pfd_rst"]:
            held_at = number
        if held_at is not None and (state["pump_en"] or not state["pfd_rst"]):
            logic.fail(f"pump released at cycle {number} of the stop")
            break
    if held_at is None or held_at > case["flag_cycles"]:
        logic.fail(f"pump held {held_at} cycles into the stop, at most {case['flag_cycles']} expected")
    if (logic.state["fine"], logic.state["coarse"]) != (before["fine"], before["coarse"]):
        logic.fail(f"codes moved in the stop: coarse {before['coarse']} fine {before['fine']} to "
                   f"{logic.state['coarse']} {logic.state['fine']}")
    drop = 1 - lowest / locked_hz
    lines.append(f"stopped {case['cycles']} cycles: pump held after {held_at}, DCO at most {100 * drop:.2f} % low, "
                 f"vctrl {1e3 * logic.plant.x:+.1f} mV from rest at the end")

    # return: flag, held codes, fresh release, relock
    seen = len(logic.plant.comparisons)
    flagged = await logic.run(64, lambda s: s["ref_lost"] and not s["lock"])
    if flagged is None:
        logic.fail("no ref_lost with lock low after the reference returned")
    released = await logic.run(64, loop_running)
    if released is None:
        logic.fail("the pump did not come back after the reference returned")
        return lines
    if abs(logic.state["fine"] - before["fine"]) > 2 or logic.state["coarse"] != before["coarse"]:
        logic.fail(f"fine code {logic.state['fine']} at the release, {before['fine']} before the stop")
    await logic.run(4)
    errors = [comparison.error for comparison in logic.plant.comparisons[seen:]]
    first = errors[0] if errors else None
    if first is None or abs(first) > case["first_error_ps"] * 1e-12:
        logic.fail(f"first comparison after the return {first}, within {case['first_error_ps']} ps expected")
    locked = await logic.run(3000, lambda s: s["lock"])
    if locked is None:
        logic.fail("no lock after the reference returned")
        return lines
    await hold_lock(logic, "after the return")
    if logic.state["lol"] or logic.state["cal_done"] == 0 or logic.state["retries"]:
        logic.fail(f"lol {logic.state['lol']}, cal_done {logic.state['cal_done']}, retries "
                   f"{logic.state['retries']} after the return")
    if any(state["searching"] for state in logic.history[-(locked + 520):]):
        logic.fail("a search ran after the return")
    lines.append(f"return: ref_lost after {flagged} cycles, pump back after {released}, first error "
                 f"{first * 1e12:+.1f} ps, lock after {locked} more cycles")
    return lines


async def case_reference_stop_search(logic, case):
    """Reference stopped during the search: flagged, and the search starts again from its beginning."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n)
    await logic.run(case["into_search"])
    if not logic.state["searching"]:
        logic.fail(f"no search running {case['into_search']} cycles after the start")
    logic.stop_reference(case["cycles"])
    await logic.run(case["cycles"] + 1)
    restarted = await logic.run(64, lambda s: s["ref_lost"] and s["searching"] and s["div_rst"])
    if restarted is None:
        logic.fail("no ref_lost and fresh search after the reference returned")
    result = await search_and_lock(logic, "after the return")
    if result is None:
        return ["no lock after the return"]
    await check_found(logic, "after the return", result, logic.plant.dco, n, data["f_ref_hz"],
                      case.get("count_shift", 8), loop_model.probe_levels(data))
    await hold_lock(logic, "after the return")
    return [f"stopped {case['cycles']} cycles, {case['into_search']} cycles into the search: search again after "
            f"{restarted} cycles, lock at coarse {result['coarse']} fine {result['fine_start']} icp {result['icp']}"]


async def case_acquisition_timeout(logic, case):
    """DCO held low after every search, auto_recal: time-outs count as losses, then cal_fail."""
    data = table(case["corner"])
    n = case["n"]
    target = n * data["f_ref_hz"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    await start_search(logic, case, n, AUTO_RECAL)
    lines, searches, enabled = [], 0, None
    for _ in range(case["cycles"]):
        running = loop_running(logic.state) if logic.state else False
        logic.plant.held_hz = target * (1 - case["held_fraction"]) if running else None
        state = await logic.step()
        if loop_running(state) and enabled is None:
            enabled = logic.cycle
            searches += 1
        if not loop_running(state) and enabled is not None:
            lines.append(f"run {searches}: pump off {logic.cycle - enabled} cycles after its enable, "
                         f"lol {state['lol']}, retries {state['retries']}")
            enabled = None
        if state["lock"]:
            logic.fail(f"lock with the DCO held {100 * case['held_fraction']:g} % low")
            break
        if state["cal_fail"]:
            break
    status = decode_status(await logic.read(STATUS))
    if not status["cal_fail"] or not status["lol"] or status["retries"] != 3 or searches != 4:
        logic.fail(f"after {searches} runs: cal_fail {status['cal_fail']}, lol {status['lol']}, retries "
                   f"{status['retries']}, four runs and cal_fail expected")
    timeout = 64 << case.get("lock_shift", 6)
    for line in lines:
        cycles = int(line.split(" cycles")[0].split()[-1])
        if abs(cycles - timeout) > 8:
            logic.fail(f"{line}: time-out of {timeout} cycles expected")
    if await logic.run(2000, lambda s: not s["cal_fail"] or s["pump_en"] or s["searching"]):
        logic.fail("cal_fail after the time-outs did not hold with the pump off")
    return lines + [f"cal_fail {status['cal_fail']} after {searches} runs"]


async def case_held_band_unreachable(logic, case):
    """hold_band, then a new ratio that the held band cannot reach: a loss of lock by the time-out, not silence."""
    data = table(case["corner"])
    n = case["n"]
    codes = data["codes_4g8"]
    logic.plant = loop_model.Plant(data, n)
    await logic.reset()
    logic.write(DIV, n)
    logic.write(BAND, codes["coarse"] << 2 | codes["range"])
    logic.write(FINE, codes["fine"])
    logic.write(ICP, case["icp"])
    configure(logic, case)
    logic.write(CTRL, HOLD_BAND | START)
    if await logic.run(3000, lambda s: s["lock"]) is None:
        logic.fail("no lock after the tracking entry")
        return ["no lock"]
    logic.write(DIV, case["new_n"])
    restarted = await logic.run(16, lambda s: not s["lock"])
    flagged = await logic.run(64 << case.get("lock_shift", 6) + 1, lambda s: s["lol"])
    status = decode_status(await logic.read(STATUS))
    if restarted is None or flagged is None or not status["lol"] or status["lock"]:
        logic.fail(f"new ratio {case['new_n']} with the band held: lol {status['lol']}, lock {status['lock']}")
    return [f"band held at {codes['range']}/{codes['coarse']}, N = {n} then {case['new_n']}: lol after "
            f"{flagged} cycles, fine {logic.state['fine']}"]


async def case_registers(logic, case):
    """ICP and PUMP_K apart, hold_icp, pump_off, and a WINDOW write that shortens a running window."""
    data = table(case["corner"])
    n = case["n"]
    logic.plant = loop_model.Plant(data, n)
    lines = []

    # an ICP write leaves the pump constant, hold_icp takes the override
    await logic.reset()
    logic.write(ICP, case["icp"])
    await logic.settle_writes()
    constant, override = await logic.read(PUMP_K), await logic.read(ICP)
    if constant != loop_model.PUMP_CONSTANT or override != case["icp"]:
        logic.fail(f"after an ICP write of {case['icp']}: PUMP_K {constant}, ICP {override}")
    logic.write(PUMP_K, 0xF800 | case["constant"])
    await logic.settle_writes()
    if await logic.read(PUMP_K) != case["constant"] or await logic.read(ICP) != case["icp"]:
        logic.fail("a PUMP_K write moved ICP or kept its unused bits")
    await start_search(logic, case, n, HOLD_ICP, pin=True)
    result = await search_and_lock(logic, "hold_icp")
    if result is None:
        return ["no lock with hold_icp"]
    band = band_read(await logic.read(BAND_RD))
    if result["icp"] != case["icp"] or band["icp"] != case["icp"]:
        logic.fail(f"hold_icp: pump code {result['icp']}, BAND_RD {band['icp']}, override {case['icp']}")
    lines.append(f"ICP {override} kept PUMP_K {constant}, hold_icp ran the loop at code {result['icp']}")

    # pump_off in lock holds the pump off and the loop carries on, pump back when it clears
    logic.write(CTRL, HOLD_ICP | PUMP_OFF)
    await logic.settle_writes()
    if await logic.run(256, lambda s: s["pump_en"] or s["pfd_rst"]) is not None:
        logic.fail("pump_off left the pump on or stopped the detector")
    logic.write(CTRL, HOLD_ICP)
    back = await logic.run(8, lambda s: s["pump_en"])
    if back is None:
        logic.fail("the pump did not come back after pump_off cleared")
    relocked = await logic.run(3000, lambda s: s["lock"])
    lines.append(f"pump_off held the pump off for 256 cycles, back {back} cycles after the clear, lock "
                 f"{'held or regained' if relocked is not None else 'lost'}")

    # the start pin in lock runs the search again, with the same ratio and nothing written
    await logic.start_pin()
    restarted = await logic.run(8, lambda s: s["searching"] and not s["lock"] and not loop_running(s))
    if restarted is None:
        logic.fail("the start pin in lock did not restart the search")
    elif await search_and_lock(logic, "after the start pin") is None:
        lines.append("no lock after the start pin")
    lines.append(f"start pin in lock: search {'restarted' if restarted is not None else 'not restarted'}")

    # a search at the reset windows, shortened to 16-cycle windows in the middle of its first range window
    await logic.reset()
    logic.write(DIV, n)
    logic.write(CTRL, START)
    await logic.settle_writes()
    await logic.run(64 + 32 + case["into_window"])
    logic.write(WINDOW, case.get("window_write", 3 << 4 | 4))
    used = await logic.run(case["search_limit"], lambda s: loop_running(s) or s["cal_fail"])
    if used is None or logic.state["cal_fail"]:
        logic.fail(f"search not done within {case['search_limit']} cycles of the WINDOW write")
    elif await logic.run(3000, lambda s: s["lock"]) is None:
        logic.fail("no lock after the shortened search")
    lines.append(f"WINDOW shortened {case['into_window']} cycles into a window of 256: search done "
                 f"{used} cycles later")
    return lines


CASES = {"lock": case_lock, "cal_fail": case_cal_fail, "neighbour": case_neighbour, "recal": case_recal,
         "refused_ratio": case_refused_ratio, "new_ratio": case_new_ratio, "tracking_entry": case_tracking_entry,
         "drift": case_drift, "rail": case_rail,
         "fine_fraction": case_fine_fraction, "bias_timer": case_bias_timer, "handover": case_handover,
         "reference_stop": case_reference_stop, "reference_stop_search": case_reference_stop_search,
         "acquisition_timeout": case_acquisition_timeout,
         "held_band_unreachable": case_held_band_unreachable, "registers": case_registers}


@cocotb.test()
async def logic_cases(dut):
    folder = Path(os.environ["LOGIC_CASES"])
    output = Path(os.environ["LOGIC_RESULTS"])
    only = os.environ.get("LOGIC_ONLY")
    results = []
    for path in sorted(folder.glob("*.toml")):
        if only and path.stem not in only.split(","):
            continue
        case = tomllib.loads(path.read_text())
        logic = Logic(dut, None)
        began = time.process_time()
        try:
            lines = await CASES[case["kind"]](logic, case)
            error = None
        except (Unknown, loop_model.ModelError, KeyError, IndexError, OSError, ValueError) as problem:
            lines, error = [], f"{type(problem).__name__}: {problem}"
        results.append({"case": path.stem, "failures": logic.failures, "lines": lines, "error": error,
                        "cycles": logic.cycle, "cpu_s": round(time.process_time() - began, 2)})
        output.write_text(json.dumps(results, indent=1))
