import argparse
import os
import sys

from .waveform import (MeasureError, count_rising, overshoot, read_wrdata, recovery_time, final_band,
                       undershoot, wake_time, window_mean, worst_error)

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    text = text.strip().lower()
    if text and text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def windows(text):
    return [tuple(seconds(x) for x in pair.split(":")) for pair in text.split(",")]


def transient(args, data):
    """Every figure that can be measured is printed before a failed one is reported."""
    t, vout, flag = data["time"], data["vout"], data["flag"]
    flag_level = 0.5 * args.vdd
    figures = [("wake_us", lambda: wake_time(t, vout, args.en, args.step) * 1e6, "{:.4f}"),
               ("undershoot_mv", lambda: undershoot(t, vout, args.step) * 1e3, "{:.3f}"),
               ("overshoot_mv", lambda: overshoot(t, vout, args.step) * 1e3, "{:.3f}"),
               ("final_mean_v", lambda: final_band(t, vout)[2], "{:.5f}"),
               ("final_width_mv", lambda: final_band(t, vout)[1] * 1e3 - final_band(t, vout)[0] * 1e3,
                "{:.3f}"),
               ("recovery_us", lambda: recovery_time(t, vout, args.step) * 1e6, "{:.4f}"),
               ("assist_fires", lambda: count_rising(t, flag, flag_level, args.step, t[-1]), "{}")]
    errors = []
    for name, figure, form in figures:
        try:
            print(f"{name} = {form.format(figure())}")
        except MeasureError as error:
            errors.append(f"{name}: {error}")
    if errors:
        raise MeasureError("; ".join(errors))


def steady(args, data):
    t, vout, flag = data["time"], data["vout"], data["flag"]
    means = [window_mean(t, vout, t0, t1) for t0, t1 in args.windows]
    for (t0, t1), mean in zip(args.windows, means):
        print(f"mean_{t0 * 1e6:.1f}us_v = {mean:.5f}")
    print(f"dc_error_mv = {worst_error(means) * 1e3:.3f}")
    fires = sum(count_rising(t, flag, 0.5 * args.vdd, t0, t1) for t0, t1 in args.quiet)
    print(f"assist_fires = {fires}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/BENCH.dat)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    sub = parser.add_subparsers(dest="bench", required=True)
    tr = sub.add_parser("transient")
    tr.add_argument("--en", type=seconds, required=True)
    tr.add_argument("--step", type=seconds, required=True)
    st = sub.add_parser("steady")
    st.add_argument("--windows", type=windows, required=True, help="t0:t1,... for the mean")
    st.add_argument("--quiet", type=windows, required=True, help="t0:t1,... where the assist must not fire")
    args = parser.parse_args(argv)

    try:
        if args.vdd is None:
            args.vdd = float(os.environ["SIGNOFF_VDD"])
        path = args.data or os.path.join(os.environ["SIGNOFF_DIR"], f"{args.bench}.dat")
        data = read_wrdata(path, ["vout", "flag"])
        {"transient": transient, "steady": steady}[args.bench](args, data)
    except KeyError as error:
        print(f"measure: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
