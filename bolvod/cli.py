import argparse
import concurrent.futures
import json
import os
import pathlib
import sys
import time

from bolvod import corners, kit, lookup, netlist, pelgrom, resistors, sizes, sizing, spec, tables, trust


def _jobs(value):
    return value or len(os.sched_getaffinity(0))


def command_tables(arguments):
    points = corners.read(arguments.limits) + spec.headroom_corners(spec.load(arguments.spec))
    known = {corner.name: corner for corner in points}
    devices = arguments.device or list(kit.DEVICES)
    names = arguments.corner or list(known)
    for name in names:
        if name not in known:
            raise corners.CornerError(f"no corner {name!r} among the locked and the sizing corners")
    for name in devices:
        kit.device(name)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    index = out / "index.json"
    index.unlink(missing_ok=True)
    work = [(device, corner) for device in devices for corner in names]
    begin = time.monotonic()
    failed = []
    written = []
    with concurrent.futures.ThreadPoolExecutor(_jobs(arguments.jobs)) as pool:
        futures = {
            pool.submit(tables.build, device, known[corner], out, tables.GRID, arguments.limits): (device, corner)
            for device, corner in work
        }
        for future in concurrent.futures.as_completed(futures):
            device, corner = futures[future]
            try:
                path, header = future.result()
            except (tables.TableError, kit.KitError, corners.CornerError) as error:
                failed.append(f"{device}-{corner}: {error}")
                print(f"failed {device}-{corner}: {error}", file=sys.stderr)
                continue
            written.append(path)
            size = path.stat().st_size / 1e6
            print(f"{path}  {size:.1f} MB  ngspice {header['seconds']:.1f} s", flush=True)
    total = time.monotonic() - begin
    if failed:
        print(f"{len(failed)} of {len(work)} tables failed", file=sys.stderr)
        return 1
    size = sum(path.stat().st_size for path in written) / 1e6
    grid = tables.GRID.axes()
    count = 1
    for values in grid.values():
        count *= len(values)
    print(f"{len(written)} tables, {count} points each, {size:.1f} MB, in {total:.0f} s")
    index.write_text(json.dumps(sorted(path.name for path in written), indent=1) + "\n")
    return 0


def command_lookup(arguments):
    table = lookup.load(arguments.device, arguments.corner, arguments.tables, arguments.limits)
    if arguments.gm_id is not None:
        vgs = table.vgs(arguments.l, arguments.vds, arguments.vsb, gm_id=arguments.gm_id)
        if "VGS" not in (name.upper() for name in arguments.figure):
            print(f"VGS = {vgs:.6g}")
    else:
        vgs = arguments.vgs
    for name in arguments.figure:
        print(f"{name.upper()} = {table.look_up(name, arguments.l, arguments.vds, arguments.vsb, vgs=vgs):.6g}")
    return 0


def command_plot(arguments):
    from bolvod import plot

    devices = arguments.device or list(kit.DEVICES)
    names = arguments.corner or [corner.name for corner in corners.read(arguments.limits)]
    library = lookup.Library(arguments.tables, arguments.limits)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in devices:
        for corner in names:
            path = plot.chart(library.table(device, corner), out, arguments.vds, arguments.vsb)
            print(path)
    return 0


def command_size(arguments):
    targets = spec.load(arguments.spec)
    hand = sizes.load(arguments.hand)
    directory = pathlib.Path(arguments.tables)
    library = lookup.Library(directory, arguments.limits)
    passives = resistors.load(directory / resistors.FILE_NAME)
    mismatch = pelgrom.load(directory / pelgrom.FILE_NAME)
    table, sizer, seconds = sizing.size(targets, hand, library, passives, mismatch, arguments.limits)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / sizes.FILE_NAME
    path.write_text(sizes.dumps(table))
    print(f"I_OUT {sizer.i_out * 1e3:.4f} mA at tt, {sizer.estimate * 1e3:.4f} mA at the headroom corner")
    for name in sizing.SIZED:
        size = table.devices[name]
        typical = size.predicted["tt"]
        print(f"{name:6} L {size.l:g} um  {size.count} fingers  ID {typical['id'] * 1e3:.4f} mA  "
              f"gm/ID {typical['gm'] / typical['id']:.2f}  VDSsat {typical['vdsat']:.3f} V")
    print(f"sigma of I_OUT / I_OUT {table.devices['xms'].sigma['iout']:.3%}")
    print(f"{path} sized in {seconds:.2f} s")
    return 0


def command_netlist(arguments):
    path, _ = netlist.write(arguments.sizes, arguments.template, arguments.out)
    print(f"{path}  from {arguments.sizes} and {arguments.template}")
    return 0


def command_adopt(arguments):
    changed = netlist.adopt(arguments.built, arguments.to, arguments.template)
    for path in changed:
        print(f"adopted {path}")
    if not changed:
        print(f"{arguments.to} already holds {arguments.built}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="bolvod", description="gm/ID and mismatch sizing on SKY130")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser(
        "tables", help="sweep every device at every locked and sizing corner into gm/ID tables",
        description="Reads the locked corners of the limits file and the headroom corner of the "
        "specification file, and writes OUT/DEVICE-CORNER.npz and OUT/index.json. The ngspice deck "
        "and log of each table stay in OUT/run/.",
    )
    build.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the corners")
    build.add_argument("--spec", default=str(spec.SPEC), help="specification file with the headroom corner")
    build.add_argument("--out", default=str(lookup.TABLES), help="folder of the tables")
    build.add_argument("--device", action="append", choices=list(kit.DEVICES), help="one device only")
    build.add_argument("--corner", action="append", help="one corner only")
    build.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: one a core)")
    build.set_defaults(run=command_tables)

    ask = commands.add_parser(
        "lookup", help="print figures of one device at one bias point",
        description="Reads TABLES/DEVICE-CORNER.npz and prints each figure at the bias point.",
    )
    ask.add_argument("device", choices=list(kit.DEVICES))
    ask.add_argument("corner")
    ask.add_argument("figure", nargs="+", help=", ".join(lookup.FIGURES))
    ask.add_argument("--l", type=float, required=True, help="length in um")
    ask.add_argument("--vds", type=float, required=True, help="drain-source voltage, a magnitude")
    ask.add_argument("--vsb", type=float, default=0.0, help="source-bulk voltage, a magnitude")
    bias = ask.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float, help="gate-source voltage, a magnitude")
    bias.add_argument("--gm-id", type=float, help="gm/ID in 1/V, solved for VGS")
    ask.add_argument("--tables", default=str(lookup.TABLES))
    ask.add_argument("--limits", default=str(corners.LIMITS))
    ask.set_defaults(run=command_lookup)

    draw = commands.add_parser(
        "plot", help="draw gm/ID charts of the tables",
        description="Reads the tables and writes OUT/DEVICE-CORNER.png with gm/ID against "
        "ID/W, gm/gds and fT for several lengths.",
    )
    draw.add_argument("--tables", default=str(lookup.TABLES))
    draw.add_argument("--limits", default=str(corners.LIMITS))
    draw.add_argument("--out", default="build/plots")
    draw.add_argument("--device", action="append", choices=list(kit.DEVICES))
    draw.add_argument("--corner", action="append")
    draw.add_argument("--vds", type=float, default=1.2)
    draw.add_argument("--vsb", type=float, default=0.0)
    draw.set_defaults(run=command_plot)

    sizer = commands.add_parser(
        "size", help="size the sink, the current sources and the switches from the specification",
        description="Reads the specification file, the gm/ID tables, the resistor table, the Pelgrom "
        "coefficients and the hand sizes of the committed size table, and writes OUT/sizes.json with "
        "the tool's sizes, their predictions and sigmas. Nothing is written when a target cannot be met.",
    )
    sizer.add_argument("--spec", default=str(spec.SPEC))
    sizer.add_argument("--hand", default=str(netlist.SIZES), help="size table with the hand sizes")
    sizer.add_argument("--tables", default=str(lookup.TABLES))
    sizer.add_argument("--limits", default=str(corners.LIMITS))
    sizer.add_argument("--out", default=str(netlist.BUILT))
    sizer.set_defaults(run=command_size)

    render = commands.add_parser(
        "netlist", help="render the netlist from a size table and a template",
        description="Reads the size table SIZES and the jinja2 template TEMPLATE and writes "
        "OUT/CELL.spice beside a copy of the size table, OUT/sizes.json. Nothing is written when "
        "the table or the template is refused.",
    )
    render.add_argument("--sizes", default=str(netlist.SIZES), help="size table (default: the committed one)")
    render.add_argument("--template", default=str(netlist.TEMPLATE))
    render.add_argument("--out", default=str(netlist.BUILT), help="folder of the rendered netlist")
    render.set_defaults(run=command_netlist)

    take = commands.add_parser(
        "adopt", help="copy a rendered netlist and its size table into the design",
        description="Reads BUILT/sizes.json and BUILT/CELL.spice, renders the table again with "
        "TEMPLATE, and copies both files into TO when the render equals BUILT/CELL.spice.",
    )
    take.add_argument("--built", default=str(netlist.BUILT), help="folder that make netlist wrote")
    take.add_argument("--to", default=str(netlist.ADOPTED), help="folder of the committed design")
    take.add_argument("--template", default=str(netlist.TEMPLATE))
    take.set_defaults(run=command_adopt)

    resistors.register(commands)
    pelgrom.register(commands)
    trust.register(commands)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (tables.TableError, kit.KitError, corners.CornerError, lookup.OutOfGrid, netlist.NetlistError,
            sizes.SizeError, trust.TrustError, KeyError, ValueError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"bolvod {arguments.command}: {message}", file=sys.stderr)
        return 1
