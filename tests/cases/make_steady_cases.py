import sys
from pathlib import Path

# conv post log of the tt 1.2 Vpp run of commit 1b2b423
CLEAN = {
    "vin_pp_meas": "1.19723",
    "vout": "1.48687",
    "pce_pct": "72.7597",
    "t_start_us": "11.1203",
    "ripple_mv": "7.2251",
    "vout_peak": "1.49007",
    "vout_drift_mv": "-0.362635",
    "pg_low_max_v": "0.00818121",
    "pg_ratio": "1.00003",
    "i_lim_ua": "2.63387",
    "well_fwd_mv": "202.518",
    "stage3_amp_ratio": "0.999114",
    "lv_gate_max_v": "0.598701",
    "t_handover_us": "20.3032",
    "t_settle_us": "41.0168",
    "t_valid_us": "41.0168",
}


def changed(**figures):
    return {**CLEAN, **figures}


def without(name):
    return {key: value for key, value in CLEAN.items() if key != name}


CASES = {
    "clean": CLEAN,
    "vout_failed": changed(vout="failed"),
    "pce_failed": changed(pce_pct="failed"),
    "i_lim_failed": changed(i_lim_ua="failed"),
    "settle_failed": changed(t_settle_us="failed", t_valid_us="failed"),
    "start_garbled": changed(t_start_us="1.1x"),
    "vout_garbled": changed(vout="1.48x"),
    "vout_infinite": changed(vout="inf"),
    "vout_missing": without("vout"),
    "i_lim_missing": without("i_lim_ua"),
}


def write(name, figures, folder):
    text = "".join(f"{key} = {value}\n" for key, value in figures.items())
    (folder / f"{name}.log").write_text(text)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, figures in CASES.items():
        write(name, figures, folder)

    # lines that a reader could misread as a figure
    lines = [f"{key} = {value}" for key, value in CLEAN.items()]
    (folder / "vout_twice.log").write_text("\n".join(lines + ["vout = 1.47"]) + "\n")
    (folder / "vout_no_equals.log").write_text("\n".join(lines[:1] + ["vout 1.48687"] + lines[2:]) + "\n")
    (folder / "with_notes.log").write_text("\n".join(["conv_post: 3 runs", ""] + lines + ["", "done"]) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
