# =============================================================================
# modelbench.py: model fit, cold starts and open-loop margins
# =============================================================================

import json
import math
import os
import sys
from pathlib import Path

from concurrent.futures import ProcessPoolExecutor

from tildar import cosim, loopbench, model, waves
from tildar.loopbench import environment

# two ngspice processes at most, in the fit and for the cold starts; at ss
# the dead-pump run follows the first cold start to end
PARALLEL = 2

# -----------------------------------------------------------------------------
# Cold starts
# -----------------------------------------------------------------------------
CASES = {
    "low":  {"f_ref": 312.5e6, "duty": 0.49, "stop": 7e-6},
    "high": {"f_ref": 625e6,   "duty": 0.49, "stop": 6e-6},
}

# -----------------------------------------------------------------------------
# Dead pump at a band's middle-preset frequency over 8
# -----------------------------------------------------------------------------
# The chosen band's search count meets the target there, so the loop closes
# from a far preset. The run stops about 1.3 times the lock time of a live
# loop at that reference, in reference cycles.
DEAD_CORNERS = ("ss",)
DEAD_BAND    = 4
DEAD_CYCLES  = 1690


def note(text):
    print(text, file=sys.stderr, flush=True)


def finish(name, run):
    """The cold start's end point; fail on a flag or an unknown band or trim."""
    final = run["final"]
    for flag in ("search_fail", "ring_fail"):
        if final[flag]:
            raise model.ModelError(f"{name}: the cold start raised {flag}")
    if final["band"] is None or final["trim"] is None:
        raise model.ModelError(f"{name}: band or trim unknown at the end of the run")
    if run["lock_time"] is None:
        note(f"{name}: no lock within {run['stop'] * 1e6:.1f} us; the lock time is given as"
             f" the run's length and the margins at the point reached")
    return final


def report_fit(params):
    ring = params["ring"]
    filt = params["filter"]
    timing = params["timing"]
    pump = params["pump"]
    errors, charges = pump["charge_errors"], pump["charges"]
    slope_ratio, slope_at = model.charge_slope(errors, charges)
    lines = [
        f"fit_r_kohm = {filt['r'] / 1e3:.4f}",
        f"fit_c1_pf = {filt['c1'] * 1e12:.4f}",
        f"fit_c2_ff = {filt['c2'] * 1e15:.3f}",
        f"fit_drive_ohm = {filt['r_drive']:.1f}",
        f"fit_park_kohm = {filt['r_park'] / 1e3:.3f}",
    ]
    for name in ("low", "middle", "high"):
        lines.append(f"fit_preset_{name}_v = {params['presets'][name]:.4f}")
    for key, value in sorted(ring["fits"].items()):
        lines.append(f"fit_ring_b{key}_ghz = {value / 1e9:.4f}")
    for k, point in enumerate(ring["lock_points"]):
        lines += [f"fit_lock_{k}_band = {point['band']}",
                  f"fit_lock_{k}_vctrl_v = {point['vctrl']:.4f}",
                  f"fit_lock_{k}_ghz = {point['frequency'] / 1e9:.4f}"]
    for band in sorted({point["band"] for point in ring["lock_points"]}):
        lines += [f"fit_band_{band}_scale = {ring['scale'][band]:.5f}",
                  f"fit_band_{band}_slope_per_v = {ring['slope'][band]:.4f}"]
    lines += [
        f"fit_ring_start_ns = {ring['start'] * 1e9:.3f}",
        f"fit_pump_up_ua = {pump['up_off'][0] * 1e6:.3f}",
        f"fit_pump_dn_ua = {pump['dn_off'][0] * 1e6:.3f}",
        f"fit_pump_code63_error_pct = {pump['check_63_pct']:.3f}",
        f"fit_pump_code16_error_pct = {pump['check_16_pct']:.3f}",
        f"fit_slice_zero_charge_fc = {pump['charge_zero'] * 1e15:.4f}",
        f"fit_slice_gain_near = {model.charge_gain(params):.4f}",
        f"fit_slice_gain_625 = {model.charge_gain(params, model.locked_swing(625e6, model.DUTY)):.4f}",
        f"fit_slice_gain_312 = {model.charge_gain(params, model.locked_swing(312.5e6, model.DUTY)):.4f}",
        f"fit_slice_settled_offset_ps = {model.settled_offset(errors, charges) * 1e12:.2f}",
        f"charge_slope_ratio = {slope_ratio:.4f}",
        f"charge_slope_min_error_ps = {slope_at * 1e12:.2f}",
        f"fit_slice_zero_up = {pump['shape_zero_up']:.4f}",
        f"fit_slice_zero_dn = {pump['shape_zero_dn']:.4f}",
        f"fit_doubler_delay_ps = {timing['doubler_delay'] * 1e12:.2f}",
        f"fit_doubler_width_ps = {timing['doubler_width'] * 1e12:.2f}",
        f"fit_pfd_up_delay_ps = {timing['pfd_up_delay'] * 1e12:.2f}",
        f"fit_pfd_dn_delay_ps = {timing['pfd_dn_delay'] * 1e12:.2f}",
        f"fit_pfd_up_width_ps = {timing['pfd_up_width'] * 1e12:.2f}",
        f"fit_pfd_dn_width_ps = {timing['pfd_dn_width'] * 1e12:.2f}",
        f"fit_divider_delay_ps = {timing['divider_delay'] * 1e12:.2f}",
        f"fit_stage_delay_ps = {params['stage_delay'] * 1e12:.2f}",
    ]
    for path in params["tuning"]:
        tag = path["tag"]
        lines += [
            f"fit_tuning_{tag}_band = {path['band']}",
            f"fit_tuning_{tag}_vctrl_v = {path['vctrl']:.4f}",
            f"fit_tuning_{tag}_ghz = {path['frequency'] / 1e9:.4f}",
            f"fit_tuning_{tag}_error_pct = {path['error_pct']:.3f}",
            f"fit_tuning_{tag}_pole_mhz = {path['pole'] / 1e6:.1f}",
            f"fit_tuning_{tag}_delay_ps = {path['delay'] * 1e12:.2f}",
            f"fit_tuning_{tag}_gain_per_v = {path['gain'] / path['frequency']:.4f}",
            f"fit_tuning_{tag}_residual_pct = {path['residual'] * 100:.2f}",
            f"fit_tuning_{tag}_residual_pole_pct = {path['residual_pole'] * 100:.2f}",
        ]
    print("\n".join(lines))


def lock_checks(state, params, ends, folder, cost):
    """Ring frequency and tracked pump currents at each cold start's end
    point, the model against a transistor run there; every case's ring
    point is a segment of one ring run."""
    names = list(ends)
    points = [(ends[name]["band"], ends[name]["vctrl"],
               model.period(params, ends[name]["band"], ends[name]["vctrl"])) for name in names]
    ring = model.ring_job(state, points, "check_ring", model.LOCK_PERIODS, model.LOCK_MARGIN)
    pumps = [model.pump_check_job(state, ends[name]["trim"], ends[name]["vctrl"],
                                  f"check_pump_{name}") for name in names]
    logs = model.simulate([ring] + pumps, folder, cost, PARALLEL)
    found = model.read_ring_job(folder, ring, state["vdd"])
    rows = {}
    for name, run, (band, volts, _) in zip(names, found, points):
        up, dn = model.read_pump_check(logs[f"check_pump_{name}"], name)
        model_up, model_dn = model.pump_branches(params, ends[name]["trim"], volts)
        rows[name] = {
            "ring_model": model.ring_frequency(params, band, volts),
            "ring": run["frequency"],
            "up_model": model_up, "up": up,
            "dn_model": model_dn, "dn": dn,
        }
    return rows


def report_checks(rows):
    """Each end point's figures and the largest errors, in percent."""
    ring_worst = pump_worst = 0.0
    for name, row in rows.items():
        ring_error = 100 * (row["ring_model"] / row["ring"] - 1)
        print(f"lock_ring_{name}_model_ghz = {row['ring_model'] / 1e9:.4f}")
        print(f"lock_ring_{name}_ghz = {row['ring'] / 1e9:.4f}")
        print(f"lock_ring_{name}_error_pct = {ring_error:.3f}")
        ring_worst = max(ring_worst, abs(ring_error))
        for side in ("up", "dn"):
            error = 100 * (row[f"{side}_model"] / row[side] - 1)
            print(f"lock_pump_{side}_{name}_model_ua = {row[f'{side}_model'] * 1e6:.3f}")
            print(f"lock_pump_{side}_{name}_ua = {row[side] * 1e6:.3f}")
            print(f"lock_pump_{side}_{name}_error_pct = {error:.3f}")
            pump_worst = max(pump_worst, abs(error))
    print(f"lock_ring_error_pct = {ring_worst:.3f}")
    print(f"lock_pump_error_pct = {pump_worst:.3f}")


def dead_loop(params, case, folder):
    """Lock rises and closings of a loop whose pump is dead."""
    run = model.run_case(params, case, folder)
    lock_rises = sum(1 for _, value in run["events"]["lock"] if value == 1)
    closings = sum(1 for _, value in run["events"]["cp_en"] if value == 1)
    return lock_rises, closings, run["cpu_s"]


def cold_start(name, params, case, folder):
    """One cold start and its open loop, in a worker process so that its CPU
    time is its own."""
    cost = {"cpu": 0.0}
    run = model.run_case(params, case, folder)
    final = finish(name, run)
    point = model.open_loop(params, final["band"], final["trim"], final["vctrl"],
                            case["f_ref"], folder, cost=cost)
    return run, final, point, run["cpu_s"] + cost["cpu"]


def main():
    loopbench.yield_to_loop()
    state = environment()
    folder = Path(state["dir"])
    cost = {"cpu": 0.0}
    state["cost"] = cost
    try:
        library = str(cosim.build(folder / "logic"))
        params = model.fit(state, parallel=PARALLEL)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        report_fit(params)

        # both cold starts side by side, then the dead loop where it runs
        figures = {}
        dead = None
        with ProcessPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {name: pool.submit(cold_start, name, params, dict(case, cosim=library),
                                         folder / f"cold_{name}")
                       for name, case in CASES.items()}
            if os.environ.get("SIGNOFF_CORNER") in DEAD_CORNERS:
                f_dead = (model.ring_frequency(params, DEAD_BAND, params["presets"]["middle"])
                          / model.MULTIPLY)
                case = {"f_ref": f_dead, "duty": 0.49, "stop": DEAD_CYCLES / f_dead,
                        "dead_pump": True, "cosim": library}
                dead = pool.submit(dead_loop, params, case, folder / "dead_loop")
            for name, future in futures.items():
                run, final, point, cpu = future.result()
                cost["cpu"] += cpu
                figures[name] = (run, final, point)
            if dead is not None:
                lock_rises, closings, cpu = dead.result()
                cost["cpu"] += cpu
                if closings == 0:
                    raise model.ModelError("the dead loop never closed")

        for name, (run, final, point) in figures.items():
            gain = point["kvco"] / point["frequency"]
            print(f"band_{name} = {final['band']}")
            print(f"trim_{name} = {final['trim']}")
            print(f"vctrl_{name}_v = {final['vctrl']:.4f}")
            print(f"ring_gain_{name}_per_v = {gain:.4f}")
            print(f"icp_{name}_ua = {point['icp'] * 1e6:.3f}")
            print(f"charge_gain_{name} = {point['charge_gain']:.4f}")
            print(f"chord_gain_{name} = {point['chord_gain']:.4f}")
            print(f"tune_pole_{name}_mhz = {1 / (2 * math.pi * point['tune_tau']) / 1e6:.1f}")
            print(f"tune_delay_{name}_ps = {point['tune_delay'] * 1e12:.2f}")
            print(f"crossover_{name}_mhz = {point['crossing'] / 1e6:.3f}")
            # a loop that never held lock reads the run's length, which no
            # lock-time limit passes
            locked = run["lock_time"] is not None
            print(f"locked_{name} = {int(locked)}")
            print(f"lock_time_{name}_us = {(run['lock_time'] if locked else run['stop']) * 1e6:.4f}")
            print(f"bandwidth_{name}_ratio = {point['ratio']:.5f}")
            print(f"phase_margin_{name}_deg = {point['margin']:.3f}")
            print(f"cold_cpu_{name}_s = {run['cpu_s']:.1f}")
        rows = lock_checks(state, params, {name: final for name, (_, final, _) in figures.items()},
                           folder / "check", cost)
        report_checks(rows)
        if dead is not None:
            print(f"dead_loop_f_ref_mhz = {f_dead / 1e6:.2f}")
            print(f"dead_loop_closings = {closings}")
            print(f"dead_loop_lock_rises = {lock_rises}")
            print(f"dead_loop_cpu_s = {cpu:.1f}")
    except (model.ModelError, cosim.CosimError, waves.WaveError, ValueError, KeyError,
            OSError) as error:
        sys.exit(f"modelbench: {error}")
    print(f"cpu_s = {cost['cpu']:.1f}")


if __name__ == "__main__":
    main()
