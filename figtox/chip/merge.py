import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from figtox.chip.seal import CELL as SEAL_CELL

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
PLATFORM = Path(os.environ.get("FLOW_HOME", "")) / "platforms/ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
KIT_LEFS = (PLATFORM / "lef/sg13g2_io.lef", PLATFORM / "lef/bondpad_70x70.lef")
KIT_LAYOUTS = (PLATFORM / "gds/sg13g2_io.gds", PLATFORM / "gds/bondpad_70x70.gds")
STRUCTURES = ("build/block/dds_frontend/6_final.gds", "build/block/ringosc/6_final.gds", "build/block/shiftreg/6_final.gds",
              "build/block/capture/6_final.gds", "build/block/enables/6_final.gds", "build/array/figtox_dac_array.gds")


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


def merge(def_path, lefs, layouts, seal, out):
    for path in (TECH_LEF, LAYER_MAP, def_path, seal, *lefs, *layouts):
        if not Path(path).is_file():
            raise MergeError(f"{path} is missing")

    # the kit's map puts DEF pins on the pin purpose and their names on the text purpose
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = 0.001
    config.paths_relative_to_cwd = True
    config.map_file = str(LAYER_MAP)
    config.lef_files = [str(TECH_LEF), *map(str, lefs)]
    config.read_lef_with_def = False
    config.macro_layout_files = [str(path) for path in layouts]
    config.macro_resolution_mode = 2

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_path} gives {len(tops)} top cells")
    top = tops[0]

    # a macro that KLayout could not resolve comes back as an empty cell
    for name in sorted(masters(def_path)):
        cell = layout.cell(name)
        if cell is None or cell.bbox().empty():
            raise MergeError(f"no layout among {', '.join(map(str, layouts))} replaced the LEF view of {name}")

    # the seal ring is an instance at the die's origin in the top cell
    rings = db.Layout()
    rings.read(str(seal))
    source = rings.cell(SEAL_CELL)
    if source is None:
        raise MergeError(f"{seal} has no cell {SEAL_CELL}")
    if source.bbox() != top.bbox():
        raise MergeError(f"the seal ring spans {source.bbox()}, but the chip spans {top.bbox()}")
    target = layout.create_cell(SEAL_CELL)
    target.copy_tree(source)
    top.insert(db.CellInstArray(target.cell_index(), db.Trans()))

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    layout.write(str(out), save)
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.chip.merge",
                                     description="Write the chip's GDS from its routed DEF, the structures' and the kit's layouts, and the seal ring.")
    parser.add_argument("--def", dest="def_path", type=Path, required=True, help="routed DEF, such as build/chip/6_final.def")
    parser.add_argument("--abstracts", type=Path, required=True, help="folder of the structures' abstract LEF")
    parser.add_argument("--seal", type=Path, required=True, help="seal ring from python -m figtox.chip.seal")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("layouts", nargs="*", type=Path, help="the structures' GDS, by default the routed blocks' and the array's")
    options = parser.parse_args(argv)
    lefs = [Path("lef/figtox_site.lef"), *KIT_LEFS, *sorted(options.abstracts.glob("figtox_*.lef"))]
    layouts = [*(options.layouts or map(Path, STRUCTURES)), *KIT_LAYOUTS]
    try:
        top = merge(options.def_path, lefs, layouts, options.seal, options.out)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out} with top cell {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
