import argparse
import multiprocessing
import os
import sys
import tomllib
from pathlib import Path

from . import deck, liberty, model, run

COMMAND = "python3 -m char (make lib)"


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m char")
    parser.add_argument("--cells", default="char/cells.toml")
    parser.add_argument("--config", default="signoff/windo.toml")
    parser.add_argument("--limits", default="signoff/windo.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--kit-lef", default="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--kit-out", default="build/kit")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--only", nargs="*", help="cells to characterise, by name")
    return parser.parse_args(argv)


def corners(limits):
    try:
        found = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise model.CellError(f"cannot read {limits}: {error}") from None
    if not found:
        raise model.CellError(f"{limits} holds no [[corner]]")
    return found


def library_cells(config):
    try:
        return tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise model.CellError(f"cannot read the library's cells from {config}: {error}") from None


def cost(cell, netlist):
    """Slot events of the cell's runs times its transistors, a fixed guess at its share of the time."""
    capacity, runs = deck.best_packing(model.groups_of(cell))
    return capacity * sum(run.events for run in runs) * deck.transistors(netlist)


def job(numbered):
    index, (cell, corner, netlist, pdk, folder) = numbered
    return index, run.characterise(cell, corner, netlist, pdk, folder)


def main(argv=None):
    options = arguments(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("char: PDK_ROOT is not set")
    pdk = Path(pdk_root) / "sky130A"
    out = Path(options.out)
    table = model.read_cells(options.cells)
    built = set(library_cells(options.config))
    legal = model.legal_rules(options.config)
    corner_list = corners(options.limits)
    names = [name for name in table if name in built or table[name].get("kit")]
    unknown = [name for name in table if name not in built and not table[name].get("kit")]
    if unknown:
        sys.exit(f"char: {options.cells} names {unknown[0]}, which is neither in the library of {options.config} nor a kit cell")
    if options.only:
        missing = [name for name in options.only if name not in table]
        if missing:
            sys.exit(f"char: {missing[0]} is not in {options.cells}")
        names = [name for name in names if name in options.only]

    # stale libraries go first, so a failed run leaves none behind
    folders = {False: out, True: Path(options.kit_out)}
    libraries = {(kit, corner["name"]): folders[kit] / f"{'kit' if kit else 'windo'}__{liberty.corner_name(corner)}.lib"
                 for kit in (False, True) for corner in corner_list}
    for path in libraries.values():
        path.unlink(missing_ok=True)

    cells, tasks = {}, []
    try:
        for name in names:
            netlist = Path(options.extracted) / f"{name}.spice"
            cells[name] = model.make_cell(name, table[name], netlist, legal.get(name, "1"))
        for corner in corner_list:
            for name in names:
                netlist = (Path(options.extracted) / f"{name}.spice").resolve()
                folder = (Path(options.runs) / corner["name"] / name).resolve()
                tasks.append((cells[name], corner, str(netlist), str(pdk), str(folder)))
        # the longest runs start first, so the last to finish is a short one
        costs = {name: cost(cell, Path(options.extracted) / f"{name}.spice") for name, cell in cells.items()}
        tasks.sort(key=lambda task: -costs[task[0].name])
        areas = {}
        for name, cell in cells.items():
            lef = os.path.expandvars(options.kit_lef) if cell.kit else Path(options.lef) / f"{name}.lef"
            areas[name] = liberty.lef_area(lef, name)
    except (model.CellError, liberty.LibertyError) as error:
        sys.exit(f"char: {error}")

    print(f"char: {len(tasks)} runs of {len(names)} cells at {len(corner_list)} corners, {options.jobs} at once", flush=True)
    # results are kept by task, so the libraries do not depend on which run ends first
    done = {}
    with multiprocessing.Pool(max(1, min(options.jobs, len(tasks)))) as pool:
        try:
            for index, result in pool.imap_unordered(job, list(enumerate(tasks)), chunksize=1):
                done[index] = result
        except (run.RunError, model.CellError) as error:
            pool.terminate()
            sys.exit(f"char: {error}; no Liberty was written")
    results = [done[index] for index in range(len(tasks))]

    for kit in (False, True):
        for corner in corner_list:
            done = {task[0].name: result for task, result in zip(tasks, results) if task[1] is corner}
            chosen = [(cells[name], done[name], areas[name]) for name in names if cells[name].kit == kit]
            if not chosen:
                continue
            path = libraries[kit, corner["name"]]
            path.parent.mkdir(parents=True, exist_ok=True)
            name = path.stem
            path.write_text(liberty.library_text(name, corner, chosen, COMMAND))
            print(f"char: wrote {path}")


if __name__ == "__main__":
    main()
