import sys

from model.conv_post import (CYCLES, START_LEVEL, STAGE_PINS, STAGES, gate_pairs, post, well_pairs)
from model.measure import (MeasureError, check_complete, crossing_time, input_power, largest_difference,
                           largest_excess, last_cycles, maximum, mean, output_power, pce, peak_to_peak)

COLUMNS = (["time", "rfp", "rfn", "irfp", "irfn", "vout", "iload"]
           + [f"s{k}_{pin}" for k in STAGES for pin in STAGE_PINS])


def figures(record, info):
    t = record.time
    freq = info["freq"]
    if freq <= 0 or info["tstop"] <= 0:
        raise MeasureError(f"freq {freq:g} Hz and tstop {info['tstop']:g} s must be positive")
    check_complete(t, info["tstop"], freq)
    last = last_cycles(t, freq, CYCLES)

    vin = record["rfp"] - record["rfn"]
    vout = record["vout"]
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
        "vout_peak": maximum(t, vout),
        "well_fwd_mv": 1e3 * largest_excess(well_pairs(record))[1],
        "stage3_amp_ratio": peak_to_peak(t, stage3_in, last) / peak_to_peak(t, vin, last),
        "lv_gate_max_v": largest_difference(gate_pairs(record))[1],
    }


def main(run_dir=None) -> int:
    return post("casc", COLUMNS, figures, run_dir)


if __name__ == "__main__":
    sys.exit(main())
