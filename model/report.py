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
        timing = "staged" if g in regs.stage_gears else "paired" if g in regs.pair_gears else "every edge"
        log(f"gear {g}: Kp {regs.kp[g] / ONE:g}, Ki {regs.ki[g] / ONE:g} fine steps, {timing}")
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

    # the transistor loop's run in gear 2, over target positions and start errors
    started = time.process_time()
    spread = gears.start_spread(plant, regs)
    out["start_spread_ps"] = spread.worst_ps
    out["start_spread_position"] = spread.position
    out["start_spread_start_ps"] = spread.start_ps
    out["start_spread_share_over"] = spread.share_over
    log(f"start spread done in {time.process_time() - started:.1f} s of CPU")

    # lock and relock, with gears and in the fallback
    runs = (("lock_gears", "lock with gears", scenarios.lock, False, starts, "starts"),
            ("lock_fallback", "lock in the fallback", scenarios.lock, True, fallback_starts, "starts"),
            ("relock", "relock", scenarios.relock, False, relocks, "steps"),
            ("relock_fallback", "relock in the fallback", scenarios.relock, True, fallback_relocks, "steps"))
    for key, name, scenario, fallback, count, unit in runs:
        started = time.process_time()
        result = scenario(blocks, regs, fallback=fallback, count=count)
        out[f"{key}_us"] = result.worst_us
        out[f"{key}_median_us"] = result.median_us
        out[f"{key}_unsettled"] = result.unsettled
        out[f"{key}_losses"] = result.losses
        out[f"{key}_band_searches"] = result.band_searches
        log(f"{name}, {result.starts} {unit}, done in {time.process_time() - started:.1f} s of CPU")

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
