import math
from dataclasses import dataclass, field

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

# CLOCKS, PS
CK8_PERIOD = 125
UI = CK8_PERIOD / 2
CLK320_PERIOD = 3125
CLK160_PERIOD = 6250
REG_CLK_PERIOD = 25000

# RESET CHAIN DELAYS, PS
# Clock-to-output of each stage, roughly as the lane's schematic gives them at typ. Only their
# sum enters the latency, and it is the same after every reset.
HBT_DIVIDER_DELAY = 40
CMOS_DIVIDER_DELAY = 150
LANE_RESET_DELAY = 100
HALVING_DELAY = 180

# REGISTERS
CONTROL = 0x00
MODE = 0x01
FFE_POST = 0x02
FFE_PRE = 0x03
OFFSET_BOUND = 0x04
SEARCH_WAIT = 0x05
START_TIMEOUT = 0x06
STATUS = 0x08
CLAMP = 0x09
DCC_CODE = 0x0A
DCC_SEARCHES = 0x0B
CHECKER_COUNT = 0x0C
CHECKER_STATUS = 0x0D

MODE_PRBS7 = 0
MODE_PRBS15 = 1
MODE_ENCODER = 2
MODE_BYPASS = 3

STATE_ERROR = 6
STATE_READY = 5
CAUSE_NONE = 0
CAUSE_NO_CLOCK = 1
CAUSE_CALIBRATION_TIMEOUT = 2
CAUSE_DETECTOR = 3
CAUSE_DAC_SATURATED = 4
CAUSE_START_TIMEOUT = 5

INPUTS = ["tx_valid", "tx_data", "tx_k", "rx_data", "reg_addr", "reg_wdata", "reg_we", "reg_re",
          "dcd_decision"]
DATA_INPUTS = ["tx_data", "tx_k", "rx_data", "reg_addr", "reg_wdata"]
OUTPUTS = ["reg_rdata", "word50", "ffe_pre", "ffe_post", "dcc_code", "dcd_strobe", "dcd_swap",
           "tx_en", "ready", "error", "dac_saturated"]

# STATE REGISTERS
# Control state under the top, by instance path. An unknown state can leave every output known,
# because Icarus takes an unknown condition as false.
STATE_REGISTERS = [
    "bringup.state_q", "bringup.cause_q", "bringup.elapsed_q",
    "loop.state_q", "loop.bit_q", "loop.count_q", "loop.straight_q", "loop.swapped_q", "loop.done",
    "results.loaded", "results.dcc_final", "results.straight_final", "results.swapped_final",
    "watchdog.activity_q", "watchdog.activity_seen_q", "watchdog.ticks_q", "watchdog.silence_q",
    "control_handshake.request_q", "control_handshake.acknowledge_q", "control_handshake.held_q",
    "checker_handshake.request_q", "checker_handshake.acknowledge_q",
    "prbs_check.prbs15_q", "prbs_check.comparing_q",
    "words.prbs7.state_q", "words.prbs15.state_q", "words.encoder.disparity_q",
    "words.word_toggle_q", "words.halves.seen_toggle_q",
]

# DCC CODE
# A search ends on the last code below its trip, the first code at which the detector reads the
# high half as the longer. With an offset the two trips straddle the balance point, so the
# frozen code may lie up to half a code below it.
OFFSET_ALLOWANCE_CODES = 0.5


@dataclass
class ResetChain:
    """Edge times of one release of rst_n through the divider chain, in ps."""
    release: int
    clk320_first: int
    lane_release: int
    clk160_first: int


def reset_chain(release, ck8_phase=0):
    """rst_n is synchronised to the 8 GHz clock by two stages, then each divider leaves reset
    on an edge of its own input clock and counts from the next one."""
    first = math.floor((release - ck8_phase) / CK8_PERIOD) + 1
    synchronised = first + 1
    ck16_first = ck8_phase + (synchronised + 1) * CK8_PERIOD + HBT_DIVIDER_DELAY
    clk320_first = ck16_first + 5 * CK8_PERIOD + CMOS_DIVIDER_DELAY
    return ResetChain(
        release=release,
        clk320_first=clk320_first,
        lane_release=clk320_first + LANE_RESET_DELAY,
        clk160_first=clk320_first + CLK320_PERIOD + HALVING_DELAY,
    )


def search_end(path, swap):
    """Code on which a search with the given swap level ends around the detector `path`."""
    for code in range(256):
        if path.decision(code, swap) != swap:
            return max(code - 1, 0)
    return 255


def frozen_code(straight, swapped):
    """(a + b + 1)/2 rounded half up, held at the DAC's top code."""
    return min((straight + swapped + 2) // 2, 255)


@dataclass
class TripDetector:
    """A directed detector that reads the high half as the longer from code `trip` up, at either
    swap level. A trip of 256 is beyond the top code and 0 at or below the bottom one."""
    trip: int

    def decision(self, code, swap):
        return int((code >= self.trip) != bool(swap))


def balance_point(path):
    """Fractional code at which the model's even/odd mismatch crosses zero, or None."""
    values = [path.mismatch_ps(code) for code in range(256)]
    for code in range(255):
        if values[code] <= 0 < values[code + 1]:
            return code + (-values[code]) / (values[code + 1] - values[code])
    return None


@dataclass
class Step:
    step: int
    search: str
    code: int
    decision: int
    time_ns: float


@dataclass
class Bench:
    dut: object
    clocks: list = field(default_factory=list)
    trace: list = field(default_factory=list)
    detector_task: object = None

    def signal(self, path):
        handle = self.dut
        for name in path.split("."):
            handle = getattr(handle, name)
        return handle

    # SET-UP
    def idle_inputs(self):
        for name in INPUTS:
            getattr(self.dut, name).value = 0

    def start_reg_clock(self):
        Clock(self.dut.reg_clk, REG_CLK_PERIOD, "ps").start(start_high=False)

    def now(self):
        return int(get_sim_time("ps"))

    async def wait_until(self, time):
        if time > self.now():
            await Timer(time - self.now(), "ps")

    # RESET
    async def assert_reset(self):
        self.dut.rst_n.value = 0
        self.dut.rst_lane_n.value = 0
        self.stop_lane_clocks()

    def stop_lane_clocks(self):
        for clock in self.clocks:
            clock.stop()
        self.clocks = []
        self.dut.clk320.value = 0
        self.dut.clk160.value = 0

    async def release_reset(self, release=None, ckin=True, ck8_phase=0):
        """Releases rst_n and, with ckin present, walks the lane's reset chain."""
        release = self.now() + 1000 if release is None else release
        await self.wait_until(release)
        self.dut.rst_n.value = 1
        if not ckin:
            return None
        chain = reset_chain(release, ck8_phase)
        await self.wait_until(chain.clk320_first)
        clock320 = Clock(self.dut.clk320, CLK320_PERIOD, "ps", period_high=CLK320_PERIOD // 2)
        clock320.start(start_high=True)
        self.clocks.append(clock320)
        await self.wait_until(chain.lane_release)
        self.dut.rst_lane_n.value = 1
        await self.wait_until(chain.clk160_first)
        clock160 = Clock(self.dut.clk160, CLK160_PERIOD, "ps")
        clock160.start(start_high=True)
        self.clocks.append(clock160)
        return chain

    async def power_on(self, ckin=True, release=None):
        self.idle_inputs()
        self.dut.rst_n.value = 1
        self.dut.rst_lane_n.value = 1
        self.start_reg_clock()
        await Timer(1, "ns")
        await self.assert_reset()
        chain = await self.release_reset(release, ckin=ckin)
        await self.host_ready()
        return chain

    async def host_ready(self):
        """The host waits out the register block's reset synchroniser before its first access."""
        await ClockCycles(self.dut.reg_clk, 3)

    # REGISTER BUS
    async def write(self, address, value):
        await FallingEdge(self.dut.reg_clk)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.reg_clk)
        self.dut.reg_we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.reg_clk)
        self.dut.reg_addr.value = address
        self.dut.reg_re.value = 1
        await FallingEdge(self.dut.reg_clk)
        self.dut.reg_re.value = 0
        return int(self.dut.reg_rdata.value)

    async def status(self):
        value = await self.read(STATUS)
        return {
            "ready": value & 1,
            "error": (value >> 1) & 1,
            "dac_saturated": (value >> 2) & 1,
            "tx_en": (value >> 3) & 1,
            "state": (value >> 4) & 7,
            "cause": (value >> 8) & 15,
        }

    # DETECTOR
    def start_detector(self, path):
        self.trace = []
        self.detector_task = start_soon(self._detector(path))

    def stop_detector(self):
        if self.detector_task is not None:
            self.detector_task.cancel()
            self.detector_task = None

    async def _detector(self, path):
        # The model answers while the strobe is high and the complement otherwise, so a decision
        # taken outside the strobe shows as a wrong code.
        while True:
            await RisingEdge(self.dut.dcd_strobe)
            code = int(self.dut.dcc_code.value)
            swap = int(self.dut.dcd_swap.value)
            decision = int(path.decision(code, swap))
            self.trace.append(Step(len(self.trace) + 1, "swapped" if swap else "straight", code,
                                   decision, self.now() / 1000))
            await Timer(1, "ns")
            self.dut.dcd_decision.value = decision
            await FallingEdge(self.dut.dcd_strobe)
            self.dut.dcd_decision.value = 1 - decision

    # BRING-UP
    async def wait_ready_or_error(self, limit_ns):
        if int(self.dut.ready.value) or int(self.dut.error.value):
            return
        await First(RisingEdge(self.dut.ready), RisingEdge(self.dut.error), Timer(limit_ns, "ns"))

    async def wait_error(self, limit_ns):
        if not int(self.dut.error.value):
            await First(RisingEdge(self.dut.error), Timer(limit_ns, "ns"))

    async def bring_up(self, path, pre, post, start_delay_ns=0, limit_ns=20000):
        self.start_detector(path)
        await self.write(FFE_POST, post)
        await self.write(FFE_PRE, pre)
        if start_delay_ns:
            await Timer(start_delay_ns, "ns")
        await self.write(CONTROL, 1)
        await self.wait_ready_or_error(limit_ns)
        return await self.outputs()

    async def outputs(self):
        dut = self.dut
        status = await self.status()
        return {
            "dcc_code": int(dut.dcc_code.value),
            "ffe_pre": int(dut.ffe_pre.value),
            "ffe_post": int(dut.ffe_post.value),
            "tx_en": int(dut.tx_en.value),
            "ready": int(dut.ready.value),
            "error": int(dut.error.value),
            "dac_saturated": int(dut.dac_saturated.value),
            "cause": status["cause"],
            "state": status["state"],
        }

    # LOAD EDGES
    async def loaded_halves(self, count):
        """word50 as the TSPC registers load it at each rising clk320 edge, with the edge time."""
        halves = []
        for _ in range(count):
            await RisingEdge(self.dut.clk320)
            halves.append((self.now(), int(self.dut.word50.value)))
        return halves
