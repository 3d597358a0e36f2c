import sys

from model.conv_post import SUPPLY_COLUMNS, post, supply_figures


def main(run_dir=None) -> int:
    return post("top", SUPPLY_COLUMNS, supply_figures, run_dir)


if __name__ == "__main__":
    sys.exit(main())
