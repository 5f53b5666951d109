import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from . import BuildError, project_root
from . import catalogue
from .flow import lef, magic
from .cells import ALL, GENERATORS

# LEF of the strip-only template cells, kept apart from the library's views
TEMPLATE_LEF = "build/template/lef"


def build_layout(names: list[str], jobs: int) -> None:
    root = project_root()
    unknown = [name for name in names if name not in ALL]
    if unknown:
        raise BuildError(f"no generator for {', '.join(unknown)}; known: {', '.join(sorted(ALL))}")

    # Generators check their parameters before any file is written.
    layouts = {name: ALL[name]() for name in names}
    for cell in layouts.values():
        magic.write_tcl(cell, root)

    start = time.monotonic()
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(magic.run_tcl, name, root): name for name in names}
        for future in as_completed(futures):
            name = futures[future]
            future.result()
            if name in GENERATORS:
                lef_class = catalogue.entry(name, root).get("lef_class", "CORE")
                lef.finish_file(name, layouts[name].sites, lef_class, root)
            else:
                lef.finish_file(name, layouts[name].sites, "CORE", root, TEMPLATE_LEF)
            done += 1
            print(f"layout {done}/{len(names)} {name} ({layouts[name].sites} sites)", flush=True)
    for folder in ("build/lef", TEMPLATE_LEF):
        (root / folder).mkdir(parents=True, exist_ok=True)
        (root / folder / "ek_site.lef").write_text(lef.site_lef())
    (root / "build/lef/ek_tracks.tcl").write_text(lef.tracks_tcl())
    print(f"layout: {len(names)} cells in {time.monotonic() - start:.1f} s", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="emberkeep")
    sub = parser.add_subparsers(dest="command", required=True)
    layout = sub.add_parser("layout", help="generate Tcl, draw with Magic, finish LEF")
    layout.add_argument("cells", nargs="*", help="default: every row cell and template test cell")
    layout.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", os.cpu_count() or 1)))
    args = parser.parse_args(argv)
    try:
        if args.command == "layout":
            build_layout(args.cells or list(ALL), max(1, args.jobs))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
