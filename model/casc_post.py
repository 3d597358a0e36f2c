import sys

from model.conv_post import STAGE_PINS, STAGES, cascade_figures, post, stage_figures

COLUMNS = (["time", "rfp", "rfn", "irfp", "irfn", "vout", "iload"]
           + [f"s{k}_{pin}" for k in STAGES for pin in STAGE_PINS])


def figures(record, info):
    return cascade_figures(record, info) | stage_figures(record, info)


def main(run_dir=None) -> int:
    return post("casc", COLUMNS, figures, run_dir)


if __name__ == "__main__":
    sys.exit(main())
