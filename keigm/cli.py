import argparse
import shlex
import subprocess
import sys
from pathlib import Path

from . import kit, netlist


def _netlist(arguments):
    target = netlist.write(arguments.sizes, arguments.out)
    print(f"wrote {target}")


def _layout(arguments):
    from . import layout, verify
    from .layout.geometry import UNIT_UM
    if not arguments.draw_only:
        # the benches that follow must be possible before Magic runs
        try:
            benches = verify.commands(arguments.config, arguments.build_dir, arguments.corners, arguments.mc,
                                      arguments.seed, need_layout=False)
        except verify.VerifyError as error:
            print(f"keigm layout: {error}", file=sys.stderr)
            return 2
    plan, files = layout.build(arguments.build_dir)
    width, height = plan.size.width * UNIT_UM, plan.size.height * UNIT_UM
    print(f"keigm layout: {len(plan.footprints)} devices, {width:.2f} x {height:.2f} um")
    for kind, path in files.items():
        print(f"  {kind}: {path}")
    if arguments.draw_only:
        return 0

    # DRC, LVS and extraction, then the benches on the extraction; signoff judges, keigm shows
    command = ["signoff", "run", str(arguments.config), "--only", "drc,lvs,pex"]
    print(f"== {' '.join(command)}", flush=True)
    status = subprocess.run(command).returncode
    if status:
        print(f"keigm layout: signoff run exited {status}", flush=True)
        return 128 - status if status < 0 else status
    return verify.run(benches)


def _views(arguments):
    from . import views
    from .checks import model_match
    from .views import datasheet
    out = Path(arguments.out) if arguments.out else Path(arguments.build_dir) / "views"
    files = views.build(arguments.build_dir, out)
    for kind, path in files.items():
        print(f"  {kind}: {path}", flush=True)

    # the model against the transistors, with the parameters just measured
    print("== model against the transistor netlist", flush=True)
    status = model_match.main(["--netlist", str(Path(arguments.build_dir) / "gmc_cell.spice"),
                               "--params", str(files["parameters"]), "--osdi", str(files["osdi"])])
    if arguments.no_datasheet:
        return status
    sheet = datasheet.write(arguments.run, arguments.datasheet_out,
                            netlist=Path(arguments.run) / "netlists/gmc_cell.spice",
                            model_notes=views.SOURCE / "gmc_cell_model_notes.md")
    print(f"  datasheet: {sheet}")
    return status


def _char(arguments):
    from . import char
    devices = []
    for item in arguments.device:
        devices += [name.strip() for name in item.split(",") if name.strip()]
    l_specs, w_specs = {}, {}
    for device in devices:
        if device == char.PASSIVES:
            continue
        name = char.short_name(device)
        if arguments.from_netlist:
            if arguments.L or arguments.W:
                raise char.CharError("--from-netlist takes the lengths and widths from the netlist; drop --L and --W")
            l_specs[name], w_specs[name] = char.sizes_in_netlist(arguments.from_netlist, name)
        else:
            l_specs[name] = arguments.L or char.DEFAULT_L[name]
            w_specs[name] = arguments.W or char.DEFAULT_W[name]
    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()] if arguments.corners else None
    written = char.characterise(devices, corners, l_specs, w_specs, vdd=arguments.vdd, out_dir=arguments.out,
                                workers=arguments.workers, plots=not arguments.no_plots)
    for path in written:
        print(f"wrote {path}")


def _hand(arguments):
    from . import handmodel
    corners = kit.corners()
    names = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    path = Path(arguments.build_dir) / "gmc_cell.spice"
    if not path.is_file():
        raise netlist.SizesError(f"{path} is missing; run make netlist first")
    text = path.read_text()
    missed = 0
    for name in names:
        if name not in corners:
            raise kit.KitError(f"corner '{name}' is not a locked corner ({', '.join(corners)})")
        tables = handmodel.Tables(corners[name], arguments.tables)
        result = handmodel.folded_cascode(tables, text)
        print(handmodel.report(result))
        loop = handmodel.cmfb_loop(tables, text, arguments.load * 1e-12, operating_point=result)
        print(handmodel.cmfb_report(loop))
        missed += len(result.violations())
    return 1 if missed and arguments.check else 0


def _size(arguments):
    from . import sizing, spec
    spec_data = spec.load(arguments.spec)
    for option, value in (("topology", arguments.topology), ("cmfb", arguments.cmfb)):
        if getattr(spec_data, option) != value:
            raise spec.SpecError(f"{arguments.spec} names {option} '{getattr(spec_data, option)}', not '{value}'")
    if arguments.trials < 0:
        raise sizing.SizingError(f"--trials must be 0 or more, not {arguments.trials}")
    if arguments.check:
        if arguments.trials != 0:
            raise sizing.SizingError("--check runs the seed alone; give --trials 0")
        return 0 if sizing.check(spec_data, arguments.check, arguments.out, arguments.tables) else 1
    workers = arguments.workers or sizing.spice.default_workers()
    line = shlex.join(arguments.argv)
    outcome = sizing.size(spec_data, arguments.sampler, arguments.trials, arguments.seed, workers, arguments.out,
                          line, arguments.tables, arguments.backend, arguments.candidates,
                          arguments.in_place or None)
    print(f"wrote {Path(arguments.out) / 'report.md'}")
    if outcome.adopted:
        print(f"trial {outcome.adopted.number} is adoptable: {Path(arguments.out) / 'sizes.toml'}")
        return 0
    print("no candidate was adoptable; see the report")
    return 1


def _verify(arguments):
    from . import verify
    try:
        commands = verify.commands(arguments.config, arguments.build_dir, arguments.corners, arguments.mc,
                                   arguments.seed, arguments.schematic, arguments.out)
    except verify.VerifyError as error:
        print(f"keigm verify: {error}", file=sys.stderr)
        return 2
    return verify.run(commands)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="keigm", description="gm/ID sizing, layout and sign-off of gmc_cell")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render the cell netlist from adopted sizes")
    command.add_argument("sizes", nargs="?", default="design/gmc_cell/sizes.toml")
    command.add_argument("--out", default="build/gmc_cell")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="write the Magic layout of a built cell, then run DRC, LVS and "
                                                 "extraction through signoff and keigm verify on the extraction")
    command.add_argument("build_dir", nargs="?", default="build/gmc_cell")
    command.add_argument("--draw-only", action="store_true", help="stop after the GDS (make all)")
    command.add_argument("--config", default="signoff/gmc_cell.toml")
    command.add_argument("--corners", default="tt", help="corners of the verify step (default tt)")
    command.add_argument("--mc", type=int, default=0, help="mismatch samples of the verify step (default 0)")
    command.add_argument("--seed", type=int, default=3)
    command.set_defaults(run=_layout)

    command = commands.add_parser("char", help="sweep devices in ngspice and write gm/ID tables per locked corner")
    command.add_argument("--device", action="append", required=True,
                         help="kit device name, repeatable or comma-separated; 'passives' fits the resistors and MiM")
    command.add_argument("--L", help="lengths in um: A:B for a geometric grid, or a,b,c")
    command.add_argument("--W", help="finger widths in um: A:B for the kit's bin grid inside it, or a,b,c")
    command.add_argument("--from-netlist", help="take the lengths and finger widths of each device from this netlist")
    command.add_argument("--vdd", type=float, default=1.2, help="sweep Vgs and Vds up to this supply (V)")
    command.add_argument("--corners", help="comma-separated locked corners; default every locked corner")
    command.add_argument("--out", default="build/char")
    command.add_argument("--workers", type=int, help="parallel ngspice runs; default one per core")
    command.add_argument("--no-plots", action="store_true")
    command.set_defaults(run=_char)

    command = commands.add_parser("hand", help="hand model of a built gmc_cell from the char tables")
    command.add_argument("build_dir", nargs="?", default="build/gmc_cell")
    command.add_argument("--corners", default="tt,ss_cold,ff_hot")
    command.add_argument("--tables", default="build/char")
    command.add_argument("--load", type=float, default=1.0, help="load of each output in pF, for the CMFB loop")
    command.add_argument("--check", action="store_true", help="exit 1 when a headroom constraint is missed")
    command.set_defaults(run=_hand)

    command = commands.add_parser("size", help="seeded Optuna or pymoo search of gmc_cell sizes over corners")
    command.add_argument("spec", help="sizing specification, such as specs/gmc_cell.toml")
    command.add_argument("--topology", default="folded-cascode", choices=["folded-cascode"])
    command.add_argument("--cmfb", default="diff-pair", choices=["diff-pair"])
    command.add_argument("--sampler", default="tpe", choices=["tpe", "nsga2", "pymoo-nsga2", "random"])
    command.add_argument("--trials", type=int, default=200, help="trials after the seed; 0 runs the seed alone")
    command.add_argument("--seed", type=int, default=7)
    command.add_argument("--workers", type=int, help="trials at a time; default one per core")
    command.add_argument("--backend", default="session", choices=["session", "batch"],
                         help="persistent ngspice sessions, or one batch run per bench")
    command.add_argument("--candidates", type=int, default=5, help="Pareto candidates tried on mismatch")
    command.add_argument("--in-place", default="design/gmc_cell/sizes.toml",
                         help="sizes the winner must beat; empty for none")
    command.add_argument("--check", metavar="ROW", help="simulate the seed at tt and fail if ROW is missed")
    command.add_argument("--tables", default="build/char")
    command.add_argument("--out", default="build/gmc_cell")
    command.set_defaults(run=_size, argv=None)

    command = commands.add_parser(
        "verify", help="run every bench of the configuration through signoff sim, which judges the rows",
        description="Runs signoff sim on every [[bench]] of the configuration, one bench after another, and shows "
                    "signoff's output as it comes. Every bench runs even after one fails; the exit status is the "
                    "first non-zero status of signoff sim, or 0. The extracted netlist is simulated, so the layout "
                    "must exist unless --schematic is given. A corner outside the lock, a missing build folder, "
                    "configuration or signoff, or a wrong --mc stops it with status 2 before any simulation.")
    command.add_argument("build_dir", nargs="?", default="build/gmc_cell",
                         help="the folder of the built cell, as the configuration's [[cell]] names it")
    command.add_argument("--corners", help="comma-separated locked corners; default each row's own")
    command.add_argument("--mc", type=int, help="mismatch samples for the rows that have any, 0 to leave those rows "
                                                "out; default each row's own")
    command.add_argument("--seed", type=int, help="draw of mismatch samples; default signoff's fixed draw")
    command.add_argument("--schematic", action="store_true", help="simulate the schematic even where there is a layout")
    command.add_argument("--config", default="signoff/gmc_cell.toml")
    command.add_argument("--out", help="signoff's logs in one subfolder per bench; default signoff's own "
                                       "build/signoff/NAME.sim.BENCH")
    command.set_defaults(run=_verify)

    command = commands.add_parser(
        "views", help="xschem symbol and testbench, LEF, Verilog-A model parameters and OSDI, model check, datasheet",
        description="Writes the views of a built cell into OUT (default BUILD_DIR/views): the xschem symbol and its "
                    "testbench, held to the netlist's port order through xschem's netlist; the LEF by Magic; the "
                    "Verilog-A model's parameters measured on the transistor netlist and the model compiled by "
                    "OpenVAF. It then compares the model with the transistors and writes the datasheet from a "
                    "finished signoff run. The exit status is that of the model comparison.")
    command.add_argument("build_dir", nargs="?", default="build/gmc_cell")
    command.add_argument("--out", help="folder of the built views (default BUILD_DIR/views)")
    command.add_argument("--run", default="build/signoff/gmc_cell", help="the signoff run of the datasheet")
    command.add_argument("--datasheet-out", default="views", help="folder of the datasheet and its plots")
    command.add_argument("--no-datasheet", action="store_true", help="stop after the model comparison")
    command.set_defaults(run=_views)

    arguments = parser.parse_args(argv)
    from .layout.geometry import LayoutError
    from .char import CharError
    from .handmodel import HandModelError
    from .lookup import TableError
    from .spice import SpiceError
    from .spec import SpecError
    from .sizing import SizingError
    from .topology.folded_cascode import DesignError
    from .views import ViewsError
    from .views.datasheet import DatasheetError
    from .views.model import ModelError
    from .views.symbol import ViewError
    if arguments.command == "size":
        arguments.argv = ["keigm", *(sys.argv[1:] if argv is None else argv)]
    try:
        return arguments.run(arguments) or 0
    except (kit.KitError, netlist.SizesError, LayoutError, CharError, HandModelError, TableError,
            SpiceError, SpecError, SizingError, DesignError, ViewsError, ViewError, ModelError,
            DatasheetError) as error:
        print(f"keigm {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
