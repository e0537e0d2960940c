"""Command line: python3 -m tolvane COMMAND ..."""

import argparse
import sys

from . import filter as synthesis
from . import measure
from .spice import SpiceOutputError, read_plot


def floats(text):
    return [float(v) for v in text.split(",")]


def cmd_coeffs(args):
    transfer, _ = synthesis.allpole_transfer(args.order)
    print(f"H(s) = {transfer}")
    coeffs = synthesis.butterworth(args.order)
    taus = synthesis.time_constants(coeffs)
    print("butterworth = " + " ".join(f"{c:.6g}" for c in coeffs))
    print("time_constants = " + " ".join(f"{t:.6g}" for t in taus))
    print("cap_ratio = " + " : ".join(f"{t / taus[-1]:.6g}" for t in taus))


def cmd_caps(args):
    order = args.order
    options = dict(alpha=args.alpha, beta=args.beta, parasitic=args.cpar)
    if args.excess or args.front:
        caps = synthesis.predistort(order, args.fc, args.gm, excess=args.excess, front=args.front, **options)
    else:
        caps = synthesis.capacitors(order, args.fc, args.gm, **options)
    for i, c in enumerate(caps, start=1):
        print(f"c{i}_pf = {c * 1e12:.4f}")


def cmd_ac(args):
    plot = read_plot(args.file, "ac")
    freqs = plot.scale.real
    h = plot[args.vector]
    print(f"fc_mhz = {measure.cutoff_hz(freqs, h) / 1e6:.5f}")
    print(f"atten_20mhz_db = {measure.attenuation_db(freqs, h, 20e6):.3f}")
    print(f"gain_1mhz_err_db = {measure.gain_error_db(freqs, h, 1e6):.4f}")


def cmd_thd(args):
    plot = read_plot(args.file, "transient")
    value = measure.thd_dbc(plot.scale, plot[args.vector], args.f0, args.periods)
    print(f"{args.name} = {value:.3f}")


def cmd_noise(args):
    plot = read_plot(args.file, "noise")
    value = measure.integrated_noise(plot.scale, plot[args.vector], args.low, args.high)
    print(f"{args.name} = {value * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tolvane")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("coeffs", help="Mason's formula on the allpole SFG, Butterworth time constants")
    p.add_argument("--order", type=int, default=3)
    p.set_defaults(run=cmd_coeffs)

    p = sub.add_parser("caps", help="capacitor values at a cutoff and gm")
    p.add_argument("--order", type=int, default=3)
    p.add_argument("--fc", type=float, default=2.0e6)
    p.add_argument("--gm", type=float, required=True)
    p.add_argument("--alpha", type=floats)
    p.add_argument("--beta", type=floats)
    p.add_argument("--cpar", type=floats, help="z-node parasitic C per stage (F)")
    p.add_argument("--excess", type=floats, help="excess delay per stage (s)")
    p.add_argument("--front", type=float, help="time constant of the pole ahead of the filter (s)")
    p.set_defaults(run=cmd_caps)

    p = sub.add_parser("ac", help="cutoff, attenuation at 20 MHz and gain error at 1 MHz of an AC raw file")
    p.add_argument("file")
    p.add_argument("--vector", default="v(out)")
    p.set_defaults(run=cmd_ac)

    p = sub.add_parser("thd", help="THD of a transient raw file")
    p.add_argument("file")
    p.add_argument("--vector", default="v(out)")
    p.add_argument("--f0", type=float, default=200e3)
    p.add_argument("--periods", type=int, default=4)
    p.add_argument("--name", default="thd_dbc")
    p.set_defaults(run=cmd_thd)

    p = sub.add_parser("noise", help="integrated output noise (uV rms) of a noise raw file")
    p.add_argument("file")
    p.add_argument("--vector", default="onoise_spectrum")
    p.add_argument("--low", type=float, default=100.0)
    p.add_argument("--high", type=float, default=2.0e6)
    p.add_argument("--name", default="vn_uv")
    p.set_defaults(run=cmd_noise)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (SpiceOutputError, measure.MeasureError, ValueError) as err:
        print(f"tolvane {args.command}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
