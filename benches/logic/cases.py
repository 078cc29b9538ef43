import math
import os
from dataclasses import replace

import cocotb
import numpy as np

from lock_time import MeasureError, lock_time
from model.loop import LoopParams, curve
from plant import FAIL, SpiMaster, signed_error, start_plant, status_fields

LOCK_LIMIT = 20e-6          # the specification's lock time from reset
SEARCH_LIMIT = 25e-6        # reset release to a lock or a failure, with margin over the lock time
LONG_WINDOW = 256
TOLERANCE = 1e-6

# CONTROL CLOCKS
BIAS_WAIT = 3.0e-6
TRIM_CYCLES = 32            # one step of the amplitude trim
LOCK_CYCLES = 128           # clean clocks before lock

# Reset leaves the reference gap flag set, and the start-up wait begins once it has crossed the
# two-flop synchroniser, on the fourth clock.
RESET_CLOCKS = 3

# far, vc_lo and vc_hi cross two flops before the lock count sees them, and the count restarts on
# the clock after.
FLAG_CLOCKS = 3

# After a gap the held flag crosses the two-flop synchroniser, is cleared on the next clock, and the
# clear crosses back, so the pump and hold are released on the fifth clock.
GAP_CLOCKS = 5


def corner_params():
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise RuntimeError("LOGIC_PARAMS names no fitted loop parameters")
    return LoopParams.from_json(path)


PARAMS = corner_params()
START_CYCLES = math.ceil(BIAS_WAIT * PARAMS.f_ref / 4)


# BAND PLANS FOR THE CASES

def vmid_frequency(params, band):
    return float(curve(params, band).frequency(params.vmid))


def holds(params, band, target):
    edges = curve(params, band).frequency(np.array(params.window))
    return edges.min() <= target <= edges.max()


def with_bands(params, change):
    bands = {}
    for code, entry in params.bands.items():
        voltages = np.array(entry["vctrl"])
        freqs = change(code, voltages, np.array(entry["freq"]))
        bands[code] = {"vctrl": list(voltages), "freq": [float(f) for f in freqs]}
    return replace(params, bands=bands)


def shifted(params, offset):
    return with_bands(params, lambda code, voltages, freqs: freqs + offset)


def no_band_params(params):
    """Every band runs above the target over the whole window, so calibration ends in Fail."""
    target = 31 * params.f_ref
    slowest = min(float(curve(params, band).frequency(params.window[0])) for band in params.bands)
    return shifted(params, target - slowest + 300e6)


def nearest_band(params, target):
    return min(params.bands, key=lambda band: abs(vmid_frequency(params, band) - target))


def expected_bands(params, target):
    """Bands that a search over vmid counts may pick: within a count and a half of the nearest."""
    count = target / LONG_WINDOW
    best = min(abs(vmid_frequency(params, band) - target) for band in params.bands)
    return {band for band in params.bands
            if abs(vmid_frequency(params, band) - target) <= best + 1.5 * count and holds(params, band, target)}


# CHECKS

def check_locked(plant, problems, label, ratio, span=1e-6):
    samples = plant.samples
    recent = [sample for sample in samples if sample.time >= samples[-1].time - span]
    target = ratio * plant.params.f_ref
    low, high = plant.params.window
    if not all(sample.lock for sample in recent):
        problems.append(f"{label}: lock does not stay set over the last {span * 1e6:.1f} us")
    if any(sample.ratio != ratio for sample in recent):
        problems.append(f"{label}: the program bits select N = {recent[-1].ratio}, not {ratio}")
    worst = max(abs(sample.frequency / target - 1) for sample in recent)
    if worst > TOLERANCE:
        problems.append(f"{label}: the LO frequency is {worst * 1e6:.2f} ppm off N times the reference in lock")
    if any(not low <= sample.vctrl <= high for sample in recent):
        problems.append(f"{label}: vctrl leaves the window in lock")


def check_band(plant, problems, label, allowed):
    band = plant.latest().band
    if band not in allowed:
        problems.append(f"{label}: band {band} chosen, expected one of {sorted(allowed)}")


def quiet_trim(params, band, temp):
    """Highest trim code that leaves amp_hi low at this band and temperature."""
    entry = params.amplitude[band]
    threshold = entry["trim"] + entry["slope"] * (temp - 27.0)
    return min(31, max(0, math.ceil(threshold) - 1))


def flag_to_lock(samples, rise):
    """Clocks from the last far, vc_lo or vc_hi that a clock edge saw to the lock set in samples[rise]."""
    seen = [index for index in range(rise) if samples[index + 1].clocks > samples[index].clocks
            and (samples[index].far or samples[index].vc_lo or samples[index].vc_hi)]
    return samples[rise].clocks - samples[seen[-1]].clocks if seen else None


def check_start_up(plant, problems, label):
    samples = plant.samples

    # TRIM SEARCH TIMING
    # The first four trial codes each set a lower bit, so every one of them moves the trim.
    first = RESET_CLOCKS + START_CYCLES + TRIM_CYCLES
    moves = [sample.clocks for before, sample in zip(samples, samples[1:]) if sample.trim != before.trim][:4]
    expected = [first + step * TRIM_CYCLES for step in range(4)]
    if moves != expected:
        problems.append(f"{label}: the trim search moved the trim on clocks {moves} after reset release, "
                        f"expected {expected}")

    # TRIM AFTER REFINEMENT
    closing = next((sample for sample in samples if sample.clocks and not sample.hold), None)
    if closing is None:
        problems.append(f"{label}: hold never fell")
    else:
        quiet = quiet_trim(plant.params, closing.band, plant.loop.temp)
        if closing.trim != quiet:
            problems.append(f"{label}: acquisition starts on band {closing.band} with trim {closing.trim}, "
                            f"expected {quiet}, the highest code with amp_hi low")

    # LOCK COUNT
    rise = next((index for index, sample in enumerate(samples) if sample.lock), None)
    if rise is not None:
        delay = flag_to_lock(samples, rise)
        if delay is not None and delay < LOCK_CYCLES + FLAG_CLOCKS:
            problems.append(f"{label}: lock set {delay} clocks after the last far or vctrl flag, "
                            f"under {LOCK_CYCLES} clean clocks and {FLAG_CLOCKS} of synchroniser")


def check_never_locked(plant, problems, label):
    if any(sample.lock for sample in plant.samples):
        problems.append(f"{label}: lock was set")


async def locked(plant, problems, label):
    await plant.wait(100e-9)
    plant.release()

    # Fail holds until a restart, so the wait ends there.
    await plant.until(lambda: plant.latest().lock == 1 or plant.latest().state == FAIL, SEARCH_LIMIT)
    if not plant.latest().lock:
        ended = "calibration failed" if plant.latest().state == FAIL else \
            f"no lock within {SEARCH_LIMIT * 1e6:.0f} us of reset release"
        problems.append(f"{label}: {ended} (state {plant.latest().state}, band {plant.latest().band})")
        return False
    return True


async def failed(plant, spi, problems, label, reason, limit=40e-6):
    await plant.wait(100e-9)
    plant.release()
    done = await plant.until(lambda: plant.latest().state == FAIL, limit)
    status = status_fields(await spi.read(4))
    if not done or not status["cal_fail"]:
        problems.append(f"{label}: calibration did not fail within {limit * 1e6:.0f} us (state {status['state']})")
    elif status["reason"] != reason:
        problems.append(f"{label}: failure reported as {status['reason']}, expected {reason}")
    if status["lock"]:
        problems.append(f"{label}: STATUS shows lock")
    check_never_locked(plant, problems, label)
    if not plant.latest().hold or plant.latest().cp_en:
        problems.append(f"{label}: vctrl is not parked at vmid after the failure")
    return status


def report(dut, problems):
    for problem in problems:
        dut._log.error(problem)
    assert not problems, "; ".join(problems)


# LOCK FROM RESET

@cocotb.test()
async def lock_n31(dut):
    problems = []
    plant = start_plant(dut, PARAMS)
    spi = SpiMaster(dut)
    if await locked(plant, problems, "N = 31"):
        await plant.wait(1.2e-6)
        check_locked(plant, problems, "N = 31", 31)
        check_band(plant, problems, "N = 31", expected_bands(PARAMS, 31 * PARAMS.f_ref))
        check_start_up(plant, problems, "N = 31")
        samples = plant.samples
        try:
            taken = lock_time([s.time for s in samples], [s.frequency for s in samples], [s.lock for s in samples],
                              31 * PARAMS.f_ref, plant.release_time)
            settled = lock_time([s.time for s in samples], [s.frequency for s in samples], [1] * len(samples),
                                31 * PARAMS.f_ref, plant.release_time)
            dut._log.info(f"lock time {taken * 1e6:.2f} us at N = 31, band {plant.latest().band}, "
                          f"frequency within 1 ppm after {settled * 1e6:.2f} us")
            if taken > LOCK_LIMIT:
                problems.append(f"N = 31: lock took {taken * 1e6:.2f} us, over 20 us")
        except MeasureError as error:
            problems.append(f"N = 31: lock time not measured ({error})")
        status = status_fields(await spi.read(4))
        if not (status["lock"] and status["cal_done"]) or status["cal_fail"] or status["lol"]:
            problems.append(f"N = 31: STATUS reads {status}")
    report(dut, problems)


@cocotb.test()
async def lock_n30(dut):
    problems = []
    plant = start_plant(dut, PARAMS)
    spi = SpiMaster(dut)
    await plant.wait(100e-9)
    plant.release()
    await plant.wait(200e-9)
    await spi.write(0, 0b0110)
    if await plant.until(lambda: plant.latest().lock == 1, SEARCH_LIMIT):
        await plant.wait(1.2e-6)
        check_locked(plant, problems, "N = 30", 30)
        check_band(plant, problems, "N = 30", expected_bands(PARAMS, 30 * PARAMS.f_ref))
        check_start_up(plant, problems, "N = 30")
    else:
        problems.append("N = 30: no lock")
    report(dut, problems)


# BAND SEARCH EDGES

@cocotb.test()
async def target_on_band_boundary(dut):
    problems = []
    target = 31 * PARAMS.f_ref
    upper = max((band for band in PARAMS.bands if band + 1 in PARAMS.bands),
                key=lambda band: -abs(0.5 * (vmid_frequency(PARAMS, band) + vmid_frequency(PARAMS, band + 1)) - target))
    middle = 0.5 * (vmid_frequency(PARAMS, upper) + vmid_frequency(PARAMS, upper + 1))
    params = shifted(PARAMS, target - middle)
    dut._log.info(f"target midway between bands {upper} and {upper + 1} at vmid")
    plant = start_plant(dut, params)
    if await locked(plant, problems, "boundary"):
        await plant.wait(1.2e-6)
        check_locked(plant, problems, "boundary", 31)
        reaching = {band for band in (upper, upper + 1) if holds(params, band, target)}
        check_band(plant, problems, "boundary", reaching)
    report(dut, problems)


@cocotb.test()
async def band_one_count_above(dut):
    # The band runs at exactly 257/256 of the target where the hold switch and the pump's leakage
    # leave vctrl, so a long window holds 257 fb4 periods at any phase and ERROR must read +1.
    problems = []
    target = 31 * PARAMS.f_ref
    band = nearest_band(PARAMS, target)
    held = PARAMS.vmid + PARAMS.leakage * PARAMS.hold_resistance
    offset = target * (LONG_WINDOW + 1) / LONG_WINDOW - float(curve(PARAMS, band).frequency(held))
    params = shifted(PARAMS, offset)
    plant = start_plant(dut, params)
    spi = SpiMaster(dut)
    if await locked(plant, problems, "one count above"):
        check_band(plant, problems, "one count above", {band})
        error = signed_error(await spi.read(5))
        dut._log.info(f"band {plant.latest().band}, ERROR {error}")
        if error != 1:
            problems.append(f"one count above: ERROR reads {error}, expected exactly +1")
        await plant.wait(0.5e-6)
        check_locked(plant, problems, "one count above", 31, span=0.5e-6)
    report(dut, problems)


# CALIBRATIONS THAT CANNOT SUCCEED

@cocotb.test()
async def failed_acquisition(dut):
    problems = []
    target = 31 * PARAMS.f_ref
    upper = max((band for band in PARAMS.bands if band + 1 in PARAMS.bands),
                key=lambda band: -abs(0.5 * (vmid_frequency(PARAMS, band) + vmid_frequency(PARAMS, band + 1)) - target))
    middle = 0.5 * (vmid_frequency(PARAMS, upper) + vmid_frequency(PARAMS, upper + 1))

    # Every band keeps a tenth of its tuning, so the target falls in a hole between two bands.
    def narrowed(code, voltages, freqs):
        centre = float(np.interp(PARAMS.vmid, voltages, freqs))
        return centre + 0.1 * (freqs - centre) + target - middle

    params = with_bands(PARAMS, narrowed)
    if any(holds(params, band, target) for band in params.bands):
        problems.append("failed acquisition: the narrowed bands still hold the target")
    plant = start_plant(dut, params)
    await failed(plant, SpiMaster(dut), problems, "failed acquisition", "acquire")
    report(dut, problems)


@cocotb.test()
async def no_band_holds_target(dut):
    problems = []
    plant = start_plant(dut, no_band_params(PARAMS))
    await failed(plant, SpiMaster(dut), problems, "no band", "band")
    report(dut, problems)


@cocotb.test()
async def dead_oscillator(dut):
    problems = []
    plant = start_plant(dut, PARAMS, running=False)
    await failed(plant, SpiMaster(dut), problems, "dead oscillator", "trim")
    report(dut, problems)


# AFTER LOCK

async def drift_to_rail(dut, plant, problems, band, neighbour):
    """Ramps every band's frequency until vctrl rails on band, and waits for the relock on neighbour."""
    target = 31 * PARAMS.f_ref
    low, high = PARAMS.window

    # A lower band code runs faster, so the loop reaches for it with vctrl at the high rail.
    rail = "high" if neighbour < band else "low"
    edge = float(curve(PARAMS, band).frequency(high if rail == "high" else low))
    drift = 1.3 * (target / edge - 1)
    label = f"drift to the {rail} rail"
    dut._log.info(f"{label}: drift of {drift * 1e6:.0f} ppm from band {band}, expecting band {neighbour}")
    first = len(plant.samples)

    # RAMP
    steps = 40
    begin = plant.loop.drift
    for index in range(steps):
        plant.loop.drift = begin + (drift - begin) * (index + 1) / steps
        await plant.wait(100e-9)
    relocked = await plant.until(lambda: plant.latest().lock == 1 and plant.latest().band == neighbour, 15e-6)
    await plant.wait(1.2e-6)
    samples = plant.samples[first:]

    # lock must fall within two watch windows of vctrl leaving the window
    outside_since = None
    for sample in samples:
        if not low <= sample.vctrl <= high:
            outside_since = sample.time if outside_since is None else outside_since
            if sample.lock and sample.time - outside_since > 3.2e-6:
                late = (sample.time - outside_since) * 1e6
                problems.append(f"{label}: lock still set {late:.1f} us after vctrl left the window")
                break
        else:
            outside_since = None
    if not any(sample.vc_hi if rail == "high" else sample.vc_lo for sample in samples):
        problems.append(f"{label}: vc_{rail[:2]} never rose, so the case tested nothing")

    # The relock steps the band once, with no new search.
    fall = next((index for index, sample in enumerate(samples) if not sample.lock), None)
    rise = next((index for index in range(fall, len(samples)) if samples[index].lock), None) if fall is not None \
        else None
    if fall is None or rise is None:
        problems.append(f"{label}: no relock")
    else:
        visited = sorted({sample.band for sample in samples[fall:rise]})
        if visited != [neighbour]:
            problems.append(f"{label}: band ran through {visited} between the loss of lock and the relock, "
                            f"expected {neighbour} alone")
    check_band(plant, problems, label, {neighbour})
    check_locked(plant, problems, label, 31)
    return relocked


@cocotb.test()
async def vctrl_drift(dut):
    # The frequency drifts until vctrl rails and the band steps, then back over the other rail.
    problems = []
    plant = start_plant(dut, PARAMS)
    if await locked(plant, problems, "drift"):
        band = plant.latest().band
        neighbour = band - 1 if band > 0 else band + 1
        if await drift_to_rail(dut, plant, problems, band, neighbour):
            await drift_to_rail(dut, plant, problems, neighbour, band)
        status = status_fields(await SpiMaster(dut).read(4))
        if not status["lol"]:
            problems.append("drift: loss of lock not flagged")
    report(dut, problems)


@cocotb.test()
async def reference_gap_in_lock(dut):
    problems = []
    plant = start_plant(dut, PARAMS)
    if await locked(plant, problems, "gap in lock"):
        band = plant.latest().band
        plant.reference = False
        await plant.wait(1e-6)
        plant.reference = True
        if not plant.ref_fall_outputs:
            problems.append("gap in lock: ref_ok never fell")
        elif plant.ref_fall_outputs[-1] != (0, 1, 0):
            problems.append(f"gap in lock: lock, hold, cp_en read {plant.ref_fall_outputs[-1]} as ref_ok fell, "
                            "expected (0, 1, 0)")
        if any(sample.lock or sample.cp_en or not sample.hold for sample in plant.samples if not sample.ref_ok):
            problems.append("gap in lock: lock, cp_en or hold wrong while ref_ok was low")

        # RELEASE AFTER THE GAP
        gap = max(index for index, sample in enumerate(plant.samples) if not sample.ref_ok)
        stopped = plant.samples[gap].clocks
        await plant.until(lambda: plant.latest().clocks >= stopped + GAP_CLOCKS, 1e-6)
        after = {sample.clocks - stopped: sample for sample in plant.samples[gap + 1:]
                 if sample.clocks - stopped <= GAP_CLOCKS}
        early = [clock for clock, sample in sorted(after.items())
                 if clock < GAP_CLOCKS and (sample.lock or sample.cp_en or not sample.hold)]
        if early:
            problems.append(f"gap in lock: lock, cp_en or hold released on clock {early[0]} after the reference "
                            f"returned, before the gap had crossed the synchroniser")
        if GAP_CLOCKS not in after or not after[GAP_CLOCKS].cp_en or after[GAP_CLOCKS].hold:
            problems.append(f"gap in lock: cp_en and hold not released on clock {GAP_CLOCKS} after the reference "
                            "returned")
        if await plant.until(lambda: plant.latest().lock == 1, 8e-6):
            await plant.wait(1e-6)
            check_locked(plant, problems, "gap in lock", 31)
            check_band(plant, problems, "gap in lock", {band})
            status = status_fields(await SpiMaster(dut).read(4))
            if not status["lol"]:
                problems.append("gap in lock: loss of lock not flagged")
        else:
            problems.append("gap in lock: no lock within 8 us of the reference's return")
    report(dut, problems)


@cocotb.test()
async def reference_gap_in_count_window(dut):
    problems = []
    plant = start_plant(dut, PARAMS)
    await plant.wait(100e-9)
    plant.release()
    if not await plant.until(lambda: int(dut.run.value) == 1 and int(dut.measure_long.value) == 1, SEARCH_LIMIT):
        problems.append("gap in window: no long count window started")
    else:
        await plant.wait(1e-6)
        plant.reference = False
        await plant.wait(0.5e-6)
        plant.reference = True
        if await plant.until(lambda: plant.latest().lock == 1, SEARCH_LIMIT):
            await plant.wait(1e-6)
            check_locked(plant, problems, "gap in window", 31)
            check_band(plant, problems, "gap in window", expected_bands(PARAMS, 31 * PARAMS.f_ref))
        else:
            problems.append("gap in window: no lock after the gap")
    report(dut, problems)


@cocotb.test()
async def phase_hits_in_lock(dut):
    problems = []
    plant = start_plant(dut, PARAMS)
    spi = SpiMaster(dut)
    if await locked(plant, problems, "phase hits"):
        band = plant.latest().band
        hit = plant.loop.time
        plant.phase_hits = True
        dropped = await plant.until(lambda: plant.latest().lock == 0, 3.2e-6)
        drop = plant.loop.time
        plant.phase_hits = False
        if not dropped:
            problems.append("phase hits: lock still set 3.2 us into a reference that swings by 180 degrees")
        low, high = PARAMS.window
        during = [sample.vctrl for sample in plant.samples if hit <= sample.time <= drop]
        dut._log.info(f"phase hits: lock fell {(drop - hit) * 1e6:.2f} us in, vctrl {min(during):.3f} to "
                      f"{max(during):.3f} V before it fell")
        if any(not low <= sample.vctrl <= high for sample in plant.samples if hit <= sample.time <= drop):
            problems.append("phase hits: vctrl left the window before lock fell, so far alone did not clear it")

        # HITS IN THE LOCK CHECK
        # The hits run past the acquisition, so the phase error last settles inside the lock check.
        await plant.until(lambda: plant.latest().hold == 1, 1e-6)
        acquiring = await plant.until(lambda: plant.latest().hold == 0, SEARCH_LIMIT, poll=20e-9)
        if acquiring:
            plant.phase_hits = True
            await plant.wait(1.5e-6)
            plant.phase_hits = False
        settled = len(plant.samples)
        if acquiring and await plant.until(lambda: plant.latest().lock == 1, SEARCH_LIMIT):
            await plant.wait(1.2e-6)
            check_locked(plant, problems, "phase hits", 31)
            rise = next(index for index in range(settled, len(plant.samples)) if plant.samples[index].lock)
            delay = flag_to_lock(plant.samples, rise)
            if delay != LOCK_CYCLES + FLAG_CLOCKS:
                problems.append(f"phase hits: lock set {delay} clocks after the last far or vctrl flag, expected "
                                f"{LOCK_CYCLES} clean clocks and {FLAG_CLOCKS} of synchroniser")
            check_band(plant, problems, "phase hits", {band} | expected_bands(PARAMS, 31 * PARAMS.f_ref))
            status = status_fields(await spi.read(4))
            if not status["lol"]:
                problems.append("phase hits: loss of lock not flagged")
        else:
            problems.append("phase hits: no lock after the reference settled")
    report(dut, problems)


@cocotb.test()
async def stopped_feedback(dut):
    problems = []
    plant = start_plant(dut, PARAMS)
    spi = SpiMaster(dut)
    if await locked(plant, problems, "stopped feedback"):
        plant.loop.running = False
        stop = plant.loop.time
        if not await plant.until(lambda: plant.latest().lock == 0, 1e-6):
            problems.append("stopped feedback: lock still set 1 us after the feedback stopped")
        await plant.until(lambda: plant.latest().state == FAIL, 10e-6)
        status = status_fields(await spi.read(4))
        if not status["lol"] or not status["cal_fail"] or status["reason"] != "feedback":
            problems.append(f"stopped feedback: STATUS reads {status}, expected lol and a feedback failure")
        if any(sample.lock for sample in plant.samples if sample.time > stop + 1e-6):
            problems.append("stopped feedback: lock set again without feedback")
        if not plant.latest().hold:
            problems.append("stopped feedback: vctrl is not parked at vmid")
    report(dut, problems)


async def cooling(dut, params, label):
    problems = []
    plant = start_plant(dut, params, temp=105.0)
    if await locked(plant, problems, label):
        start_trim = plant.latest().trim
        steps = 50
        for index in range(steps):
            plant.loop.temp = 105.0 - 145.0 * (index + 1) / steps
            await plant.wait(100e-9)
        await plant.wait(1e-6)
        await plant.until(lambda: plant.latest().lock == 1, 10e-6)
        await plant.wait(1e-6)
        band = plant.latest().band
        highest = quiet_trim(params, band, -40.0)
        trim = plant.latest().trim
        dut._log.info(f"{label}: trim {start_trim} at 105 C, {trim} at -40 C, highest code under amp_hi {highest}")
        if plant.latest().amp_hi:
            problems.append(f"{label}: amp_hi still high at -40 C")
        if trim < highest - 1:
            problems.append(f"{label}: trim fell to {trim}, more than a code under {highest}")
        longest, run = 0.0, None
        for sample in plant.samples:
            if sample.amp_hi and sample.lock:
                run = sample.time if run is None else run
                longest = max(longest, sample.time - run)
            else:
                run = None
        if longest > 1.5e-6:
            problems.append(f"{label}: amp_hi stayed high for {longest * 1e6:.2f} us in lock")
        check_locked(plant, problems, label, 31)
    return problems


@cocotb.test()
async def cooling_after_trim(dut):
    report(dut, await cooling(dut, PARAMS, "cooling"))


@cocotb.test()
async def trim_tracking(dut):
    # The base-collector limit of an earlier oscillator moved the trim from 14 at 105 C to 6 at -40 C
    # (osc bench, tt, band 0). That slope replaces the fitted one, so tracking must step eight codes.
    slope = (14 - 6) / 145.0
    amplitude = {band: {"trim": entry["trim"], "slope": slope} for band, entry in PARAMS.amplitude.items()}
    report(dut, await cooling(dut, replace(PARAMS, amplitude=amplitude), "tracking"))


@cocotb.test()
async def ratio_written_in_lock(dut):
    problems = []
    plant = start_plant(dut, PARAMS)
    spi = SpiMaster(dut)
    if await locked(plant, problems, "new N"):
        await spi.write(0, 0b0110)
        written = plant.loop.time
        if not await plant.until(lambda: plant.latest().lock == 0, 0.5e-6):
            problems.append("new N: lock still set after the write")
        if await plant.until(lambda: plant.latest().lock == 1, LOCK_LIMIT):
            await plant.wait(1.2e-6)
            check_locked(plant, problems, "new N", 30)
            check_band(plant, problems, "new N", expected_bands(PARAMS, 30 * PARAMS.f_ref))
            dut._log.info(f"relocked at N = 30 {(plant.loop.time - written) * 1e6:.1f} us after the write")
            status = status_fields(await spi.read(4))
            if status["lol"]:
                problems.append("new N: a requested ratio change was flagged as loss of lock")
        else:
            problems.append("new N: no lock at N = 30 within 20 us of the write")
    report(dut, problems)


# REGISTERS

async def read_all(spi):
    return [await spi.read(address) for address in range(6)]


async def parked(plant, limit=30e-6):
    return await plant.until(lambda: plant.latest().state == FAIL, limit)


@cocotb.test()
async def spi_registers(dut):
    # The registers are exercised with calibration ended in Fail, where the loop stays open.
    problems = []
    params = no_band_params(PARAMS)
    plant = start_plant(dut, params)
    spi = SpiMaster(dut)
    await plant.wait(100e-9)
    plant.release()
    await plant.wait(100e-9)

    # RESET VALUES
    # Read in the order in which calibration first changes them: trim after 3 us, band after 5 us.
    for address, value in ((2, 16), (1, 4), (0, 0b1110), (3, 1), (5, 0)):
        read = await spi.read(address)
        if read != value:
            problems.append(f"registers: register {address} reads {read:#05x} after reset, expected {value:#05x}")
    status = status_fields(await spi.read(4))
    if status["state"] not in ("start", "trim", "search") or status["lock"] or status["cal_fail"] \
            or not status["ref_ok"]:
        problems.append(f"registers: STATUS during calibration reads {status}")

    # FAILED SEARCH
    if not await parked(plant):
        problems.append("registers: calibration did not end in Fail")
    status = status_fields(await spi.read(4))
    if not status["cal_fail"] or status["reason"] != "band" or status["lock"] != int(dut.lock.value) \
            or not status["ref_ok"] or status["fb_ok"] != plant.fb_ok:
        problems.append(f"registers: STATUS reads {status} in Fail")
    error = signed_error(await spi.read(5))
    expected = min(127, round(LONG_WINDOW * (vmid_frequency(params, 7) / (31 * params.f_ref) - 1)))
    if abs(error - expected) > 1 or error != signed_error(int(dut.error_reg.value)):
        problems.append(f"registers: ERROR reads {error}, expected {expected} within a count")

    # MANUAL CODES
    await spi.write(0, 0b1000)
    for address, value, pin in ((1, 6, "band"), (2, 21, "trim"), (3, 0, "cp_code"), (3, 2, "cp_code"),
                                (3, 3, "cp_code"), (3, 1, "cp_code"), (1, 3, "band"), (2, 9, "trim")):
        await spi.write(address, value)
        read = await spi.read(address)
        if read != value or int(getattr(dut, pin).value) != value:
            level = int(getattr(dut, pin).value)
            problems.append(f"registers: wrote {value} to register {address}, read {read}, {pin} = {level}")

    # RATIO AND RESTART
    await spi.write(0, 0b0110)
    if await spi.read(0) != 0b0110 or int(dut.p.value) != 0b1110:
        problems.append("registers: CTRL with n_sel = 0 does not read back or set p = 1110")
    await parked(plant)
    await spi.write(0, 0b1111)
    status = status_fields(await spi.read(4))
    if await spi.read(0) != 0b1110 or int(dut.p.value) != 0b1111:
        problems.append("registers: CTRL with n_sel = 1 does not read back or set p = 1111")
    if status["state"] not in ("start", "trim") or status["cal_fail"]:
        problems.append(f"registers: a start through CTRL left STATUS at {status}")
    if not await parked(plant):
        problems.append("registers: calibration after the start did not end in Fail")
    report(dut, problems)


@cocotb.test()
async def spi_bad_input(dut):
    problems = []
    plant = start_plant(dut, no_band_params(PARAMS))
    spi = SpiMaster(dut)
    await plant.wait(100e-9)
    plant.release()
    if not await parked(plant):
        problems.append("bad SPI: calibration did not end in Fail")

    # CODES FOUND
    # With cal_en set, BAND and TRIM hold what calibration left, and a write must not move them.
    found = [await spi.read(1), await spi.read(2)]
    codes = [int(dut.band.value), int(dut.trim.value)]
    if found != codes:
        problems.append(f"bad SPI: BAND and TRIM read {found} with cal_en set, the pins give {codes}")
    await spi.write(1, codes[0] ^ 0b101)
    await spi.write(2, codes[1] ^ 0b10101)
    written = [await spi.read(1), await spi.read(2)]
    now = [int(dut.band.value), int(dut.trim.value)]
    if written != found or now != codes:
        problems.append(f"bad SPI: writes with cal_en set moved BAND and TRIM from {found} to {written} "
                        f"or band and trim from {codes} to {now}")

    # BAD FRAMES IN MANUAL MODE
    for address, value in ((0, 0b1010), (1, 2), (2, 7), (3, 3)):
        await spi.write(address, value)
    before = await read_all(spi)
    pins = [int(dut.band.value), int(dut.trim.value), int(dut.cp_code.value), int(dut.p.value)]

    # A bit count that wraps at 32 instead of holding would come back to 16 after 48 clocks.
    frames = [
        ("a BAND write cut after 10 bits", 1 << 12 | 5, 10),
        ("a BAND write cut after 15 bits", 1 << 12 | 5, 15),
        ("a BAND write run to 17 clocks", 1 << 12 | 6, 17),
        ("a BAND write run to 48 clocks", 1 << 12 | 6, 48),
        ("a write to STATUS", 4 << 12 | 0xFFF, 16),
        ("a write to ERROR", 5 << 12 | 0xFFF, 16),
        ("a write to address 6", 6 << 12 | 0xFFF, 16),
        ("a write to address 7", 7 << 12 | 0xFFF, 16),
    ]
    for label, word, bits in frames:
        await spi.frame(word, bits)
        after = await read_all(spi)
        now = [int(dut.band.value), int(dut.trim.value), int(dut.cp_code.value), int(dut.p.value)]
        if after != before or now != pins:
            problems.append(f"bad SPI: {label} changed the registers from {before} to {after} "
                            f"or the pins from {pins} to {now}")
    await spi.write(1, 5)
    if await spi.read(1) != 5:
        problems.append("bad SPI: a whole frame after the bad ones was not written")
    report(dut, problems)


# LOCK TIME ALONE

@cocotb.test()
async def measure_lock_time(dut):
    if "LOGIC_LOCK_TIME_OUT" not in os.environ:
        raise RuntimeError("LOGIC_LOCK_TIME_OUT names no file for the lock time")
    plant = start_plant(dut, PARAMS)
    await plant.wait(100e-9)
    plant.release()
    await plant.until(lambda: plant.latest().lock == 1, SEARCH_LIMIT)
    await plant.wait(1e-6)
    samples = plant.samples
    taken = lock_time([s.time for s in samples], [s.frequency for s in samples], [s.lock for s in samples],
                      plant.ratio() * PARAMS.f_ref, plant.release_time)
    with open(os.environ["LOGIC_LOCK_TIME_OUT"], "w") as out:
        out.write(f"{taken * 1e6:.4f}\n")
