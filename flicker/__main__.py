import argparse
import sys
from collections import defaultdict

from . import fit, size, tables
from .kit import FlickerError, oxide


def fit_device(loaded, models, **selection):
    gate_oxide = oxide(loaded[0]["dev"][0], models)
    return gate_oxide, fit.fit(loaded, gate_oxide.cox, **selection)


def noisefit(args):
    groups = defaultdict(list)
    for path in args.tables:
        table = tables.read_table(path)
        groups[table["dev"][0]].append((path, table))
    for device, members in sorted(groups.items(), reverse=True):
        paths, loaded = zip(*members)
        gate_oxide, overall = fit_device(loaded, args.models)
        selected = fit.fit(loaded, gate_oxide.cox, **fit.SIZING)
        print(f"{device}: Cox {gate_oxide.cox:.4e} F/m^2 from {gate_oxide.source}")
        print(f"  tables: {' '.join(str(path) for path in paths)}")
        print(f"  {'fit':<30}{'geometries':>11}{'points':>8}{'KF (V^2 F)':>13}{'EF':>8}")
        for label, model in (("all points", overall), ("saturated, weak and moderate", selected)):
            print(f"  {label:<30}{model.geometries:>11}{model.points:>8}{model.kf:>13.4e}{model.ef:>8.4f}")
        print("  residual in dB, 10 log10(table/fit)      all points           saturated, weak and moderate")
        print(f"  {'regime':<10}{'VDS':>7}{'points':>8}" + f"{'mean':>8}{'rms':>7}{'worst':>7}" * 2)
        for name, vds, count, stats in fit.residual_table(loaded, (overall, selected)):
            cells = "".join(f"{mean:>8.2f}{rms:>7.2f}{worst:>7.2f}" for mean, rms, worst in stats)
            bias = f"{vds * 1e3:g} mV" if vds < 1 else f"{vds:g} V"
            print(f"  {name:<10}{bias:>7}{count:>8}{cells}")
        geometries = fit.geometry_table(loaded, selected, **fit.SIZING)
        print("  mean residual by W/L in um, saturated weak and moderate fit: "
              + ", ".join(f"{w * 1e6:g}/{l * 1e6:g} {mean:+.2f} dB" for w, l, mean in geometries))


def sizing(args):
    size.check_mode(args.mode)
    op = size.read_operating_point(args.op)
    pair_tables = [tables.read_table(path) for path in args.pair]
    mirror_tables = [tables.read_table(path) for path in args.mirror]
    pair_fit = fit_device(pair_tables, args.models, **fit.SIZING)[1]
    mirror_fit = fit_device(mirror_tables, args.models, **fit.SIZING)[1]
    for name, model, device in (("pair", pair_fit, "pmos"), ("mirror", mirror_fit, "nmos")):
        if model.device != device:
            raise FlickerError(f"the {name} tables hold {model.device}, expected sg13_hv_{device}")
    result = size.size(op, pair_tables, mirror_tables, pair_fit, mirror_fit)
    path = size.write_sizes(args.out, result, args.mode)

    print(f"noise gain G {result.gain:.4f} from {args.op}")
    print(f"input budget {result.budget * 1e6:.3f} uVrms ({size.BUDGET_VRMS * 1e6:g} uVrms at VREF / G, "
          f"{size.BAND_HZ[0]:g} to {size.BAND_HZ[1]:g} Hz)")
    for name, model, gm_id in (("pair", pair_fit, result.gm_id_pair), ("mirror", mirror_fit, result.gm_id_mirror)):
        print(f"{name:<7}sg13_hv_{model.device} KF {model.kf:.4e} V^2 F, EF {model.ef:.4f}, gm/ID {gm_id:.2f} /V")
    for name in ("pair", "mirror"):
        width, length = getattr(result, f"w_{name}"), getattr(result, f"l_{name}")
        print(f"{name:<7}W {width * 1e6:g} um, L {length * 1e6:g} um, area {width * length * 1e12:.0f} um^2")
    print(f"pair and mirror at VREF: {result.fitted_vrms * 1e6:.2f} uVrms from the fit, "
          f"{result.table_vrms * 1e6:.2f} uVrms from the tables")
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flicker")
    parser.add_argument("--models", help="kit model directory (default from PDK_ROOT)")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("tables", help="sweep one device type at one length in ngspice")
    sweep.add_argument("--dev", required=True)
    sweep.add_argument("--length", required=True, help="gate length, for example 4u")
    sweep.add_argument("--out", default="build/tables")

    fitting = commands.add_parser("noisefit", help="fit KF and EF per device type")
    fitting.add_argument("tables", nargs="+")

    sizer = commands.add_parser("size", help="write the pair and mirror sizes")
    sizer.add_argument("--mode", default="lp")
    sizer.add_argument("--op", default="build/op/tt.txt")
    sizer.add_argument("--pair", nargs="+", required=True, help="sg13_hv_pmos tables")
    sizer.add_argument("--mirror", nargs="+", required=True, help="sg13_hv_nmos tables")
    sizer.add_argument("--out", default="circuit/amp_sizes.spice")

    args = parser.parse_args(argv)
    try:
        if args.command == "tables":
            print(f"wrote {tables.make_table(args.dev, tables.parse_length(args.length), args.out, args.models)}")
        elif args.command == "noisefit":
            noisefit(args)
        else:
            sizing(args)
    except FlickerError as error:
        print(f"flicker: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
