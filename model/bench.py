import json
import os
import sys
from pathlib import Path

from model.characterise import ROOT, characterise, run_deck, write_spiceinit
from model.conv_post import INFO, SUPPLY_COLUMNS, cascade_figures
from model.measure import MeasureError, load_info, load_record
from model.rectifier import load, solve

RLOAD = 10e3
VIN_PP = 1.2
T_RUN = 50e-6

# Coil drive that conv's 1.2 Vpp search landed on at each corner in the CI run of 7daf3f2 (extracted
# cascade of 8-unit Cc), held fixed here so that one transistor run a corner suffices. The model is
# evaluated at whatever amplitude that run measures.
DRIVE_A = {"tt": 1.6087e-3, "slow_cold": 1.44592e-3, "fast_hot": 1.813e-3}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def transistor_deck(header, netlist, drive):
    """conv's circuit at a fixed coil drive, recording what conv's cascade figures read."""
    # netlist holds the three cells as signoff hands them over: extracted, or schematics under --schematic
    return "\n".join([
        "HAZIR model: the transistors in conv's tank at a fixed drive",
        f".include {header}", f".include {netlist}",
        f".param vin_pp={VIN_PP} drive_fixed={drive:.6g} t_run={T_RUN:.6g}",
        f".include {ROOT / 'benches' / 'tank.inc'}",
        f".param iamp={drive:.6g}",
        "xcas rfp rfn v1 v2 vout 0 hazir_cascade",
        "xlim vout 0 hazir_limiter",
        "xpg vout pg 0 hazir_pgood",
        "chold vout 0 1n",
        "vsenseload vout vload 0",
        f"rload vload 0 {RLOAD:.6g}",
        "cpg pg 0 50f",
        ".control",
        "save rfp rfn vout pg i(vsensep) i(vsensen) i(vsenseload)",
        f"tran 0.2n {T_RUN:.6g} 0 1n",
        "set wr_singlescale", "set wr_vecnames",
        "let irfp = i(vsensep)", "let irfn = i(vsensen)", "let iload = i(vsenseload)",
        "wrdata conv.dat rfp rfn irfp irfn vout iload pg",
        f"echo \"tstop {T_RUN:.6g}\" > conv.info",
        "echo \"freq 13.56e6\" >> conv.info",
        f"echo \"vin_pp {VIN_PP}\" >> conv.info",
        ".endc", ".end", ""])


def nominal(folder, header, netlist):
    """The model alone at 1.2 Vpp into 10 kOhm."""
    folder = Path(folder)
    characterisation = folder / "characterisation.json"
    characterisation.write_text(json.dumps(characterise(folder / "stages", header, netlist)))
    char = load(characterisation)
    result = solve(char, VIN_PP, RLOAD)
    return char, {
        "model_vout": result.vout,
        "model_pce": result.pce_pct,
        "model_ripple_mv": 1e3 * result.ripple_v,
        "model_ilim_ua": 1e6 * result.limiter_a,
        "model_third_mv": 1e3 * result.third_v,
    }


def run(folder, header, netlist, corner):
    if corner not in DRIVE_A:
        raise MeasureError(f"no fixed drive for corner {corner}")
    folder = Path(folder)
    char, results = nominal(folder, header, netlist)

    xtor = folder / "xtor"
    xtor.mkdir(exist_ok=True)
    write_spiceinit(xtor)
    run_deck(xtor, "conv", transistor_deck(header, netlist, DRIVE_A[corner]))
    record = load_record(xtor / "conv.dat", SUPPLY_COLUMNS)
    measured = cascade_figures(record, load_info(xtor / "conv.info", INFO))

    at_measured = solve(char, measured["vin_pp_meas"], RLOAD)
    results.update({
        "xtor_vin_pp": measured["vin_pp_meas"],
        "xtor_vout": measured["vout"],
        "xtor_pce": measured["pce_pct"],
        "model_vout_at_xtor": at_measured.vout,
        "model_pce_at_xtor": at_measured.pce_pct,
        "vout_err_pct": 100 * abs(at_measured.vout - measured["vout"]) / measured["vout"],
        "model_pce_err": abs(at_measured.pce_pct - measured["pce_pct"]),
    })
    return results


def main(argv) -> int:
    if argv[1:] not in ([], ["--model-only"]):
        print("usage: python3 -m model.bench [--model-only]", file=sys.stderr)
        return 2
    try:
        folder, header = environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        if argv[1:]:
            results = nominal(folder, header, netlist)[1]
        else:
            results = run(folder, header, netlist, environment("SIGNOFF_CORNER"))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
