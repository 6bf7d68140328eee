"""Every model figure of one corner"""

import time

from model.filter import ONE
from model import gears, plant as plants, scenarios


def log(message):
    print(message, flush=True)


def figures(blocks, regs, starts=200, relocks=100, fallback_starts=100, fallback_relocks=50):
    """Run the model on one corner's block figures; returns figures by name."""
    started_all = time.process_time()
    out = {}
    plant = plants.plant_of(blocks)
    code = plant.lock_code()
    out["lock_code"] = code
    out["fine_step_khz"] = abs(plant.step_hz(code)) / 1e3
    out["dco_gain_ps"] = plant.gain_ps(code)
    out["dco_period_jitter_ps"] = plant.noise.dco_ps

    # gear map
    started = time.process_time()
    crossovers = []
    for g in range(4):
        m = gears.gear_map(plant, regs, g)
        worst = gears.worst_map(plant, regs, g)
        cycle = gears.limit_cycle(plant, regs, g)
        step = gears.step_response(plant, regs, g)
        crossovers.append(max(m.crossover_mhz, worst.crossover_mhz))
        out[f"bandwidth_gear{g}_mhz"] = crossovers[-1]
        log(f"gear {g}: Kp {regs.kp[g] / ONE:g}, Ki {regs.ki[g] / ONE:g} fine steps")
        out[f"gear{g}_sigma_ps"] = m.sigma_ps
        out[f"gear{g}_crossover_mhz"] = m.crossover_mhz
        out[f"gear{g}_minus3db_mhz"] = m.minus3db_mhz
        out[f"gear{g}_peaking_db"] = m.peaking_db
        out[f"gear{g}_phase_margin_deg"] = m.phase_margin_deg
        out[f"gear{g}_worst_sigma_ps"] = worst.sigma_ps
        out[f"gear{g}_worst_crossover_mhz"] = worst.crossover_mhz
        out[f"gear{g}_worst_phase_margin_deg"] = worst.phase_margin_deg
        out[f"gear{g}_limit_period_cycles"] = cycle.period
        out[f"gear{g}_limit_amplitude_ps"] = cycle.amplitude_ps
        out[f"gear{g}_step_error_ps"] = step.error_ps
        out[f"gear{g}_step_pp_ps"] = step.peak_to_peak_ps
        out[f"gear{g}_step_undershoot_ps"] = step.undershoot_ps
    out["bandwidth_max_mhz"] = max(crossovers)
    out["bandwidth_worst_gear"] = max(range(4), key=lambda g: crossovers[g])
    log(f"gear map done in {time.process_time() - started:.1f} s of CPU")

    # lock with gears
    started = time.process_time()
    lock = scenarios.lock(blocks, regs, fallback=False, count=starts)
    out["lock_gears_us"] = lock.worst_us
    out["lock_gears_median_us"] = lock.median_us
    out["lock_gears_unsettled"] = lock.unsettled
    out["lock_gears_losses"] = lock.losses
    log(f"lock with gears, {lock.starts} starts, done in {time.process_time() - started:.1f} s of CPU")

    # lock in the fallback
    started = time.process_time()
    lock = scenarios.lock(blocks, regs, fallback=True, count=fallback_starts)
    out["lock_fallback_us"] = lock.worst_us
    out["lock_fallback_median_us"] = lock.median_us
    out["lock_fallback_unsettled"] = lock.unsettled
    log(f"lock in the fallback, {lock.starts} starts, done in {time.process_time() - started:.1f} s of CPU")

    # relock
    started = time.process_time()
    relock = scenarios.relock(blocks, regs, count=relocks)
    out["relock_us"] = relock.worst_us
    out["relock_median_us"] = relock.median_us
    out["relock_unsettled"] = relock.unsettled
    out["relock_band_searches"] = relock.band_searches
    out["relock_losses"] = relock.losses
    log(f"relock, {relock.starts} steps, done in {time.process_time() - started:.1f} s of CPU")

    # relock in the fallback
    started = time.process_time()
    relock = scenarios.relock(blocks, regs, count=fallback_relocks, fallback=True)
    out["relock_fallback_us"] = relock.worst_us
    out["relock_fallback_median_us"] = relock.median_us
    out["relock_fallback_unsettled"] = relock.unsettled
    out["relock_fallback_band_searches"] = relock.band_searches
    log(f"relock in the fallback, {relock.starts} steps, done in {time.process_time() - started:.1f} s of CPU")

    # jitter: noise-driven runs, and noiseless runs whose jitter is the limit cycle alone
    started = time.process_time()
    for mode, fallback in (("gears", False), ("fallback", True)):
        out[f"jitter_{mode}_ps"] = scenarios.locked_jitter(blocks, regs, fallback=fallback)[0]
        out[f"limit_cycle_{mode}_ps"] = scenarios.locked_jitter(blocks, regs, fallback=fallback, noise=False)[0]
    log(f"jitter runs done in {time.process_time() - started:.1f} s of CPU")
    out["cpu_model_s"] = time.process_time() - started_all
    return out


def show(out):
    for name, value in out.items():
        print(f"{name} = {value:.6g}", flush=True)
