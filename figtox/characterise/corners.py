import dataclasses
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/figtox.limits.toml")


class CharacterisationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def models(self):
        # the sections that signoff loads, found through the sourcepath of the kit's .spiceinit
        diode = self.process if self.process in ("ss", "ff") else "tt"
        return (f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerMOShv.lib mos_{self.process}",
                f".lib cornerRES.lib res_{self.res}", f".lib cornerCAP.lib cap_{self.cap}",
                f".lib cornerHBT.lib hbt_{self.hbt}", f".lib cornerDIO.lib dio_{diode}", ".include sg13g2_bondpad.lib")

    @property
    def supplies(self):
        return {"VDD": self.vdd, "VSS": 0.0}


def corners(path=LIMITS):
    if not path.exists():
        raise CharacterisationError(f"{path} is missing, so there are no corners")
    limits = tomllib.loads(path.read_text())
    if limits.get("kit") != KIT:
        raise CharacterisationError(f"{path} names the kit {limits.get('kit')!r}, and the characteriser knows only {KIT}")
    found = []
    for entry in limits.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
        except KeyError as missing:
            raise CharacterisationError(f"{path}: a corner has no {missing.args[0]}") from None
    if not found:
        raise CharacterisationError(f"{path} has no [[corner]]")
    return found
