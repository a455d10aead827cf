"""Reference-cycle driver of the RTL `control` around the phase-domain plant."""

import copy
from dataclasses import dataclass, field

from cocotb.handle import Immediate
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from registers import REGISTERS, decode_status


class BenchError(Exception):
    pass


def thermometer_count(value, width, name):
    count = value.bit_count()
    if value != (1 << count) - 1:
        raise BenchError(f"{name} = {value:#0{width // 4 + 3}x} is not a thermometer code")
    return count


EDGE_GUARD_S = 1e-12


def tap_time(offset_s, period_s):
    """A tap edge's time in its reference period. Edges are booked in whole ps, so one within 1 ps of
    the next reference edge would land on the logic clock's edge, where the logic's sample of the tap
    side depends on the simulator's event order. It goes 1 ps after that edge, and the mirror counts it
    there too."""
    return period_s + EDGE_GUARD_S if offset_s >= period_s - EDGE_GUARD_S else offset_s


@dataclass
class Codes:
    coarse: int
    medium: int
    fine: int
    prop_units: int
    dco_enable: int
    divider_run: int
    release_code: int

    def as_plant_arguments(self):
        return (self.coarse, self.medium, self.fine, self.prop_units, self.dco_enable,
                self.divider_run)


@dataclass
class Record:
    """Everything the verdicts read, one entry a reference cycle or a logic cycle."""
    cycle_time_s: list = field(default_factory=list)
    frequency_hz: list = field(default_factory=list)
    phase_error_s: list = field(default_factory=list)
    reference_hz: list = field(default_factory=list)
    rising: list = field(default_factory=list)
    logic_time_s: list = field(default_factory=list)
    state: list = field(default_factory=list)
    medium: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    dco_enable: list = field(default_factory=list)
    divider_run: list = field(default_factory=list)
    flag_time_s: list = field(default_factory=list)
    flags: list = field(default_factory=list)


FLAG_NAMES = ("lock", "ref_fault", "trim_fault", "ref_lost", "dco_fault")
REQUESTS = ("clock_request", "pair_request", "rise_request", "fall_request")


class LogicBench:
    def __init__(self, dut, plant, status_address=None):
        self.dut = dut
        self.plant = plant
        self.ports = {name: dut[name] for name in
                      ("clock_request", "pair_request", "rise_request", "fall_request", "coarse",
                       "fine", "prop_enable", "dco_enable", "divider_run", "release_code",
                       "reg_read_data", "reg_address") + FLAG_NAMES}
        self.ports["medium"] = dut["medium_bus"]
        self.toggles = {name: 0 for name in REQUESTS}
        self.now_ps = 0
        self.time_s = 0.0
        self.logic_level = 0
        self.pending_level = None
        self.codes = None
        self.flags = {name: 0 for name in FLAG_NAMES}
        self.state = None
        self.status_word = None
        self.search_step = None
        self.last_divider_run = 0
        self.tap_level = 0
        self.record = Record()
        # stimulus by reference cycle, for the mirror's replay: (cycle, kind, name, value)
        self.actions = []
        # plant at each reset release, by reference cycle, where the mirror's replay may start
        self.plant_at_release = {}
        self.status_address = REGISTERS["status"] if status_address is None else status_address

    @property
    def reference_present(self):
        return self.plant.reference_present

    # sim time bookkeeping: absolute times kept in float seconds, Timer steps in whole ps
    async def wait_until(self, time_s):
        target_ps = int(round(time_s * 1e12))
        if target_ps > self.now_ps:
            await Timer(target_ps - self.now_ps, "ps")
            self.now_ps = target_ps

    def request(self, name, time_s, value=0):
        """Books one edge in logic_top at an absolute time."""
        delay_ps = max(0, int(round(time_s * 1e12)) - self.now_ps)
        if delay_ps >= 1 << 24:
            raise BenchError(f"{name} of {delay_ps} ps is beyond the request's reach")
        self.toggles[name] ^= 1
        word = (self.toggles[name] << 31) | (value << 24) | delay_ps
        self.ports[name].value = Immediate(word)

    def read(self, name):
        # The value's bit string is read directly, because building a LogicArray for each port
        # every logic cycle took a fifth of the bench's time; an x or z raises ValueError.
        handle = self.ports[name]
        try:
            text = handle._handle.get_signal_val_binstr()
        except AttributeError:
            return int(handle.value)
        return int(text, 2)

    async def start(self):
        dut = self.dut
        dut.reset_n.value = 0
        dut.standby.value = 0
        dut.reg_address.value = self.status_address
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        await Timer(1, "ns")
        self.now_ps = int(get_sim_time("ps"))
        self.time_s = self.now_ps * 1e-12 + 1e-9
        self.sample_codes()
        self.book_clock()

    def sample_codes(self):
        read = self.read
        try:
            self.codes = Codes(
                coarse=read("coarse"),
                medium=thermometer_count(read("medium"), 31, "medium"),
                fine=thermometer_count(read("fine"), 95, "fine"),
                prop_units=read("prop_enable").bit_count(),
                dco_enable=read("dco_enable"),
                divider_run=read("divider_run"),
                release_code=read("release_code"))
        except ValueError as error:
            raise BenchError(f"unknown code output at {self.time_s * 1e6:.3f} us: {error}")

    def sample_flags(self):
        try:
            flags = {name: self.read(name) for name in FLAG_NAMES}
        except ValueError as error:
            raise BenchError(f"unknown flag output at {self.time_s * 1e6:.3f} us: {error}")
        if flags != self.flags:
            self.flags = flags
            self.record.flag_time_s.append(self.time_s)
            self.record.flags.append(dict(flags))

    def sample_status(self):
        if self.read("reg_address") != self.status_address:
            return
        try:
            self.status_word = self.read("reg_read_data")
        except ValueError as error:
            raise BenchError(f"unknown status word at {self.time_s * 1e6:.3f} us: {error}")
        try:
            self.state = decode_status(self.status_word)
        except ValueError as error:
            raise BenchError(f"at {self.time_s * 1e6:.3f} us: {error}")

    def track_search_step(self):
        # Each band-search step releases the dividers once, so the step index is the number of
        # divider_run rises since the search began, less one.
        if self.state_name() != "BAND_SEARCH":
            self.search_step = None
        elif self.search_step is None:
            self.search_step = -1
        if self.search_step is not None and self.codes.divider_run and not self.last_divider_run:
            self.search_step += 1
        self.last_divider_run = self.codes.divider_run

    def state_name(self):
        return self.state["state"] if self.state else None

    def band_search_step(self):
        return self.search_step

    def logic_edge(self):
        self.sample_codes()
        self.sample_flags()
        self.sample_status()
        self.track_search_step()
        record = self.record
        record.logic_time_s.append(self.time_s)
        record.state.append(self.state_name())
        record.medium.append(self.codes.medium)
        record.fine.append(self.codes.fine)
        record.dco_enable.append(self.codes.dco_enable)
        record.divider_run.append(self.codes.divider_run)

    def book_clock(self):
        """Books the logic clock edge of the reference edge at self.time_s, if the reference runs."""
        if self.reference_present:
            self.logic_level ^= 1
            self.pending_level = self.logic_level
            self.request("clock_request", self.time_s, self.logic_level)
        else:
            self.pending_level = None

    # One reference period, entered 1 ps after its rising edge so that the logic has moved.
    async def reference_cycle(self):
        start_s = self.time_s
        period_s = 1.0 / self.plant.reference_hz
        await self.wait_until(start_s + 1e-12)
        rising = self.pending_level == 1
        if rising:
            self.logic_edge()
        elif self.pending_level is None:
            self.sample_flags()

        result = self.plant.cycle(*self.codes.as_plant_arguments(), release_code=self.codes.release_code)
        record = self.record
        record.cycle_time_s.append(start_s)
        record.frequency_hz.append(result["frequency_hz"])
        record.phase_error_s.append(result["phase_error_s"])
        record.reference_hz.append(self.plant.reference_hz)
        record.rising.append(rising)

        # tap edges, and the detector pair, which changes on the falling reference edge
        rises, falls = result["tap_edges"], result["tap_falls"]
        if len(rises) > 1 or len(falls) > 1:
            raise BenchError(f"{len(rises)} tap rises and {len(falls)} falls in one reference "
                             "period, more than a request can carry")
        if rises:
            self.request("rise_request", start_s + tap_time(rises[0], period_s))
        if falls:
            self.request("fall_request", start_s + tap_time(falls[0], period_s))
        if rises or falls:
            self.tap_level = int(bool(rises) and (not falls or rises[0] > falls[0]))

        # The plant starts every release on a rising tap edge, as if the tap's divide-by-2 were held low
        # with the dividers. The tap is brought low while they are held, so that the logic sees each of
        # the plant's rises and counts the edges that the mirror counts; a rise on a high tap would be
        # lost, and short test releases would then feed the reference-loss monitor too few edges.
        codes = self.codes
        held = not (codes.dco_enable and codes.divider_run) or self.plant.dead
        if held and self.tap_level:
            self.request("fall_request", start_s + period_s / 2)
            self.tap_level = 0
        if self.pending_level is not None:
            pair = (result["bb_prev"] << 1) | result["bb"]
            self.request("pair_request", start_s + period_s / 2, pair)

        self.time_s = start_s + period_s
        self.book_clock()
        return rising

    async def logic_cycles(self, count):
        done = 0
        while done < count:
            if await self.reference_cycle():
                done += 1

    async def until(self, condition, limit_s):
        """Runs until condition(bench) holds at a logic edge (or any cycle with the reference
        stopped); returns False if limit_s of sim time passes first."""
        end_s = self.time_s + limit_s
        while self.time_s < end_s:
            rising = await self.reference_cycle()
            if (rising or not self.reference_present) and condition(self):
                return True
        return False

    async def run_for(self, duration_s):
        end_s = self.time_s + duration_s
        while self.time_s < end_s:
            await self.reference_cycle()

    def log(self, kind, name, value):
        self.actions.append((len(self.record.cycle_time_s), kind, name, value))

    def set_plant(self, name, value):
        """Changes a plant setting from the next reference cycle on."""
        if not hasattr(self.plant, name):
            raise BenchError(f"the plant has no setting {name}")
        setattr(self.plant, name, value)
        self.log("plant", name, value)

    def stop_reference(self):
        """Stops the reference and returns the time of its first missing edge; an edge already
        booked for self.time_s still comes."""
        self.set_plant("reference_present", False)
        if self.pending_level is None:
            return self.time_s
        return self.time_s + 1.0 / self.plant.reference_hz

    def restore_reference(self):
        self.set_plant("reference_present", True)
        if self.pending_level is None:
            self.book_clock()

    # pins and bus
    def set_reset(self, level):
        self.dut.reset_n.value = level
        self.log("pin", "reset_n", level)
        # A plant that ran before the release has drawn detector noise and holds its last decision,
        # so the mirror's replay takes the plant as it stands here, not a fresh one.
        if level:
            self.plant_at_release[len(self.record.cycle_time_s)] = copy.deepcopy(self.plant)

    def set_standby(self, level):
        self.dut.standby.value = level
        self.log("pin", "standby", level)

    async def read_register(self, name):
        """Reads one register over the bus, then puts the status address back."""
        self.dut.reg_address.value = REGISTERS[name]
        await self.logic_cycles(2)
        try:
            value = int(self.dut.reg_read_data.value)
        except ValueError as error:
            raise BenchError(f"unknown register {name}: {error}")
        self.dut.reg_address.value = self.status_address
        return value

    async def write_register(self, name, value):
        """Writes one register over the bus at the next logic edge."""
        self.dut.reg_address.value = REGISTERS[name]
        self.dut.reg_write_data.value = value
        self.dut.reg_write.value = 1
        await self.logic_cycles(1)
        self.dut.reg_write.value = 0
        self.dut.reg_address.value = self.status_address
