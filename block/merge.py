import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"


class MergeError(Exception):
    pass


def masters(def_path):
    """The cells that the DEF's COMPONENTS section places."""
    found, inside = set(), False
    for line in Path(def_path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            break
        elif inside and words[:1] == ["-"] and len(words) > 2:
            found.add(words[2])
    return found


def merge(def_path, lefs, gds, out):
    for path in (TECH_LEF, LAYER_MAP, def_path, *lefs):
        if not Path(path).is_file():
            raise MergeError(f"{path} is missing")
    used = masters(def_path)
    layouts = {name: Path(gds) / f"{name}.gds" for name in sorted(used)}
    missing = [str(path) for path in layouts.values() if not path.is_file()]
    if missing:
        raise MergeError(f"no layout for {', '.join(missing)}; run make gds")

    # the kit's map puts DEF pins on the pin purpose and their names on the text purpose
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = 0.001
    config.paths_relative_to_cwd = True
    config.map_file = str(LAYER_MAP)
    config.lef_files = [str(TECH_LEF), *map(str, lefs)]
    config.read_lef_with_def = False
    config.macro_layout_files = [str(path) for path in layouts.values()]
    config.macro_resolution_mode = 2

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_path} gives {len(tops)} top cells")
    top = tops[0]

    # a macro that KLayout could not resolve comes back as an empty cell
    for name in used:
        cell = layout.cell(name)
        if cell is None or cell.bbox().empty():
            raise MergeError(f"{layouts[name]} did not replace the LEF view of {name}")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    layout.write(str(out), save)
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/merge.py", description="Write the routed block's GDS with the cells' own layouts.")
    parser.add_argument("--def", dest="def_path", type=Path, required=True, help="routed DEF, such as build/block/dds_frontend/6_final.def")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the cells' GDS")
    parser.add_argument("--out", type=Path, required=True, help="routed GDS to write")
    parser.add_argument("lefs", nargs="*", type=Path, help="site and cell LEF, by default lef/figtox_*.lef")
    options = parser.parse_args(argv)
    lefs = options.lefs or sorted(Path("lef").glob("figtox_*.lef"), key=lambda path: path.name != "figtox_site.lef")
    try:
        top = merge(options.def_path, lefs, options.gds, options.out)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out} with top cell {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
