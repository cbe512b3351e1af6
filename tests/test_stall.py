import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from figtox.characterise.corners import KIT

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/shiftreg_stall.sp"
NETLIST = ROOT / "build/extracted/figtox_shiftreg.spice"
STOP = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+): trouble with node \"(\S+)\"")


@pytest.mark.xfail(strict=True, reason="the chain rerouted with figtox_buf_16 on Q runs through the 20 ns of the deck without "
                   "the stop; the stall is to be found again on the new layout, and the Gear option of the bench looked at again")
def test_trapezoidal_steps_stop_on_the_extracted_chain(tmp_path):
    startup = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech/ngspice/.spiceinit"
    assert startup.is_file(), f"the kit's {startup} is missing; set PDK_ROOT"
    assert NETLIST.is_file(), f"{NETLIST} is missing; make unit writes it from the routed chain"
    shutil.copy(startup, tmp_path / ".spiceinit")
    shutil.copy(DECK, tmp_path / "deck.sp")
    shutil.copy(NETLIST, tmp_path / NETLIST.name)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr

    # a run that reaches 20 ns means that the stall is gone, and the Gear option of benches/shiftreg.sp
    # is due for another look
    stop = STOP.search(log)
    assert stop, "the deck ran through without the stall:\n" + log[-2000:]
    assert float(stop[1]) == pytest.approx(18.414e-9, abs=0.01e-9)
    assert float(stop[2]) < 1e-20

    # the solution holds a NaN, and ngspice names the first node of the netlist
    assert stop[3] == "xdut.xstage38_y0"
    assert "non-convergence, node xdut.xstage38_y0 is nan" in log
