import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from figtox.array.weights import SOURCE, SWITCH, WEIGHTS
from figtox.characterise.corners import corners

KIT = "ihp-sg13g2"
DEVICE = "sg13g2_hv_nmos"
MODELS = Path(KIT, "libs.tech/ngspice/models")
LIMITS = Path("signoff/dac_array.limits.toml")
WORK = Path("build/pelgrom")

UNIT_AMPS = 10e-6
OUTPUT_VOLTS = 1.65
MARGIN = 0.86

# unit sizes of the study, w and l in um
CANDIDATES = ((0.5, 2.0), (1.0, 2.0), (0.7, 2.8), (1.0, 4.0), (1.4, 5.6), (2.0, 8.0))

# the instance lines of the kit's mismatch model that the estimate follows
FORMS = {
    "delvto": r"delvto='agauss\(0, *{device}_delvto_mm/sqrt\(m\*l\*w\*1e12\), *\(mm_ok != 1 \? 0 : 1\)\)'",
    "factuo": r"factuo='agauss\(1, *{device}_factuo_mm/sqrt\(m\*l\*w\*1e12\), *\(mm_ok != 1 \? 0 : 1\)\)'",
    "dw": r"w='agauss\(w, *{device}_dw_mm, *\(mm_ok != 1 \? 0 : 1\)\)'",
    "dl": r"l='agauss\(l, *{device}_dl_mm, *\(mm_ok != 1 \? 0 : 1\)\)'",
}

ERRORS = re.compile(r"^\s*error\b|\berror:|aborted|no convergence|singular matrix|could not find|"
                    r"unknown (model|subckt|device)|no such vector|cannot open|can't open|unable to open", re.I)


class PelgromError(Exception):
    pass


def kit_models(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise PelgromError("PDK_ROOT is not set")
    return Path(root) / MODELS


def read_mismatch(folder, device=DEVICE):
    """{delvto: V um, factuo: um, dw: m, dl: m} of the device, from the kit's mismatch parameters, after
    checking that its model applies them in the form that unit_sigma assumes."""
    folder = Path(folder)
    values, found = {}, {}
    for name in ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib"):
        if not (folder / name).exists():
            raise PelgromError(f"the kit has no {folder / name}")
    text = (folder / "sg13g2_moshv_mismatch.lib").read_text(errors="replace")
    for key in FORMS:
        match = re.search(rf"(?im)^\.param\s+{device}_{key}_mm\s*=\s*(\S+)\s*$", text)
        if not match:
            raise PelgromError(f"sg13g2_moshv_mismatch.lib sets no {device}_{key}_mm")
        try:
            values[key] = float(match[1])
        except ValueError:
            raise PelgromError(f"{device}_{key}_mm is {match[1]!r}, not a number") from None
    model = (folder / "sg13g2_moshv_mod_mismatch.lib").read_text(errors="replace")
    for key, form in FORMS.items():
        found[key] = re.search(form.format(device=device), model)
        if not found[key]:
            raise PelgromError(f"sg13g2_moshv_mod_mismatch.lib does not apply {key} of {device} as agauss with sigma 1")
    # delvto and factuo are per um of the square root of the area, w and l in metres
    return {"delvto": values["delvto"], "factuo": values["factuo"], "dw": values["dw"] * 1e6, "dl": values["dl"] * 1e6}


def unit_sigma(width, length, gm_id, mismatch, multiplier=1):
    """Relative sigma of a saturated device's drain current, width and length in um and gm/Id in 1/V.
    The threshold shift acts through gm/Id, the mobility factor directly, and the width and length as W/L."""
    area = width * length * multiplier
    parts = {
        "delvto": gm_id * mismatch["delvto"] / math.sqrt(area),
        "factuo": mismatch["factuo"] / math.sqrt(area),
        "dw": mismatch["dw"] / width,
        "dl": mismatch["dl"] / length,
    }
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts


def ratio_sigma(unit, count, units=126):
    """Sigma of I_K / (count x FS / units) for independent units of relative sigma unit.
    To first order the ratio moves by A (1 / count - 1 / units) - B / units, A being the sum of the
    cell's unit errors and B that of the other units', which gives unit^2 (1 / count) (1 - count / units)."""
    if not 0 < count < units:
        raise PelgromError(f"a cell of {count} units in {units} has no ratio spread")
    return unit * math.sqrt((1 / count) * (1 - count / units))


def ratio_limits(path=LIMITS):
    """{cell: max} of the locked rows array_ratio_K."""
    path = Path(path)
    if not path.exists():
        raise PelgromError(f"{path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PelgromError(f"{path} is garbled: {error}") from None
    found = {}
    for row in rows:
        match = re.fullmatch(r"array_ratio_(\d+)", row.get("name", ""))
        if match:
            if row.get("statistic") != "sigma" or "max" not in row:
                raise PelgromError(f"{path}: row {row['name']} is not a sigma with a max")
            found[int(match[1])] = float(row["max"])
    if not found:
        raise PelgromError(f"{path} has no row array_ratio_K")
    return dict(sorted(found.items()))


def estimates(unit, weights, limits):
    """[(cell, units, estimate, limit, estimate / limit)] of every cell."""
    if set(limits) != set(range(len(weights))):
        raise PelgromError(f"limits for cells {sorted(limits)}, and the array has {len(weights)} cells")
    total = sum(weights)
    return [(cell, count, ratio_sigma(unit, count, total), limits[cell], ratio_sigma(unit, count, total) / limits[cell])
            for cell, count in enumerate(weights)]


def unit_deck(width, length, corner, switch):
    """One unit beside the reference: its switch pair held at the bench's output voltage, and the gate
    nudged by 1 mV either way for gm."""
    size = f"w={width:.3f}u l={length:.3f}u ng=1 m=1"
    gate = f"w={switch['w']:.3f}u l={switch['l']:.3f}u ng=1 m=1"
    return [
        f"* unit {width:g}/{length:g} at {corner.name}",
        *corner.models(),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f"xref iref iref 0 0 sg13_hv_nmos {size}",
        f"xsource tail gate 0 0 sg13_hv_nmos {size}",
        f"xswitcha out vdd tail 0 sg13_hv_nmos {gate}",
        f"xswitchb out 0 tail 0 sg13_hv_nmos {gate}",
        "vsupply vdd 0 {vdd}",
        f"ireference vdd iref {UNIT_AMPS:g}",
        "vnudge gate iref 0",
        f"vout out 0 {OUTPUT_VOLTS:g}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "dc vnudge -1m 1m 1m",
        "print -i(vout) v(tail) v(iref)",
        "op",
        "let model_gm_id = @n.xsource.nsg13_hv_nmos[gm] / @n.xsource.nsg13_hv_nmos[ids]",
        "print model_gm_id",
        ".endc",
    ]


def measure_unit(width, length, corner, switch, folder):
    """{current, tail, vgs, gm_id, model_gm_id} of one unit at the corner, from ngspice: gm/Id from the
    nudged gate, and again from the model's own gm and ids."""
    folder = Path(folder)
    startup = kit_models().parent / ".spiceinit"
    if not startup.exists():
        raise PelgromError(f"the kit's {startup} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(startup, folder / ".spiceinit")
    (folder / "unit.sp").write_text("\n".join(unit_deck(width, length, corner, switch)) + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise PelgromError(f"cannot run ngspice: {error}") from None
    (folder / "unit.log").write_text(done.stdout + done.stderr)
    if done.returncode or any(ERRORS.search(line) for line in done.stdout.splitlines()):
        raise PelgromError(f"ngspice failed on {folder / 'unit.sp'}; see {folder / 'unit.log'}")
    # rows of index, nudge, current, tail and reference voltage
    rows = [line.split() for line in done.stdout.splitlines() if re.match(r"\s*[0-2]\s+[-+\d.e]+\s+[-+\d.e]+", line)]
    model = re.search(r"(?m)^model_gm_id = (\S+)", done.stdout)
    try:
        low, middle, high = [[float(word) for word in row] for row in rows]
        model_gm_id = float(model[1])
    except (ValueError, TypeError):
        raise PelgromError(f"ngspice printed no three-point sweep or no gm/Id; see {folder / 'unit.log'}") from None
    current = middle[2]
    return {"current": current, "tail": middle[3], "vgs": middle[4], "gm_id": (high[2] - low[2]) / 2e-3 / current, "model_gm_id": model_gm_id}


def study(candidates=CANDIDATES, work=WORK):
    found = {corner.name: corner for corner in corners(LIMITS)}
    mismatch = read_mismatch(kit_models())
    limits = ratio_limits()
    rows = []
    for width, length in candidates:
        points = {name: measure_unit(width, length, corner, SWITCH, work / f"{width:g}x{length:g}" / name)
                  for name, corner in found.items()}
        typical = points["typ_3p3V_25C"]
        sigma, parts = unit_sigma(width, length, typical["gm_id"], mismatch)
        worst = max(estimates(sigma, WEIGHTS, limits), key=lambda entry: entry[4])
        rows.append({"width": width, "length": length, "points": points, "sigma": sigma, "parts": parts, "worst": worst})
    return mismatch, limits, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.array.pelgrom", description="size the array's unit source from the kit's mismatch parameters")
    parser.add_argument("--gm-id", type=float, help="print every ratio's estimate for this gm/Id of the array's unit, and simulate nothing")
    options = parser.parse_args(argv)
    try:
        if options.gm_id:
            mismatch = read_mismatch(kit_models())
            sigma, parts = unit_sigma(SOURCE["w"], SOURCE["l"], options.gm_id, mismatch)
            print(f"unit {SOURCE['w']:g}/{SOURCE['l']:g} um, gm/Id {options.gm_id:.3f} /V, unit sigma {100 * sigma:.3f}%")
            for cell, count, estimate, limit, share in estimates(sigma, WEIGHTS, ratio_limits()):
                print(f"ratio_{cell}: {count} units, estimate {estimate:.5f}, {MARGIN:g} of the limit {MARGIN * limit:.5f}, "
                      f"{share:.3f} of the limit")
            return 0
        mismatch, limits, rows = study()
    except PelgromError as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    print(f"kit: delvto {1e3 * mismatch['delvto']:.2f} mV um, factuo {100 * mismatch['factuo']:.2f}% um, "
          f"dw {1e3 * mismatch['dw']:.1f} nm, dl {1e3 * mismatch['dl']:.1f} nm")
    print("w/l um   gm/Id   vt%    u0%    w%     l%     unit%  worst ratio      tail ss V  FS uA tt/ss/ff")
    for row in rows:
        points, parts = row["points"], row["parts"]
        cell, count, estimate, limit, share = row["worst"]
        scales = "/".join(f"{126e6 * point['current']:.0f}" for point in points.values())
        print(f"{row['width']:g}/{row['length']:g}".ljust(9) + f"{points['typ_3p3V_25C']['gm_id']:.3f}  "
              + "  ".join(f"{100 * parts[key]:.3f}" for key in ("delvto", "factuo", "dw", "dl"))
              + f"  {100 * row['sigma']:.3f}  ratio_{cell} {share:.3f}  {points['slow_3p0V_125C']['tail']:.3f}      {scales}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
