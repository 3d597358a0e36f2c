import os
import sys
from pathlib import Path

from model.measure import (MeasureError, check_complete, crossing_time, input_power, largest_difference,
                           largest_excess, last_cycles, last_rise, load_info, load_record, maximum,
                           maximum_while_below, mean, output_power, pce, peak_to_peak, settling_time)

STAGES = (1, 2, 3)
STAGE_PINS = ("inp", "inn", "lo", "hi", "wp", "wn")
SUPPLY_COLUMNS = ["time", "rfp", "rfn", "irfp", "irfn", "vout", "iload", "pg"]
COLUMNS = SUPPLY_COLUMNS + ["ilim", "valid"] + [f"s{k}_{pin}" for k in STAGES for pin in STAGE_PINS]
INFO = ("tstop", "freq", "vin_pp")

CYCLES = 20
START_LEVEL = 1.1   # V
PG_LOW_LEVEL = 0.85 # V
SETTLE_BAND = 5e-3  # V


# STAGE PAIRS

def well_pairs(record):
    pairs = {}
    for k in STAGES:
        for terminal, well in (("inp", "wp"), ("hi", "wp"), ("inn", "wn"), ("hi", "wn")):
            pairs[f"s{k}_{terminal}-{well}"] = (record[f"s{k}_{terminal}"], record[f"s{k}_{well}"])
    return pairs


def gate_pairs(record):
    pairs = {}
    for k in STAGES:
        for gate in ("inp", "inn"):
            for terminal in STAGE_PINS:
                if terminal != gate:
                    pairs[f"s{k}_{gate}-{terminal}"] = (record[f"s{k}_{gate}"], record[f"s{k}_{terminal}"])
    return pairs


# FIGURES

def cascade_figures(record, info):
    t = record.time
    freq = info["freq"]
    if freq <= 0 or info["tstop"] <= 0:
        raise MeasureError(f"freq {freq:g} Hz and tstop {info['tstop']:g} s must be positive")
    check_complete(t, info["tstop"], freq)
    last = last_cycles(t, freq, CYCLES)
    previous = last_cycles(t, freq, CYCLES, before=CYCLES)

    vin = record["rfp"] - record["rfn"]
    vout = record["vout"]
    vout_mean = mean(t, vout, last)
    if vout_mean <= 0:
        raise MeasureError(f"mean vout {vout_mean:.4g} V is not positive: the output polarity is reversed")

    p_out = output_power(t, vout, record["iload"], last)
    p_in = input_power(t, [(record["rfp"], record["irfp"]), (record["rfn"], record["irfn"])], last)
    t_start = crossing_time(t, vout, START_LEVEL)

    return {
        "vin_pp_meas": peak_to_peak(t, vin, last),
        "vout": vout_mean,
        "pce_pct": 100 * pce(p_out, p_in),
        "t_start_us": None if t_start is None else 1e6 * t_start,
        "ripple_mv": 1e3 * peak_to_peak(t, vout, last),
        "vout_peak": maximum(t, vout),
        "vout_drift_mv": 1e3 * (vout_mean - mean(t, vout, previous)),
    }


def supply_figures(record, info):
    results = cascade_figures(record, info)
    t = record.time
    last = last_cycles(t, info["freq"], CYCLES)
    pg = record["pg"]
    results.update({
        "pg_low_max_v": maximum_while_below(pg, record["vout"], PG_LOW_LEVEL),
        "pg_ratio": mean(t, pg, last) / results["vout"],
    })
    return results


def stage_figures(record, info):
    t = record.time
    last = last_cycles(t, info["freq"], CYCLES)
    stage3_in = record["s3_inp"] - record["s3_inn"]
    vin = record["rfp"] - record["rfn"]
    return {
        "well_fwd_mv": 1e3 * largest_excess(well_pairs(record))[1],
        "stage3_amp_ratio": peak_to_peak(t, stage3_in, last) / peak_to_peak(t, vin, last),
        "lv_gate_max_v": largest_difference(gate_pairs(record))[1],
    }


def figures(record, info):
    t = record.time
    results = supply_figures(record, info)
    last = last_cycles(t, info["freq"], CYCLES)
    vout = record["vout"]

    # The fine path has the shunt once valid has passed half of vout for the last time, and the
    # output counts as settled once every later cycle mean lies within 5 mV of the measured mean.
    t_valid = last_rise(t, record["valid"], 0.5 * vout)
    t_settle = settling_time(t, vout, info["freq"], results["vout"], SETTLE_BAND)

    results["i_lim_ua"] = 1e6 * mean(t, record["ilim"], last)
    results.update(stage_figures(record, info))
    results.update({
        "t_valid_us": None if t_valid is None else 1e6 * t_valid,
        "t_settle_us": None if t_settle is None else 1e6 * t_settle,
    })
    return results


# POST SCRIPT

def post(stem, columns, compute, run_dir=None) -> int:
    run_dir = run_dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{stem}_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Every figure is computed before any is printed, so a failed check leaves stdout empty.
    try:
        info = load_info(Path(run_dir) / f"{stem}.info", INFO)
        record = load_record(Path(run_dir) / f"{stem}.dat", columns)
        results = compute(record, info)
    except MeasureError as error:
        print(f"{stem}_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {'failed' if value is None else format(value, '.6g')}")
    return 0


def main(run_dir=None) -> int:
    return post("conv", COLUMNS, figures, run_dir)


if __name__ == "__main__":
    sys.exit(main())
