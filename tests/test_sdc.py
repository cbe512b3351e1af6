import re
import shutil
import subprocess
from pathlib import Path

import pytest

from figtox.padout import BOARD, PAD

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = sorted(path.parent.name for path in (ROOT / "block").glob("*/config.mk"))

# the load each design's outputs are meant to drive, in farads; SOUT, OUT and Q drive a pad and a 10 pF board
PAD_OUTPUT = (BOARD + PAD) * 1e-12
OUTPUT_LOAD = {"capture": PAD_OUTPUT, "dds_frontend": 20e-15, "enables": 20e-15, "library": 20e-15, "ringosc": PAD_OUTPUT,
               "shiftreg": PAD_OUTPUT}


def config(design):
    found = {}
    for line in (ROOT / "block" / design / "config.mk").read_text().splitlines():
        match = re.fullmatch(r"export (\w+)\s*=\s*(.*)", line.strip())
        if match:
            found[match[1]] = match[2].replace("$(DESIGN_DIR)", f"block/{design}")
    return found


def output_loads(design, sdc=None):
    """{port: farads} of every output, as OpenSTA reads the design's SDC against the typical Liberty."""
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on PATH")
    settings = config(design)
    script = "\n".join([
        "read_liberty lib/figtox_typ_3p3V_25C.lib",
        f"read_verilog {settings['VERILOG_FILE']}",
        f"link_design {settings['DESIGN_NAME']}",
        f"set ::env(CLOCK_PERIOD) {settings['CLOCK_PERIOD']}",
        f"set ::env(CLOCK_PORT) {settings['CLOCK_PORT'] or 'none'}",
        f"read_sdc {sdc or settings['SDC_FILE']}",
        "foreach port [get_ports -filter direction==output *] {",
        "  puts \"load [get_full_name $port] [sta::port_ext_pin_cap $port max]\"",
        "}",
    ])
    done = subprocess.run(["sta", "-no_init", "-exit"], input=script, cwd=ROOT, capture_output=True, text=True)
    loads = dict((words[1], float(words[2])) for words in map(str.split, done.stdout.splitlines()) if words[:1] == ["load"])
    if done.returncode or "Error" in done.stdout + done.stderr or not loads:
        pytest.fail(f"OpenSTA could not read {design}'s constraints:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return loads


def test_every_design_has_its_load_listed():
    assert DESIGNS and set(DESIGNS) == set(OUTPUT_LOAD)


@pytest.mark.parametrize("design", DESIGNS)
def test_outputs_carry_the_load_meant(design):
    loads = output_loads(design)
    assert all(value == pytest.approx(OUTPUT_LOAD[design], rel=1e-3) for value in loads.values()), loads


def test_a_load_written_in_picofarads_is_read_a_thousand_times_smaller(tmp_path):
    sdc = tmp_path / "shiftreg.sdc"
    sdc.write_text((ROOT / "block/shiftreg/shiftreg.sdc").read_text().replace("set_load 10330 ", "set_load 10.33 "))
    assert output_loads("shiftreg", sdc)["Q"] == pytest.approx(10.33e-15, rel=1e-3)
