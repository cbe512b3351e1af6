import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from figtox.characterise.corners import CharacterisationError, KIT, corners
from figtox.padout import PAD

LIMITS = Path("signoff/capture.limits.toml")
PAD_NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
FREQUENCY = 1e6
SHARES = (0.0, 0.5, 1.0)
FOUND = re.compile(r"^padload (\S+) (\S+)$")


class PadLoadError(Exception):
    pass


def deck(corner):
    """The pad pin's capacitance at 0, VDD/2 and VDD, from an ac run at each bias."""
    biases = " ".join(f"{share * corner.vdd:g}" for share in SHARES)
    lines = [f"* padload: capacitance of the pad pin of sg13g2_IOPadAnalog at {corner.name}"]
    lines += list(corner.models())
    lines += [f".include sg13g2_io.spi", f".temp {corner.temp:g}",
              "* the kit's pad netlist uses sub! without a .global, which leaves the matrix singular unless it is tied",
              ".global sub!", "vsubstrate sub! 0 0", f"vsupply vdd 0 {corner.vdd:g}",
              "xpad 0 vdd 0 vdd pad padres sg13g2_IOPadAnalog", "vpad pad 0 dc 0 ac 1",
              ".control", "set num_threads=1", f"foreach bias {biases}", "  alter vpad dc = $bias",
              f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"  let farads = -imag(i(vpad)) / (2 * pi * {FREQUENCY:g})",
              '  echo "padload $bias $&farads"', "  destroy", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text, corner):
    """{bias in volts: farads} from ngspice's output; every bias must be there once, with a positive value."""
    found = {}
    for line in text.splitlines():
        match = FOUND.match(line.strip())
        if not match:
            continue
        try:
            bias, farads = float(match[1]), float(match[2])
        except ValueError:
            raise PadLoadError(f"{corner.name}: cannot read {line.strip()!r}") from None
        if bias in found:
            raise PadLoadError(f"{corner.name}: the bias {bias:g} V is printed twice")
        found[bias] = farads
    wanted = [round(share * corner.vdd, 6) for share in SHARES]
    if sorted(round(bias, 6) for bias in found) != sorted(wanted):
        raise PadLoadError(f"{corner.name}: ngspice printed the biases {sorted(found)}, not {wanted}")
    if any(not farads > 0 for farads in found.values()):
        raise PadLoadError(f"{corner.name}: a capacitance is not positive: {found}")
    return found


def simulate(corner, work):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PadLoadError("PDK_ROOT is not set")
    startup, netlist = Path(root) / KIT / "libs.tech/ngspice/.spiceinit", Path(root) / KIT / PAD_NETLIST
    for needed in (startup, netlist):
        if not needed.exists():
            raise PadLoadError(f"the kit's {needed} is missing")
    if not shutil.which("ngspice"):
        raise PadLoadError("ngspice is not on PATH")
    folder = Path(work) / corner.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(startup, folder / ".spiceinit")
    (folder / "padload.sp").write_text(deck(corner))
    done = subprocess.run(["ngspice", "-b", "padload.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"})
    (folder / "padload.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^\s*error\b|singular matrix", done.stdout + done.stderr, re.I | re.M):
        raise PadLoadError(f"{corner.name}: ngspice failed, see {folder / 'padload.log'}")
    return read(done.stdout, corner)


def misses(found, limit=PAD * 1e-12):
    """(corner, bias, farads) of every capacitance above the bench's lumped pad."""
    return [(name, bias, farads) for name, values in found.items() for bias, farads in sorted(values.items()) if farads > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.registers.padload",
                                     description="Check that the lumped pad of the benches with a pad output holds the kit pad pin's capacitance.")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the locked limits that hold the corners")
    parser.add_argument("--work", type=Path, default=Path("build/padload"))
    options = parser.parse_args(argv)
    try:
        found = {corner.name: simulate(corner, options.work) for corner in corners(options.limits)}
    except (PadLoadError, CharacterisationError) as error:
        print(f"padload: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        print(f"{name}: " + ", ".join(f"{farads * 1e12:.3f} pF at {bias:g} V" for bias, farads in sorted(values.items())))
    wrong = misses(found)
    for name, bias, farads in wrong:
        print(f"padload: {name} at {bias:g} V gives {farads * 1e12:.3f} pF, above the benches' {PAD:g} pF", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
