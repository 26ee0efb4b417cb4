"""isadel command line"""

import argparse
import sys

CELLS = ("vcdl16", "vcdl15")


def not_built(name, issue_hint):
    def run(args):
        print(f"isadel {name}: not built yet ({issue_hint}); it stands in signoff/pending as unbuilt:isadel-{name}",
              file=sys.stderr)
        return 2
    return run


def run_netlist(args):
    from . import netlist
    return netlist.main(args)


def run_size_vcdl(args):
    from .size import vcdl
    return vcdl.main(args)


def run_predict(args):
    from . import predict
    return predict.main(args)


def run_lut(args):
    from . import lut
    return lut.main(args)


def run_layout(args):
    from .layout import build
    return build.main(args)


def run_signoff(args):
    import os
    import subprocess
    if args.design != "dllcore":
        print(f"isadel signoff: unknown design '{args.design}' (only dllcore)", file=sys.stderr)
        return 2

    # Put this interpreter first on PATH, because the faults rebuild with python3
    env = dict(os.environ)
    env["PATH"] = os.path.dirname(sys.executable) + os.pathsep + env.get("PATH", "")
    return subprocess.call(["signoff", "run", "signoff/dllcore.toml"], env=env)


def parser():
    top = argparse.ArgumentParser(prog="isadel", description="DLL control cores on SKY130")
    sub = top.add_subparsers(dest="command", required=True)

    # Tables and sizing
    lut = sub.add_parser("lut", help="gm/ID tables and Pelgrom coefficients from ngspice sweeps")
    lut.add_argument("--kit", default="sky130A")
    lut.add_argument("--dev", nargs="+", default=["nfet_01v8_lvt", "pfet_01v8_lvt"])
    lut.add_argument("--vdd", type=float, default=1.2)
    lut.add_argument("--out", default="build/lut")
    lut.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    lut.add_argument("--temps", nargs="+", type=int, default=[-40, 27, 85])
    lut.add_argument("--lengths", nargs="+", type=float, help="L grid in um (default: each device's own)")
    lut.add_argument("--widths", nargs="+", type=float, help="W grid in um (default: 0.42 1 2 4)")
    lut.add_argument("--samples", type=int, default=60, help="Monte Carlo samples per device (0: none)")
    lut.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    lut.set_defaults(func=run_lut)

    size = sub.add_parser("size", help="size a block from the tables")
    blocks = size.add_subparsers(dest="block", required=True)
    vcdl = blocks.add_parser("vcdl", help="C·V/I sizing of a delay line")
    vcdl.add_argument("--cells", type=int, required=True)
    vcdl.add_argument("--dummies", type=int, default=2)
    vcdl.add_argument("--fref", type=float, default=100e6)
    vcdl.add_argument("--kit", default="sky130A")
    vcdl.add_argument("--lut", default="build/lut")
    vcdl.add_argument("--spec", default="signoff/dllcore.limits.toml")
    vcdl.add_argument("--wiring", default="params/wiring.yaml")
    vcdl.add_argument("--params-out", default="params")
    vcdl.add_argument("--netlist-out", default="netlists")
    vcdl.add_argument("--report-out", default="reports")
    vcdl.add_argument("--work", default="build/size", help="folder for the calibration runs")
    vcdl.add_argument("--start", help="sizing report whose drive and calibration to begin from")
    vcdl.set_defaults(func=run_size_vcdl)
    ota = blocks.add_parser("ota", help="gm/ID sizing of the control OTA")
    ota.add_argument("rest", nargs=argparse.REMAINDER)
    ota.set_defaults(func=not_built("size-ota", "the OTA comes with dll_ctrl"))

    bench = sub.add_parser("bench", help="run the benches over a grid and compare with predictions")
    bench.add_argument("rest", nargs=argparse.REMAINDER)
    bench.set_defaults(func=not_built("bench", "benches run through signoff until then"))

    predict = sub.add_parser("predict", help="compare the line predictions with ngspice and the extracted lines")
    predict.add_argument("--cells", type=int, nargs="+", default=[16, 15])
    predict.add_argument("--schematic-only", action="store_true", help="leave out the figures of signoff run")
    predict.add_argument("--reports", default="reports", help="folder of the sizing and probe reports")
    predict.add_argument("--netlists", default="netlists")
    predict.add_argument("--lut", default="build/lut")
    predict.add_argument("--spec", default="signoff/dllcore.limits.toml")
    predict.add_argument("--signoff", default="build/signoff/dllcore", help="output folder of signoff run")
    predict.add_argument("--pending", default="signoff/pending")
    predict.add_argument("--work", default="build/predict", help="folder for the schematic runs")
    predict.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    predict.add_argument("--out", default="reports", help="folder for predict_vcdlN.md")
    predict.set_defaults(func=run_predict)

    views = sub.add_parser("views", help="symbol, LEF, Verilog-A model and datasheet")
    views.add_argument("rest", nargs=argparse.REMAINDER)
    views.set_defaults(func=not_built("views", "views follow the signed-off core"))

    # Netlists and layout
    net = sub.add_parser("netlist", help="write the SPICE netlist of a cell from the parameter file")
    net.add_argument("cells", nargs="+", metavar="CELL")
    net.add_argument("--params", help="parameter file for every cell (default: params/CELL.yaml)")
    net.add_argument("--kit", default="sky130A")
    net.add_argument("--out", default="netlists")
    net.set_defaults(func=run_netlist)

    lay = sub.add_parser("layout", help="draw, place and route a cell into GDS")
    lay.add_argument("cells", nargs="+", metavar="CELL")
    lay.add_argument("--params", help="parameter file for every cell (default: params/CELL.yaml)")
    lay.add_argument("--kit", default="sky130A")
    lay.add_argument("--out", default="build/gds")
    lay.set_defaults(func=run_layout)

    sign = sub.add_parser("signoff", help="run signoff on a design")
    sign.add_argument("design")
    sign.set_defaults(func=run_signoff)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
