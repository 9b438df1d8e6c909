import argparse
import sys

from .procedure import TrimError, choose_code, read_sweep


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim",
                                     description="Choose the assist trim code from a tester sweep.")
    parser.add_argument("sweep", help="CSV with the columns code,vout_v,flag")
    args = parser.parse_args(argv)
    try:
        sweep = read_sweep(args.sweep)
        code = choose_code(sweep)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"forced_v = {sweep.vout_v[0]:.4f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
