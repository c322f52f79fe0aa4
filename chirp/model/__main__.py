"""Model bench"""

import argparse
import sys

from chirp.model import ModelError, doubler, frequency, noise, spice

PARTS = {
    "frequency": frequency.run,
    "doubler": doubler.run,
    "noise": noise.run,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chirp.model")
    parser.add_argument("--part", action="append", choices=sorted(PARTS),
                        help="run only this part (repeatable); default: every part")
    args = parser.parse_args(argv)

    try:
        corner = spice.corner_from_environment()
        figures = {}
        for part in args.part or list(PARTS):
            print(f"model: {part} at {corner.name}", flush=True)
            figures.update(PARTS[part](corner))
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
