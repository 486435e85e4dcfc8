"""robgyra command line"""

import argparse
import os
import sys

# Keep numpy's BLAS to one thread, because ngspice runs share the cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")



def errors():
    """Error classes of the tool, each reported as a message and exit 1."""
    from robgyra import characterize, gmid, loop, passives, predict, report, schematic, size, sizing, spice, target

    return (
        characterize.CharacterizeError,
        gmid.GmidError,
        loop.LoopError,
        passives.PassiveError,
        predict.PredictError,
        report.ReportError,
        schematic.SchematicError,
        size.SizeError,
        sizing.SizingError,
        spice.SpiceError,
        target.TargetError,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="robgyra", description="Sizing tool of the Robgyra oscillator")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("gmid", help="sweep the gm/ID tables into build/gmid (options as python -m robgyra.gmid)")

    size_parser = commands.add_parser("size", help="size the OTA and the tank from a target")
    size_parser.add_argument("target", nargs="?", default="design/vco.toml")
    size_parser.add_argument("--out", default="design/sizing.toml")
    size_parser.add_argument("--report", default="build/sizing/report.md")
    size_parser.add_argument("--workers", type=int, default=2)

    predict_parser = commands.add_parser("predict", help="predict the frequency at a corner")
    predict_parser.add_argument("--corner", required=True)
    predict_parser.add_argument("--itune", type=float, required=True, help="tuning current in A")
    predict_parser.add_argument("--code", type=int, required=True, help="trim code")
    predict_parser.add_argument("--target", default="design/vco.toml")
    predict_parser.add_argument("--sizing", default="design/sizing.toml")

    # Hand the gmid options to its own parser
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["gmid"]:
        from robgyra import gmid

        return gmid.main(argv[1:])

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            from robgyra import report, size

            result = size.size(arguments.target, arguments.out, arguments.workers)
            report.write(arguments.target, arguments.out, arguments.report, netlist=size.FINAL_NETLIST)
            return 0 if result else 1
        if arguments.command == "predict":
            from robgyra import predict

            found = predict.frequency(arguments.corner, arguments.itune, arguments.code, arguments.sizing, arguments.target)
            print(f"frequency_mhz = {found.frequency / 1e6:.5g}")
            print(f"gm1r_needed = {found.gm1_r:.4g}")
            return 0
    except errors() as error:
        print(f"robgyra {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
