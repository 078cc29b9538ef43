import math
from dataclasses import dataclass, replace

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from fast_loop import OpenLoop

EDGE_TIMEOUT = 10e-9        # edgemon, reference and feedback
PUMP_UNIT = 150e-6          # cp current is PUMP_UNIT x (0.6 + 0.2 code)
FITTED_PUMP_CODE = 1        # where the fit does not say
SPI_HALF_PERIOD_NS = 50     # 10 MHz
PHASE_HIT = 90.0            # degrees of reference phase, either way
RATIO_BITS = {0b1110: 30, 0b1111: 31}

STATES = {1: "start", 2: "trim", 3: "search", 4: "refine", 5: "acquire", 6: "check", 7: "lock", 8: "fail"}
FAIL = 8
REASONS = {0: "band", 1: "feedback", 2: "trim", 3: "acquire"}


class PlantError(RuntimeError):
    pass


@dataclass
class Sample:
    time: float             # model time at the rising edge
    clocks: int             # clk rising edges since reset release, this one included
    lock: int
    frequency: float
    vctrl: float
    band: int
    trim: int
    hold: int
    cp_en: int
    amp_hi: bool
    state: int
    ratio: int
    reference: bool
    ref_ok: int
    fb_ok: int
    far: int                # flag levels at the end of the period, which the next edge samples
    vc_lo: int
    vc_hi: int


def pump_step(params, code):
    """Parameters with the pump current of another cp code, scaled from the fitted one."""
    fitted = int(params.notes.get("cp_code", FITTED_PUMP_CODE))
    scale = (0.6 + 0.2 * code) / (0.6 + 0.2 * fitted)
    curve = params.pump_curve
    if curve:
        curve = {"vctrl": curve["vctrl"], "up": [value * scale for value in curve["up"]],
                 "dn": [value * scale for value in curve["dn"]]}
    return replace(params, icp=params.icp * scale, pump_curve=curve)


def now_ps():
    return int(get_sim_time("ps"))


class Plant:
    """lo_ctrl closed around the loop model, one control clock at a time.

    The control clock rises half a reference period after every fourth reference edge, which stands
    in for the delay of div4. Each control period the logic's outputs are read just after its rising
    edge, applied to the model, the model runs four reference periods, and the feedback edges, flags
    and edge monitors that it gives are driven into the logic at their own times.
    """

    def __init__(self, dut, params, temp=None, running=True):
        self.dut = dut
        self.params = params
        self.loop = OpenLoop(params, 4, params.vmid, temp=temp)
        self.loop.bias_en = False
        self.loop.hold = True
        self.loop.cp_en = False
        self.loop.running = running
        self.pump_code = int(params.notes.get("cp_code", FITTED_PUMP_CODE))
        self.reference = True
        self.released = False
        self.release_request = False
        self.release_time = None
        self.clocks = 0
        self.samples = []
        self.ref_fall_outputs = []
        self.far_flag = False
        self.fb_edges_seen = 0
        self.fb4 = 0
        self.last_ref = 0.0
        self.last_fb = -math.inf
        self.ref_ok = 1
        self.fb_ok = 0
        self.clock_was_running = False
        self.origin = 0.0
        self.phase_hits = False
        self.hit_offset = 0.0

    # CONTROL FROM A CASE

    def release(self):
        self.release_request = True

    def ratio(self):
        return self.loop.ratio

    def target(self):
        return self.loop.ratio * self.params.f_ref

    def latest(self):
        if not self.samples:
            raise PlantError("no control period has run yet")
        return self.samples[-1]

    def since_release(self):
        return self.loop.time - self.release_time if self.release_time is not None else 0.0

    # MAIN LOOP

    async def run(self):
        dut = self.dut
        loop = self.loop
        period = loop.period
        for name, level in (("clk", 0), ("fb4", 0), ("rst_n", 0), ("ref_ok", 1), ("fb_ok", 0),
                            ("amp_hi", 0), ("far", 0), ("vc_lo", 0), ("vc_hi", 0),
                            ("spi_sclk", 0), ("spi_csb", 1), ("spi_mosi", 0)):
            getattr(dut, name).value = level
        await Timer(1, "ns")

        # HANDLES AND FLAG LEVELS
        # A flag is written only when its level changes, which saves four writes a control period.
        pins = {name: getattr(dut, name) for name in ("clk", "fb4", "rst_n", "ref_ok", "fb_ok", "amp_hi", "far",
                                                      "vc_lo", "vc_hi", "band", "trim", "hold", "cp_en",
                                                      "far_clr", "p", "bias_en", "cp_code", "lock", "state")}
        flags = {"far": 0, "amp_hi": 0, "vc_lo": 0, "vc_hi": 0}

        # The first model period ends where the first control period starts.
        loop.steps(1)
        self.origin = now_ps() * 1e-12 - loop.time

        while True:
            start = loop.time
            if self.release_request and not self.released:
                pins["rst_n"].value = 1
                self.released = True
                self.release_time = start
            clock = self.released and self.reference and self.clock_was_running
            self.clock_was_running = self.released and self.reference
            if clock:
                pins["clk"].value = 1
                self.clocks += 1
            await Timer(1, "ps")

            # LOGIC OUTPUTS INTO THE MODEL
            band = int(pins["band"].value)
            trim = int(pins["trim"].value)
            hold = int(pins["hold"].value)
            cp_en = int(pins["cp_en"].value)
            far_clr = int(pins["far_clr"].value)
            bits = int(pins["p"].value)
            if bits not in RATIO_BITS:
                raise PlantError(f"program bits {bits:04b} select no ratio of the plan")
            loop.band = band
            loop.trim = trim
            loop.hold = bool(hold)
            loop.cp_en = bool(cp_en)
            loop.ratio = RATIO_BITS[bits]
            loop.bias_en = bool(int(pins["bias_en"].value))
            loop.reference = self.reference
            code = int(pins["cp_code"].value)
            if code != self.pump_code:
                loop.params = pump_step(self.params, code)
                self.pump_code = code
            lock = int(pins["lock"].value)
            state = int(pins["state"].value)
            ref_ok, fb_ok = self.ref_ok, self.fb_ok

            # While phase_hits is set the reference phase swings between +HIT and -HIT degrees every
            # reference period, and it returns to its own phase when phase_hits is cleared.
            records = []
            for _ in range(4):
                wanted = (PHASE_HIT if self.hit_offset <= 0 else -PHASE_HIT) if self.phase_hits else 0.0
                if wanted != self.hit_offset:
                    loop.phase_step(wanted - self.hit_offset)
                    self.hit_offset = wanted
                if self.phase_hits or self.hit_offset:
                    records += loop.steps(1)
            if not records:
                records = loop.steps(4)
            end = loop.time

            # EVENTS OF THIS CONTROL PERIOD
            events = []
            if clock:
                events.append((start + 2 * period, "clk", 0))
            for record in records:
                if self.reference:
                    self.last_ref = record.t_ref
                for edge in record.fb_edges:
                    self.fb_edges_seen += 1
                    if self.fb_edges_seen % 2 == 0:
                        self.fb4 ^= 1
                        events.append((edge, "fb4", self.fb4))
                    self.last_fb = edge
                    if not self.fb_ok:
                        self.fb_ok = 1
                        events.append((edge, "fb_ok", 1))
            if self.fb_ok and self.last_fb + EDGE_TIMEOUT < end:
                self.fb_ok = 0
                events.append((max(self.last_fb + EDGE_TIMEOUT, start), "fb_ok", 0))
            if self.reference and not self.ref_ok:
                self.ref_ok = 1
                events.append((start + 0.5 * period, "ref_ok", 1))
            if not self.reference and self.ref_ok and self.last_ref + EDGE_TIMEOUT < end:
                self.ref_ok = 0
                events.append((max(self.last_ref + EDGE_TIMEOUT, start), "ref_ok", 0))

            # far stays low while far_clr is high and is set by a long pulse after it falls.
            if far_clr:
                self.far_flag = False
            else:
                self.far_flag = self.far_flag or any(record.far for record in records)
            last = records[-1]
            settle = end - 20e-12
            for name, level in (("far", int(self.far_flag)), ("amp_hi", int(last.amp_hi)),
                                ("vc_lo", int(last.vc_lo)), ("vc_hi", int(last.vc_hi))):
                if level != flags[name]:
                    flags[name] = level
                    events.append((settle, name, level))

            self.samples.append(Sample(
                time=start, clocks=self.clocks, lock=lock, frequency=last.frequency, vctrl=last.vctrl,
                band=band, trim=trim, hold=hold, cp_en=cp_en, amp_hi=last.amp_hi, state=state,
                ratio=loop.ratio, reference=self.reference, ref_ok=ref_ok, fb_ok=fb_ok,
                far=flags["far"], vc_lo=flags["vc_lo"], vc_hi=flags["vc_hi"]))

            # DRIVE THE EVENTS AT THEIR TIMES
            events.sort(key=lambda event: event[0])
            for time, name, level in events:
                delay = round((time + self.origin) * 1e12) - now_ps()
                if delay > 0:
                    await Timer(delay, "ps")
                pins[name].value = level
                if name == "ref_ok" and level == 0:
                    await Timer(1, "ps")
                    self.ref_fall_outputs.append(
                        (int(pins["lock"].value), int(pins["hold"].value), int(pins["cp_en"].value)))
            delay = round((end + self.origin) * 1e12) - now_ps()
            if delay > 0:
                await Timer(delay, "ps")

    # WAITING

    async def until(self, condition, limit, poll=100e-9):
        """Wait until condition() holds, for at most limit seconds of model time; True if it held."""
        deadline = self.loop.time + limit
        while self.loop.time < deadline:
            if self.samples and condition():
                return True
            await Timer(round(poll * 1e12), "ps")
        return bool(self.samples) and condition()

    async def wait(self, duration):
        await Timer(round(duration * 1e12), "ps")


class SpiMaster:
    """Four-wire SPI master in mode 0 at 10 MHz: 16-bit frames, read bit, address, 12 data bits.

    A frame cut short sends the first bits of the word, and one run long sends zeros after it.
    """

    def __init__(self, dut):
        self.dut = dut

    async def frame(self, word, bits=16):
        dut = self.dut
        half = SPI_HALF_PERIOD_NS
        received = 0
        dut.spi_csb.value = 0
        await Timer(half, "ns")
        for index in range(bits):
            dut.spi_mosi.value = (word >> (15 - index)) & 1 if index < 16 else 0
            await Timer(half, "ns")
            dut.spi_sclk.value = 1
            await Timer(1, "ps")
            received = (received << 1) | int(dut.spi_miso.value)
            await Timer(half * 1000 - 1, "ps")
            dut.spi_sclk.value = 0
        await Timer(half, "ns")
        dut.spi_csb.value = 1
        dut.spi_mosi.value = 0
        await Timer(2 * half, "ns")
        return received

    async def write(self, address, data):
        await self.frame((address & 7) << 12 | (data & 0xFFF))

    async def read(self, address):
        return (await self.frame(1 << 15 | (address & 7) << 12)) & 0xFFF


def status_fields(word):
    return dict(lock=word & 1, lol=word >> 1 & 1, cal_done=word >> 2 & 1, cal_fail=word >> 3 & 1,
                ref_ok=word >> 4 & 1, fb_ok=word >> 5 & 1, reason=REASONS[word >> 6 & 3],
                state=STATES.get(word >> 8 & 15, f"unknown {word >> 8 & 15}"))


def signed_error(word):
    word &= 0xFF
    return word - 256 if word & 0x80 else word


def start_plant(dut, params, **options):
    plant = Plant(dut, params, **options)
    cocotb.start_soon(plant.run())
    return plant
