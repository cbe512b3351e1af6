import argparse
import json
import math
import re
import sys
from pathlib import Path

from figtox.array import pelgrom
from figtox.array.pelgrom import PelgromError
from figtox.array.weights import SOURCE, SWITCH, WEIGHTS
from figtox.characterise.corners import corners

CELLS = len(WEIGHTS)
TYPICAL = "typ_3p3V_25C"
KEYS = ("name", "verdict", "version", "checks", "figures")


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"there is no {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict) or (missing := [key for key in KEYS if key not in report]):
        raise ReportError(f"{path} lacks {', '.join(missing) if isinstance(report, dict) else 'everything'}")
    if not isinstance(report["figures"], dict) or not isinstance(report["checks"], dict):
        raise ReportError(f"{path} is garbled: figures and checks are not tables")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{path} has no spec check with items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise ReportError(f"{path} is garbled: a spec item {item!r} lacks its name, status or text")
    return report


def ratio_rows(report):
    """[{cell, netlist, sigma, samples, status, text}] of every array_ratio_K row; sigma is None where the
    run gave no figure."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    found = []
    for cell in range(CELLS):
        name = f"array_ratio_{cell}"
        if name not in items:
            raise ReportError(f"the spec check has no item {name}")
        netlist, sigma = "extracted", report["figures"].get(f"spec.{name}")
        if sigma is None and f"spec.{name}.schematic" in report["figures"]:
            netlist, sigma = "schematic", report["figures"][f"spec.{name}.schematic"]
        item = items.get(f"{name}/schematic", items[name]) if netlist == "schematic" else items[name]
        if sigma is not None and (isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma)):
            raise ReportError(f"the figure of {name} is {sigma!r}, not a number")
        samples = re.search(r"sigma of (\d+) samples", item["text"])
        found.append({"cell": cell, "netlist": netlist, "sigma": sigma, "samples": int(samples[1]) if samples else None,
                      "status": item["status"], "text": item["text"]})
    return found


def greatest(rows, limits):
    """The row with the greatest sigma over its limit, of those that have a figure."""
    measured = [row for row in rows if row["sigma"]]
    if not measured:
        return None
    return max(measured, key=lambda row: row["sigma"] / limits[row["cell"]])


def identity(report):
    """Lines that name the run: its configuration, verdict and signoff version, and the array's inputs."""
    lines = [f"{report['name']}, verdict {report['verdict']}" + ", at a release" * bool(report.get("release")) + f", signoff {report['version']}"]
    inputs = report.get("inputs") or {}
    lines += [f"{path} {digest[:12]}" for path, digest in sorted(inputs.items()) if "array" in path]
    return lines


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def render(report, source, gm_id, mismatch, limits, title="report.json"):
    rows = ratio_rows(report)
    unit, parts = pelgrom.unit_sigma(source["w"], source["l"], gm_id, mismatch)
    missing = [row for row in rows if not row["sigma"]]
    worst = greatest(rows, limits)
    netlists = sorted({row["netlist"] for row in rows if row["sigma"]})
    samples = sorted({row["samples"] for row in rows if row["sigma"] and row["samples"]})
    lines = ["Current-cell array: Monte Carlo", "===============================", "",
             f".. written by python -m figtox.array.report from {title}; do not edit", ""]
    lines += [f"Each cell's share of the full scale, I_K / (O_K x FS / 126), was simulated over "
              f"{' and '.join(map(str, samples)) or 'no'} mismatch samples of figtox_dac_array at {TYPICAL}"
              + (f", on the {' and '.join(netlists)} netlist" if netlists else "") + ". "
              f"The estimate is Pelgrom's for independent unit sources of W/L = {source['w']:.2f}/{source['l']:.2f} um at a gm/Id of "
              f"{gm_id:.3f} /V, whose relative sigma is {100 * unit:.3f}%, scaled by the square root of (1 / O_K) (1 - O_K / 126).", ""]
    lines += ["The run was:", ""] + [f"| {line}" for line in identity(report)] + [""]
    body = []
    for row in rows:
        count, limit = WEIGHTS[row["cell"]], limits[row["cell"]]
        estimate = pelgrom.ratio_sigma(unit, count)
        sigma = f"{row['sigma']:.5f}" if row["sigma"] else "no spread"
        share = f"{row['sigma'] / limit:.3f}" if row["sigma"] else ""
        body.append([f"ratio_{row['cell']}", str(count), sigma, f"{limit:.5f}", f"{estimate:.5f}", share])
    lines += table(["Figure", "Units", "Sigma", "Limit", "Estimate", "Sigma / limit"], body) + [""]
    if worst:
        lines += [f"The greatest share of its limit is that of ratio_{worst['cell']}, "
                  f"{worst['sigma'] / limits[worst['cell']]:.3f}.", ""]
    if missing:
        names = ", ".join(f"ratio_{row['cell']}" for row in missing)
        lines += [f"The kit's mismatch statistics did not reach this run for {names}, so the spread of these cells "
                  "is not known. Signoff said:", ""]
        lines += [f"- ratio_{row['cell']}: {row['text']}" for row in missing] + [""]
    return "\n".join(lines), bool(missing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.array.report", description="write the array's Monte Carlo page from a signoff report")
    parser.add_argument("report", help="report.json of a signoff run of signoff/dac_array.toml")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--gm-id", type=float, help="gm/Id of the unit source, in place of simulating it at the typical corner")
    options = parser.parse_args(argv)
    try:
        report = read_report(options.report)
        mismatch = pelgrom.read_mismatch(pelgrom.kit_models())
        limits = pelgrom.ratio_limits()
        gm_id = options.gm_id
        if gm_id is None:
            typical = next(corner for corner in corners(pelgrom.LIMITS) if corner.name == TYPICAL)
            gm_id = pelgrom.measure_unit(SOURCE["w"], SOURCE["l"], typical, SWITCH, pelgrom.WORK / "report")["gm_id"]
        text, missing = render(report, SOURCE, gm_id, mismatch, limits, options.report)
    except (ReportError, PelgromError) as error:
        print(f"arrayreport: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    if missing:
        print(f"arrayreport: some ratios show no spread; see {options.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
