import os
import sys
from pathlib import Path

from model.measure import (MeasureError, check_complete, crossing_time, input_power, largest_difference,
                           largest_excess, last_cycles, load_info, load_record, maximum,
                           maximum_while_below, mean, output_power, pce, peak_to_peak)

STAGES = (1, 2, 3)
STAGE_PINS = ("inp", "inn", "lo", "hi", "wp", "wn")
COLUMNS = (["time", "rfp", "rfn", "irfp", "irfn", "vout", "iload", "ilim", "pg"]
           + [f"s{k}_{pin}" for k in STAGES for pin in STAGE_PINS])
INFO = ("tstop", "freq", "vin_pp")

CYCLES = 20
START_LEVEL = 1.1   # V
PG_LOW_LEVEL = 0.85 # V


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

def figures(record, info):
    t = record.time
    freq = info["freq"]
    if freq <= 0 or info["tstop"] <= 0:
        raise MeasureError(f"freq {freq:g} Hz and tstop {info['tstop']:g} s must be positive")
    check_complete(t, info["tstop"], freq)
    last = last_cycles(t, freq, CYCLES)
    previous = last_cycles(t, freq, CYCLES, before=CYCLES)

    vin = record["rfp"] - record["rfn"]
    vout = record["vout"]
    pg = record["pg"]
    vout_mean = mean(t, vout, last)
    if vout_mean <= 0:
        raise MeasureError(f"mean vout {vout_mean:.4g} V is not positive: the output polarity is reversed")

    p_out = output_power(t, vout, record["iload"], last)
    p_in = input_power(t, [(record["rfp"], record["irfp"]), (record["rfn"], record["irfn"])], last)
    t_start = crossing_time(t, vout, START_LEVEL)
    stage3_in = record["s3_inp"] - record["s3_inn"]

    return {
        "vin_pp_meas": peak_to_peak(t, vin, last),
        "vout": vout_mean,
        "pce_pct": 100 * pce(p_out, p_in),
        "t_start_us": None if t_start is None else 1e6 * t_start,
        "ripple_mv": 1e3 * peak_to_peak(t, vout, last),
        "i_lim_ua": 1e6 * mean(t, record["ilim"], last),
        "vout_peak": maximum(t, vout),
        "vout_drift_mv": 1e3 * (vout_mean - mean(t, vout, previous)),
        "pg_low_max_v": maximum_while_below(pg, vout, PG_LOW_LEVEL),
        "pg_ratio": mean(t, pg, last) / vout_mean,
        "well_fwd_mv": 1e3 * largest_excess(well_pairs(record))[1],
        "stage3_amp_ratio": peak_to_peak(t, stage3_in, last) / peak_to_peak(t, vin, last),
        "lv_gate_max_v": largest_difference(gate_pairs(record))[1],
    }


def main(run_dir=None) -> int:
    run_dir = run_dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("conv_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Every figure is computed before any is printed, so a failed check leaves stdout empty.
    try:
        info = load_info(Path(run_dir) / "conv.info", INFO)
        record = load_record(Path(run_dir) / "conv.dat", COLUMNS)
        results = figures(record, info)
    except MeasureError as error:
        print(f"conv_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {'failed' if value is None else format(value, '.6g')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
