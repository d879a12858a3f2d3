# ------------------------------------------------------------------------------
# __main__.py   command line of the biquad model
# ------------------------------------------------------------------------------
"""python3 -m model records PARAMS.json OUTDIR [--draws N] [--seed S]"""

import argparse
import sys

from . import ModelError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    records = commands.add_parser("records", help="long records, tables and plots of one corner")
    records.add_argument("params")
    records.add_argument("outdir")
    records.add_argument("--draws", type=int, default=1000)
    records.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    from . import records as record_module
    try:
        summary = record_module.run(arguments.params, arguments.outdir,
                                    arguments.draws, arguments.seed)
    except (ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print(record_module.markdown(summary), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
