import dataclasses
import json
import pathlib

import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import link
from model.frontend import FrontEnd

BITS = 8
WORD = 16
UI_PS = 625
WCLK_PS = 10_000
CODES = 128
RZQ = 240.0
RESET_CODE = 64
FRAME = link.prbs7(64, seed=122)

REGISTER = {"VREF": 0x00, "TRIM0": 0x01, "LOOP": 0x09, "ZQ_PD": 0x0A, "ZQ_PU": 0x0B, "ZQ_LIMIT": 0x0C,
            "PHASE0": 0x10, "STATUS": 0x18}
STATUS = {"zq_done": 0, "zq_range": 1, "zq_timeout": 2, "trained": 3, "drift": 4, "prbs_error": 5}
INPUTS = ("reset_n", "rclk", "even", "odd", "early", "late", "read_valid", "zq_compare", "zq_valid", "address",
          "write", "write_data", "train_start", "pattern_send", "pattern_check")
MODES = {0: "idle", 1: "lock", 3: "train", 2: "mission"}
TRACE_FIELDS = ("bit_time_ui", "lane", "code", "position", "wraps", "mode")
OUTPUTS = ("select", "vref_code", "trim_code", "pd_code", "pu_code", "zq_strobe", "zq_select", "read_data",
           "pattern", "word", "word_valid", "status")


class BenchError(RuntimeError):
    pass


def gray_to_binary(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


def unknown_outputs(dut):
    """Names of the outputs with an x or z bit."""
    return [name for name in OUTPUTS if any(c in "xXzZ" for c in getattr(dut, name).value.binstr)]


def status(dut, name):
    return (int(dut.status.value) >> STATUS[name]) & 1


async def reset(dut, cycles=4):
    for name in INPUTS:
        getattr(dut, name).value = 0
    await ClockCycles(dut.wclk, cycles)
    dut.reset_n.value = 1
    await RisingEdge(dut.wclk)


async def write_register(dut, name, value, offset=0):
    await FallingEdge(dut.wclk)
    dut.address.value = REGISTER[name] + offset
    dut.write_data.value = value
    dut.write.value = 1
    await FallingEdge(dut.wclk)
    dut.write.value = 0


async def read_register(dut, name, offset=0):
    await FallingEdge(dut.wclk)
    dut.address.value = REGISTER[name] + offset
    await FallingEdge(dut.wclk)
    return int(dut.read_data.value)


async def read_phases(dut):
    """Code and signed wrap count of every bit from PHASE0..7."""
    phases = []
    for bit in range(BITS):
        value = await read_register(dut, "PHASE0", bit)
        wraps = value >> 4
        phases.append((value & 15, wraps - 16 if wraps > 7 else wraps))
    return phases


async def wait_status(dut, name, cycles):
    """Wait up to `cycles` word clocks for a status bit; returns the cycles waited or None."""
    for count in range(cycles):
        await RisingEdge(dut.wclk)
        if status(dut, name):
            return count
    return None


@dataclasses.dataclass
class ZqTables:
    """Comparator decisions: 1 when the node is above vhalfq."""
    pd: list
    pu: dict

    @classmethod
    def from_json(cls, path):
        path = pathlib.Path(path)
        if not path.exists():
            raise BenchError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except ValueError as error:
            raise BenchError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict) or set(data) != {"pd", "pu"} or not isinstance(data["pu"], dict):
            raise BenchError(f"{path} must hold exactly 'pd' and 'pu'")

        def decisions(name, values):
            if not isinstance(values, list) or len(values) != CODES or any(v not in (0, 1) for v in values):
                raise BenchError(f"{path}: {name} must hold {CODES} decisions of 0 or 1")
            return [int(v) for v in values]

        pu = {}
        for key, values in data["pu"].items():
            if not key.isdigit() or not 0 <= int(key) < CODES:
                raise BenchError(f"{path}: pu key {key!r} is not a pd code")
            pu[int(key)] = decisions(f"pu[{key}]", values)
        if not pu:
            raise BenchError(f"{path}: pu holds no table")
        return cls(decisions("pd", data["pd"]), pu)

    @classmethod
    def analytic(cls, rzq=RZQ, pd_leg=(140.0, 6200.0), pu_leg=(140.0, 6200.0), scale=1.0):
        """Legs of R(n) = a + b / n, scaled; code 0 has no finger on."""
        def ohms(leg, code):
            return np.inf if code == 0 else scale * (leg[0] + leg[1] / code)

        pd = [int(ohms(pd_leg, n) > rzq) for n in range(CODES)]
        pu = {m: [int(ohms(pd_leg, m) > ohms(pu_leg, n)) for n in range(CODES)] for m in range(CODES)}
        return cls(pd, pu)

    def to_json(self, path):
        pu = {str(code): values for code, values in sorted(self.pu.items())}
        pathlib.Path(path).write_text(json.dumps({"pd": self.pd, "pu": pu}) + "\n")

    def decision(self, select, pd_code, pu_code):
        if not select:
            return self.pd[pd_code]
        if pd_code not in self.pu:
            raise BenchError(f"no pull-up table at pd code {pd_code}")
        return self.pu[pd_code][pu_code]

    def expected(self):
        """Weakest pull-down with the pad below vhalfq, weakest pull-up with the inner node above it.

        The tables are monotonic, so the search from the reset code ends there; it flags the range
        when it meets the end of the codes.
        """
        pd_hits = [n for n in range(CODES) if self.pd[n] == 0]
        pd_code = pd_hits[0] if pd_hits else CODES - 1
        pd_range = not pd_hits or pd_code == 0
        if pd_code not in self.pu:
            raise BenchError(f"no pull-up table at the expected pd code {pd_code}")
        pu_hits = [n for n in range(CODES) if self.pu[pd_code][n] == 1]
        pu_code = pu_hits[0] if pu_hits else CODES - 1
        pu_range = not pu_hits or pu_code == 0
        return pd_code, pu_code, pd_range or pu_range


class Comparator:
    """The ZQ slicer: valid rises a little after its clock unless it never resolves."""

    def __init__(self, dut, tables, resolves=True):
        self.dut = dut
        self.tables = tables
        self.resolves = resolves
        self.strobes = 0
        self.error = None

    async def run(self):
        """A code pair missing from the tables stops the comparator, and the error is kept."""
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_strobe)
            self.strobes += 1
            if self.resolves:
                await Timer(2, "ns")
                try:
                    decision = self.tables.decision(int(dut.zq_select.value), int(dut.pd_code.value),
                                                    int(dut.pu_code.value))
                except BenchError as error:
                    self.error = str(error)
                    return
                dut.zq_compare.value = decision
                dut.zq_valid.value = 1
            await FallingEdge(dut.zq_strobe)
            dut.zq_valid.value = 0


class Shared:
    """A vector that several lanes write a few bits of each."""

    def __init__(self, handle):
        self.handle = handle
        self.value = 0

    def put(self, lsb, width, value):
        mask = ((1 << width) - 1) << lsb
        self.value = (self.value & ~mask) | ((value << lsb) & mask)
        self.handle.value = self.value


def nibble(bits):
    return sum(int(bit) << k for k, bit in enumerate(bits))


class Lane:
    """One bit of the slice: its front end's ck edges drive rclk, four ck periods a word.

    divider is the number of ck periods before div4's first rising edge. The select code is read
    once an rclk cycle and unwrapped here, as the phase selector moves between adjacent taps.
    """

    def __init__(self, dut, bit, frontend, start_ps, divider, periods, shared, read=None, write=None,
                 write_offset=4, trace=False):
        self.dut = dut
        self.bit = bit
        self.frontend = frontend
        self.start_ps = start_ps
        self.divider = divider
        self.periods = periods
        self.shared = shared
        self.read = read
        self.write = write
        self.write_offset = write_offset
        self.position = 0
        self.code = 0
        self.moves = []
        self.jumps = 0
        self.write_votes = []
        self.done = False
        self.trace = [] if trace else None

    def period(self):
        read = self.frontend.period(self.position)
        if self.write is None:
            return read
        written = self.write.period(self.position + self.write_offset)
        if self.read[read.even_index] and self.read[read.odd_index]:
            return read
        return read._replace(even=written.even, odd=written.odd, early=written.early, late=written.late)

    def reading(self, word):
        if self.read is None:
            return 1
        return int(all(self.read[p.even_index] and self.read[p.odd_index] for p in word))

    async def until(self, time_s):
        target = self.start_ps + round(time_s * 1e12)
        now = int(get_sim_time("ps"))
        if target <= now:
            raise BenchError(f"bit {self.bit}: ck edge at {target} ps is not after {now} ps")
        await Timer(target - now, "ps")

    def follow_select(self):
        value = self.dut.select.value
        if not value.is_resolvable:
            raise BenchError(f"bit {self.bit}: select is unknown")
        code = gray_to_binary((int(value) >> (4 * self.bit)) & 15)
        step = (code - self.code) % 16
        if step == 1:
            self.position += 1
        elif step == 15:
            self.position -= 1
        elif step:
            self.jumps += 1
            self.position += step if step < 8 else step - 16
        if step:
            self.moves.append((int(get_sim_time("ps")), self.position))
        self.code = code
        if self.trace is not None:
            self.sample()

    def sample(self, last=False):
        """The code, the unwrapped position and the loop filter's wrap count and mode, kept when one of them
        changes. Reading the filter's own nets drives nothing, so the case runs as it does untraced."""
        block = self.dut.capture.lane[self.bit]
        wraps, mode = block.filter.wraps.value, block.mode_rclk.value
        state = (self.code, self.position, wraps.signed_integer if wraps.is_resolvable else None,
                 MODES.get(int(mode)) if mode.is_resolvable else None)
        if last or not self.trace or self.trace[-1][1:] != state:
            self.trace.append((int(get_sim_time("ps")) - self.start_ps, *state))

    async def run(self):
        shared = self.shared
        for _ in range(self.divider):
            self.period()
        word = [self.period() for _ in range(4)]
        for _ in range(self.periods // 4 - 2):
            await self.until(word[2].time_s)
            shared["rclk"].put(self.bit, 1, 0)
            for name in ("even", "odd", "early", "late"):
                shared[name].put(4 * self.bit, 4, nibble([getattr(p, name) for p in word]))
            valid = self.reading(word)
            shared["read_valid"].put(self.bit, 1, valid)
            if self.write is not None and not valid:
                late = sum(p.late != p.even for p in word)
                early = sum(p.early != p.even for p in word)
                self.write_votes.append(late - early)
            self.follow_select()
            word = [self.period() for _ in range(4)]
            await self.until(word[0].time_s)
            shared["rclk"].put(self.bit, 1, 1)
        if self.trace is not None:
            self.sample(last=True)
        self.done = True

    def wraps(self, after_ps, before_ps):
        """Forward and backward wraps of the code between two times."""
        forward = backward = 0
        previous = None
        for time, position in self.moves:
            if previous is not None and after_ps <= time < before_ps:
                if position // 16 > previous // 16:
                    forward += 1
                elif position // 16 < previous // 16:
                    backward += 1
            previous = position
        return forward, backward

    def position_at(self, time_ps):
        position = 0
        for time, value in self.moves:
            if time > time_ps:
                break
            position = value
        return position


def write_trace(path, lanes, notes):
    """Every lane's trace as CSV, time in UI after bit 0 leaves the DRAM end; an unknown net is left empty."""
    rows = sorted((time, lane.bit, *state) for lane in lanes for time, *state in lane.trace)
    lines = [f"# {note}" for note in notes] + [",".join(TRACE_FIELDS)]
    for time, bit, code, position, wraps, mode in rows:
        lines.append(f"{time / UI_PS:.3f},{bit},{code},{position},{'' if wraps is None else wraps},{mode or ''}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


class Monitor:
    """Output words, read in the middle of each word clock.

    A record's cycle counts the wclk edges after bit 0 of word 0 starts at the centre slicers' input
    (tap C of the latest bit, without drift or jitter), so that a word's capture latency is the number of
    edges after its last bit there, up to the one that presents it.
    """

    def __init__(self, dut, start_ps, frontends):
        self.dut = dut
        self.start_ps = start_ps + round(max(frontend.latency for frontend in frontends) * 1e12)
        self.records = []
        self.edges = {}
        self.running = True

    async def run(self):
        dut = self.dut
        while self.running:
            await FallingEdge(dut.wclk)
            edge = int(get_sim_time("ps")) - WCLK_PS // 2
            cycle = -((self.start_ps - edge) // WCLK_PS)
            self.edges[cycle] = edge
            valid = dut.word_valid.value
            word = dut.word.value
            if not valid.is_resolvable or not word.is_resolvable:
                self.records.append((cycle, None, None))
            else:
                self.records.append((cycle, int(valid), int(word)))


def latency_ns(monitor, first):
    """Time from a word's last bit at tap C to the edge that presents it."""
    if first is None:
        return None
    cycle, index = first
    return (monitor.edges[cycle] - monitor.start_ps - (index + 1) * WORD * UI_PS) / 1000


def words_of(bits):
    """Sent words, bit 0 of a word first."""
    count = len(bits) // WORD
    weights = 1 << np.arange(WORD, dtype=np.int64)
    return [int(x) for x in (np.asarray(bits[:count * WORD]).reshape(count, WORD) * weights).sum(axis=1)]


def check_words(records, sent, checked, search=4, latency=None):
    """Compare each output word with the sent word by index.

    records: (cycle, valid, word) with the 8 bits' words packed 16 bits each, bit 0 lowest; cycle c is
    the wclk edge c word clocks after bit 0 of word 0 left the DRAM end. sent: per bit, the sent words.
    checked: the word indices whose comparison counts. The latency is the one that holds for the first
    record with a word that no other latency within `search` explains, unless given. A record where
    no latency fits is a wrong word; the first few of them are kept with each bit's own latency.
    """
    if len(sent) != BITS:
        raise BenchError(f"sent words for {len(sent)} bits, expected {BITS}")
    count = min(len(s) for s in sent)

    def split(word):
        return [(word >> (WORD * bit)) & 0xFFFF for bit in range(BITS)]

    def matches(words, index, bits=range(BITS)):
        return 0 <= index < count and all(words[bit] == sent[bit][index] for bit in bits)

    def own_latencies(cycle, words):
        return [[lat for lat in range(2 * search + 1) if matches(words, cycle - 1 - lat, [bit])]
                for bit in range(BITS)]

    started = False
    first = None
    last_index = None
    stalls = errors = compared = change = 0
    wrong = []
    for cycle, valid, word in records:
        if valid is None:
            if started:
                errors += 1
            continue
        if not valid:
            if started:
                stalls += 1
            continue
        words = split(word)
        if latency is None:
            candidates = [lat for lat in range(2 * search + 1) if matches(words, cycle - 1 - lat)]
            if len(candidates) != 1 or cycle - 1 - candidates[0] not in checked:
                if not candidates and cycle - 1 - 2 * search in checked:
                    compared += 1
                    errors += 1
                    if len(wrong) < 4:
                        wrong.append({"cycle": cycle, "bits": own_latencies(cycle, words)})
                continue
            latency = candidates[0]
        if not started:
            first = (cycle, cycle - 1 - latency)
        started = True
        index = cycle - 1 - latency
        if index not in checked:
            continue
        compared += 1
        if matches(words, index):
            found = latency
        else:
            moved = [lat for lat in range(max(0, latency - search), latency + search + 1)
                     if lat != latency and matches(words, cycle - 1 - lat)]
            if moved:
                found = min(moved, key=lambda lat: abs(lat - latency))
                change = max(change, abs(found - latency))
            else:
                errors += 1
                found = None
                if len(wrong) < 4:
                    wrong.append({"cycle": cycle, "bits": own_latencies(cycle, words)})
        if found is not None:
            delivered = cycle - 1 - found
            if last_index is not None and delivered <= last_index:
                stalls += 1
            last_index = delivered
    return {"latency": latency, "change": change, "stalls": stalls, "errors": errors, "compared": compared,
            "wrong": wrong, "first": first}


def traffic(count, seed, train_bits):
    """Training frame, then PRBS7 from the seed."""
    frame = np.resize(FRAME, train_bits)
    return np.concatenate([frame, link.prbs7(count - train_bits, seed=seed)]).astype(int)


def frontends(slices, bits, seed, **jitter):
    return [FrontEnd(slices[bit], bits[bit], seed=seed + bit, **jitter) for bit in range(BITS)]
