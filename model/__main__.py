"""python3 -m model PARAMETERS [--dir FOLDER]: print the model's figures as name = value lines."""

import argparse
import sys

from .parameters import ParameterError
from .run import ModelError, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Figures of the channel model.")
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--dir", help="folder for model_settle.csv and model_lines.csv")
    args = parser.parse_args(argv)
    try:
        values = figures(args.parameters, args.dir)
    except (ParameterError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
