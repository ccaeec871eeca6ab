# ----------------------------------------------------------------------
# cli.py    The axstil command
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from axstil import cdl, library, tech
from axstil import datasheet as datasheet_writer
from axstil import digest as input_digest
from axstil import lef as lef_writer
from axstil import levels as level_bench
from axstil import liberty as liberty_reader
from axstil import spice
from axstil.kitdrive import KitDriveError
from axstil.characterise.measure import MeasureError
from axstil.study.chain import ChainError
from axstil.study.crosscheck import CrossCheckError
from axstil.balance import BalanceError
from axstil.characterise.imbalance import ImbalanceError
from axstil.pcells.shapes import LayoutError
from axstil.tracks import TrackError

LIBRARY = library.names()


def schematic(name, folder="cells"):
    return Path(folder) / f"{name}.cdl"


def chosen(arguments):
    """The cells named, or every cell of the library, or every schematic of another folder."""
    if arguments.cells:
        return arguments.cells
    if Path(arguments.cdl) == Path("cells"):
        return LIBRARY
    names = sorted(path.stem for path in Path(arguments.cdl).glob("*.cdl"))
    if not names:
        raise ValueError(f"{arguments.cdl}: no schematics")
    return names


def command_gds(arguments):
    from axstil import cells
    for name in chosen(arguments):
        path = Path(arguments.out) / f"{name}.gds"
        source = schematic(name, arguments.cdl)
        path.unlink(missing_ok=True)
        try:
            layout = cells.build(name, source)
        except LayoutError as error:
            raise refusal(error, name, source, arguments) from None
        layout.write(path)
        print(f"gds  {path}")


def refusal(error, name, source, arguments):
    """Deletes every layout that includes the refused schematic and restates the refusal.

    Make may take the cells in any order and stops at the first refusal, so
    the layouts of the other cells built from the refused file go here too,
    or a later step would judge them as current.
    """
    found, text, instance = culprit(str(error), name, source)
    if found is None:
        # a refusal that names no subcircuit may come from any included file
        refused, where = cdl.includes(source), source
    else:
        refused, where = {found.source.resolve()}, Path(os.path.normpath(found.source))
    for path in sorted(Path(arguments.out).glob("*.gds")):
        if refused & cdl.includes(schematic(path.stem, arguments.cdl)):
            # under make -j the other cells of the file are refused at the same time
            path.unlink(missing_ok=True)
            print(f"gds  {path} removed", file=sys.stderr)
    drawn = f"cell {name}, instance {instance}" if instance else f"cell {name}"
    return LayoutError(f"{where}: {text} ({drawn})")


def culprit(message, name, source):
    """The subcircuit that a refusal opens with (CELL or CELL/INSTANCE), the rest, and the instance."""
    head, colon, text = message.partition(": ")
    steps = head.split("/")
    if not colon or steps[0] != name or len(steps) > 2:
        return None, message, None
    circuits = cdl.read(source)
    if len(steps) == 1:
        return circuits[name], text, None
    calls = [subckt for instance, subckt, _ in circuits[name].instances if instance == steps[1]]
    if not calls or calls[0] not in circuits:
        return None, message, None
    return circuits[calls[0]], text, steps[1]


def command_lef(arguments):
    from axstil import lef
    if arguments.sites:
        print(f"lef  {lef.write_sites(Path(arguments.out) / 'axstil_sites.lef')}")
        return
    for name in chosen(arguments):
        path = lef.write(Path(arguments.gds) / f"{name}.gds", schematic(name, arguments.cdl),
                         Path(arguments.out) / f"{name}.lef")
        print(f"lef  {path}")


def command_verilog(arguments):
    from axstil import verilog
    timing = None
    if not arguments.plain:
        timing = Path(arguments.liberty or liberty_reader.paths()[0])
        if not timing.is_file():
            raise liberty_reader.LibertyError(f"{timing}: Liberty not found, so no specify block can be "
                                              f"written (run make lib, or give --plain for logic only)")
    for name in arguments.cells or LIBRARY:
        path = verilog.write(name, schematic(name), Path(arguments.out) / f"{name}.v", liberty=timing)
        print(f"v    {path}")


def command_count(arguments):
    from axstil import count
    rows = [["cell", "style", "NMOS", "PMOS", "total", "paper"]]
    for info in library.CELLS:
        nmos, pmos = count.count(schematic(info.name), info.name)
        paper = count.paper(info)
        rows.append([info.name, info.style, nmos, pmos, nmos + pmos, "" if paper is None else paper])
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        cells = [str(row[0]).ljust(widths[0]), str(row[1]).ljust(widths[1])]
        cells += [str(entry).rjust(width) for entry, width in zip(row[2:], widths[2:])]
        print("  ".join(cells).rstrip())
    print("paper: full-adder totals of Table 1 in \"Comparison of Static Logic Styles "
          "for Low-Voltage Digital Design\", for comparison")


def command_datasheet(arguments):
    from axstil import datasheet, digest, liberty
    paths = arguments.liberty or liberty.paths()
    libraries = [liberty.read(path) for path in paths]
    inputs = digest.digest(digest.inputs())
    written = 0
    for name in arguments.cells or LIBRARY:
        if not any(name in each.cells for each in libraries):
            print(f"skip {name}: no cell in {' or '.join(str(path) for path in paths)}")
            continue
        path = datasheet.write(name, libraries, schematic(name), Path(arguments.lef) / f"{name}.lef",
                               inputs, arguments.out)
        print(f"rst  {path}")
        written += 1
    if not written:
        raise ValueError("no cell has a Liberty cell, so no datasheet was written")


def command_characterise(arguments):
    from axstil.characterise import __main__ as characterise
    characterise.run(arguments.cells or None, processes=arguments.processes)


def command_chain(arguments):
    from axstil.study import chain, crosscheck
    corner = spice.corners()[0]
    folder = Path("build/study/chain")
    styles = arguments.style or None
    if arguments.crosscheck and styles and "SCMOS" not in styles:
        raise ChainError("the cross-check times the SCMOS chain, so --style must name SCMOS")
    results = chain.simulate_all(corner, folder, arguments.extracted, styles)
    lines = [f"carry chain of four adders at {corner.name}, A high, B low, 20 fF on every output",
             f"{'style':<12}{'rising (ps)':>14}{'falling (ps)':>14}{'ripple (ps)':>14}"]
    for name, result in results.items():
        lines.append(f"{name:<12}{result.rising * 1e12:>14.1f}{result.falling * 1e12:>14.1f}{result.delay * 1e12:>14.1f}")
    if arguments.crosscheck:
        arguments.liberty = arguments.liberty or str(liberty_reader.paths()[0])
        rising, falling = crosscheck.opensta(arguments.liberty, folder / "opensta")
        lines.append(f"{'OpenSTA':<12}{rising * 1e12:>14.1f}{falling * 1e12:>14.1f}"
                     f"{max(rising, falling) * 1e12:>14.1f}   SCMOS chain, {arguments.liberty}")
    text = "\n".join(lines) + "\n"
    (folder / f"chain_{corner.name}.txt").write_text(text)
    print(text)
    if arguments.crosscheck:
        crosscheck.compare(results["SCMOS"], (rising, falling))
        print(f"crosscheck: SCMOS ripple delay agrees with OpenSTA within {crosscheck.LIMIT:.0%} on both edges")


def command_balance(arguments):
    from axstil import balance
    from axstil.characterise import imbalance
    corner = spice.corners()[0]
    found = balance.pairs(balance.extract(Path("build/block/balance")))
    ranges = {cell: tuple(imbalance.read(imbalance.path(cell, corner.name))["allowed"])
              for cell in sorted({pair.cell for pair in found})}
    bad, listed = balance.judge(found, ranges, balance.listed_rows())
    lines = [f"complementary output loads in the routed block, against the ranges of {corner.name}",
             f"{'instance':<16}{'output':<8}{'load (fF)':>11}{'complement (fF)':>17}{'ratio':>8}{'range':>14}  verdict"]
    for pair in found:
        low, high = ranges[pair.cell]
        verdict = "open (listed)" if pair in listed else "fail" if pair in bad else "pass"
        lines.append(f"{pair.instance:<16}{pair.output:<8}{pair.load * 1e3:>11.3f}{pair.complement_load * 1e3:>17.3f}"
                     f"{pair.ratio:>8.3f}{f'{low:g} to {high:g}':>14}  {verdict}")
    text = "\n".join(lines) + "\n"
    Path("build/block/balance.txt").write_text(text)
    print(text)
    if bad:
        raise ValueError(f"{len(bad)} complementary output pairs are loaded outside the range of their tables")


def command_levels(arguments):
    from axstil import levels
    if arguments.bench:
        for name in sorted(levels.GENERATED):
            levels.BENCHES[name].write_text(levels.bench(name))
            print(f"sp   {levels.BENCHES[name]}")
        return
    failed = []
    for name in arguments.cells or list(levels.BENCHES):
        results = levels.measure(name)
        text = f"{name}: output levels in percent of VDD, from {levels.BENCHES[name]}\n"
        text += levels.table(name, results) + "\n"
        path = Path("build/levels") / f"{name}.txt"
        path.write_text(text)
        print(text)
        for corner, found in results.items():
            try:
                levels.judge(found, f"{name} at {corner}")
            except levels.LevelError as error:
                failed.append(str(error))
    if failed:
        raise ValueError("; ".join(failed))


def command_standby(arguments):
    from axstil import digest, standby
    try:
        inputs = digest.digest(digest.inputs())
        if arguments.check:
            results = standby.load(standby.RESULTS, inputs)
            failures = standby.check(results)
            failures += [f"{path} is missing or stale (run axstil standby)" for path in standby.stale(results)]
        else:
            results = standby.simulate(inputs, arguments.processes)
            standby.save(results)
            failures = standby.check(results)
            standby.write_report(results)
            text = standby.listing(results)
            (standby.OUT / "standby.txt").write_text(text)
            print(text, end="")
    except standby.StandbyError as error:
        raise ValueError(str(error)) from None
    if failures:
        raise ValueError("; ".join(failures))
    print(f"standby: {len(results.units)} cells at {len(results.corners)} corners, picks, "
          f"{len(results.tails)} transient tails and the square law hold ({standby.RESULTS})")


def command_parking(arguments):
    from axstil import digest, parking
    try:
        inputs = digest.digest(digest.inputs())
        results = parking.load_standby(arguments.standby, inputs)
        found = parking.run(results, arguments.lib, width=arguments.width)
        path = parking.save(results, found, Path(arguments.out) / parking.RESULTS.name, arguments.width)
    except parking.ParkingError as error:
        raise ValueError(str(error)) from None
    text = parking.listing(results, found, arguments.width)
    (path.parent / "parking.txt").write_text(text)
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(parking.rst_text(results, found, arguments.width) + "\n")
    print(text, end="")
    print(f"parking: {len(found['picks'][results.corners[0]['name']])} cells and "
          f"{len(found['adders'][results.corners[0]['name']])} adders at {len(results.corners)} corners ({path})")


def command_montecarlo(arguments):
    import time
    from axstil import montecarlo
    start = time.monotonic()
    try:
        if arguments.check:
            samples, compared, failures = montecarlo.check(arguments.out, arguments.processes)
        else:
            samples, failures = montecarlo.run(arguments.samples, arguments.processes, arguments.out)
            print(montecarlo.listing(samples), end="")
    except montecarlo.MonteCarloError as error:
        raise ValueError(str(error)) from None
    if failures:
        raise ValueError("; ".join(failures))
    if arguments.check:
        print(f"montecarlo: inputs {samples.inputs} are current, {compared} rows of samples 0 to "
              f"{montecarlo.CHECKED} reproduced ({time.monotonic() - start:.1f} s)")
    else:
        print(f"montecarlo: {samples.samples} samples of {len(samples.found)} sets written to {arguments.out} "
              f"({time.monotonic() - start:.1f} s)")


def command_corners(arguments):
    for name in spice.corner_names():
        print(name)


def command_study(arguments):
    from axstil.study import report, routed, run, svg, sweep
    try:
        if arguments.report:
            data = run.load(arguments.results)
        else:
            inputs = input_digest.digest(run.inputs(arguments.extracted))
            study = run.Study(run.OUT, arguments.extracted, processes=arguments.processes).run()
            data = run.save(study, inputs, arguments.results)
        evaluation = report.evaluate(data, arguments.liberty or str(liberty_reader.paths()[0]),
                                     extracted=arguments.extracted)
        written = report.write(evaluation, arguments.out)
    except (run.StudyError, sweep.SweepError, routed.RoutedError, svg.PlotError) as error:
        raise ValueError(str(error)) from None
    lines = [f"{'style':<12}{'ripple (ps)':>13}{'routed (ps)':>13}{'level floor':>15}{'speed floor':>15}"
             f"{'lowest PDP (fJ)':>17}{'at (V)':>8}"]
    for name, style in evaluation.styles.items():
        top = [point for point in evaluation.points[name] if point.vdd == sweep.TOP][0]
        wired = evaluation.routed[name]
        best = min(evaluation.points[name], key=lambda point: point.pdp)
        routed_delay = "missing" if wired.missing else f"{wired.delay * 1e12:.1f}"
        lines.append(f"{name:<12}{top.delay * 1e12:>13.1f}{routed_delay:>13}"
                     f"{report.floor_text(style.level_floor)[0]:>15}{report.floor_text(style.speed_floor)[0]:>15}"
                     f"{best.pdp * 1e15:>17.4g}{best.vdd:>8.2f}")
    lines += [f"{check.name}: {'fail' if check.failure else 'pass'}"
              + ("" if check.error is None else f" ({check.error:+.2%}, limit {check.limit:.0%})")
              for check in evaluation.checks]
    lines += [f"routed {name} chain missing: {wired.missing}" for name, wired in evaluation.routed.items()
              if wired.missing]
    text = "\n".join(lines) + "\n"
    run.OUT.mkdir(parents=True, exist_ok=True)
    (run.OUT / "study.txt").write_text(text)
    print(text, end="")
    print(f"report: {' '.join(str(path) for path in written)}")
    if evaluation.failures:
        raise ValueError("; ".join(evaluation.failures))


def command_kitdrive(arguments):
    from axstil import kitdrive
    settings = kitdrive.setup(arguments.cell, arguments.corner, arguments.folder)
    liberty = Path(arguments.liberty) if arguments.liberty else kitdrive.liberty_path(settings.corner.name)
    lines, figures = [], {}
    benches = [("error_pct", arguments.cell)] + ([("control_error_pct", kitdrive.CONTROL)] if arguments.control else [])
    for role, cell in benches:
        arcs, seconds = kitdrive.bench(cell, settings, settings.folder / cell, liberty)
        lines += [f"{cell} at {settings.corner.name}, driven by two {kitdrive.INVERTER} "
                  f"(ngspice {seconds:.1f} s, {liberty})", kitdrive.table(arcs), ""]
        figures[role] = kitdrive.worst(arcs)
    text = "\n".join(lines)
    (settings.folder / "kitdrive.txt").write_text(text)
    print(text, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def command_tracks(arguments):
    from axstil import tracks
    paths = [Path(arguments.lef) / f"{name}.lef" for name in arguments.cells or LIBRARY]
    print(tracks.table(paths))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="axstil", description="Axstil cell library for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    gds = commands.add_parser("gds", help="draw cell layouts")
    gds.add_argument("cells", nargs="*")
    gds.add_argument("--cdl", default="cells", help="folder of the schematics")
    gds.add_argument("--out", default="build/gds")
    gds.set_defaults(run=command_gds)

    lef = commands.add_parser("lef", help="write LEF abstracts from the layouts")
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--cdl", default="cells", help="folder of the schematics")
    lef.add_argument("--gds", default="build/gds")
    lef.add_argument("--out", default="build/lef")
    lef.add_argument("--sites", action="store_true", help="write the site LEF only")
    lef.set_defaults(run=command_lef)

    verilog = commands.add_parser("verilog", help="write behavioural Verilog with specify delays")
    verilog.add_argument("cells", nargs="*")
    verilog.add_argument("--out", default="build/verilog")
    verilog.add_argument("--liberty", help="Liberty of the specify delays (default: the typical corner's)")
    verilog.add_argument("--plain", action="store_true", help="logic only, without a specify block")
    verilog.set_defaults(run=command_verilog)

    count = commands.add_parser("count", help="transistor counts of every cell")
    count.set_defaults(run=command_count)

    datasheet = commands.add_parser("datasheet", help="write reStructuredText datasheets")
    datasheet.add_argument("cells", nargs="*")
    datasheet.add_argument("--liberty", action="append", help="Liberty of one corner, once per corner")
    datasheet.add_argument("--lef", default="lef")
    datasheet.add_argument("--out", default=str(datasheet_writer.OUT))
    datasheet.set_defaults(run=command_datasheet)

    characterise = commands.add_parser("characterise", help="Liberty from ngspice runs on extracted netlists")
    characterise.add_argument("cells", nargs="*")
    characterise.add_argument("--processes", type=int, default=None, help="pool width (default: nproc)")
    characterise.set_defaults(run=command_characterise)

    chain = commands.add_parser("chain", help="carry-chain ripple delays at the typical corner")
    chain.add_argument("--crosscheck", action="store_true", help="compare the SCMOS chain with OpenSTA")
    chain.add_argument("--extracted", default="build/extracted")
    chain.add_argument("--liberty", help="Liberty of the cross-check (default: the typical corner's)")
    chain.add_argument("--style", action="append", help="a style to run (default: every style)")
    chain.set_defaults(run=command_chain)

    balance = commands.add_parser("balance", help="complementary output loads in the routed block")
    balance.set_defaults(run=command_balance)

    levels = commands.add_parser("levels", help="DC output levels of ratioed cells at both corners")
    levels.add_argument("cells", nargs="*")
    levels.add_argument("--bench", action="store_true", help="write the generated level benches")
    levels.set_defaults(run=command_levels)

    corners = commands.add_parser("corners", help="names of the sign-off corners, the typical corner first")
    corners.set_defaults(run=command_corners)

    standby = commands.add_parser("standby", help="standby current of every cell and input state at both corners")
    standby.add_argument("--check", action="store_true", help="judge the stored results again, without ngspice")
    standby.add_argument("--processes", type=int, default=None, help="pool width (default: nproc)")
    standby.set_defaults(run=command_standby)

    parking = commands.add_parser("parking", help="parking states, adder parking vectors and break-even times")
    parking.add_argument("--standby", default="build/standby/standby.json", help="figures of axstil standby")
    parking.add_argument("--lib", default="build/lib", help="folder of the library's Liberty files")
    parking.add_argument("--out", default="build/parking")
    parking.add_argument("--width", type=int, default=16, help="adder width in bits")
    parking.add_argument("--report", default="build/doc/report/parking.rst", help="section of the study report")
    parking.set_defaults(run=command_parking)

    montecarlo = commands.add_parser("montecarlo", help="Monte Carlo spread of the adders' standby current")
    montecarlo.add_argument("--samples", type=int, default=200, help="samples per set and style, at least 200")
    montecarlo.add_argument("--check", action="store_true",
                            help="check the committed samples' inputs and run their first samples again")
    montecarlo.add_argument("--out", default="doc/montecarlo", help="folder of the samples, report and plots")
    montecarlo.add_argument("--processes", type=int, default=None, help="pool width (default: nproc)")
    montecarlo.set_defaults(run=command_montecarlo)

    study = commands.add_parser("study", help="supply sweep of the carry chains, floors, routed delays and report")
    study.add_argument("--report", action="store_true", help="judge and write the report from stored results only")
    study.add_argument("--results", default="build/study/results.json")
    study.add_argument("--out", default="build/doc/report", help="folder of the report")
    study.add_argument("--extracted", default="build/extracted")
    study.add_argument("--liberty", help="Liberty of the OpenSTA power check (default: the typical corner's)")
    study.add_argument("--processes", type=int, default=None, help="pool width (default: nproc)")
    study.set_defaults(run=command_study)

    kitdrive = commands.add_parser("kitdrive", help="paths driven by kit inverters, OpenSTA against ngspice")
    kitdrive.add_argument("cell")
    kitdrive.add_argument("--corner", help="sign-off corner (default: SIGNOFF_CORNER, else the typical corner)")
    kitdrive.add_argument("--folder", help="run folder (default: SIGNOFF_DIR, else build/kitdrive/CELL/CORNER)")
    kitdrive.add_argument("--liberty", help="Liberty of the cell (default: the committed one of the corner)")
    kitdrive.add_argument("--control", action="store_true", help=f"also run the control cell")
    kitdrive.set_defaults(run=command_kitdrive)

    tracks = commands.add_parser("tracks", help="platform Metal2 and Metal3 tracks that each cell closes")
    tracks.add_argument("cells", nargs="*")
    tracks.add_argument("--lef", default="lef")
    tracks.set_defaults(run=command_tracks)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (TrackError, tech.TechError, cdl.CdlError, LayoutError, lef_writer.LefError, level_bench.LevelError, spice.SpiceError, MeasureError, ChainError, CrossCheckError, BalanceError, ImbalanceError,
            liberty_reader.LibertyError, input_digest.DigestError, datasheet_writer.DatasheetError, KitDriveError,
            OSError, ValueError, KeyError) as error:
        print(f"axstil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
