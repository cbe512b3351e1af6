import dataclasses

# load index of the delay and power tables, in fF, closer at light loads where the delay bends
LOADS = (1.0, 2.2, 4.5, 9.0, 20.0, 50.0, 130.0, 300.0)

# the pad driver's index reaches a 10 pF board load
PAD_LOADS = (10.0, 30.0, 100.0, 300.0, 1000.0, 2000.0, 5000.0, 10000.0)


@dataclasses.dataclass(frozen=True)
class Register:
    """A rising-edge flip-flop whose active-low clear sets Q low."""
    output: str
    data: str
    clock: str
    clear: str
    storage: tuple = ()  # (net, Liberty expression of the inputs and Q), the levels that hold a state


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    sites: int
    inputs: tuple = ()
    outputs: tuple = ()
    functions: dict = dataclasses.field(default_factory=dict)
    register: Register = None
    loads: tuple = LOADS
    drive: int = 1  # at most the output's pull in unit inverters; a run's settle time is divided by it

    def __post_init__(self):
        if len(self.loads) != len(LOADS):
            raise ValueError(f"{self.name}: a load index has {len(LOADS)} points, not {len(self.loads)}")
        if not all(0 < low < high for low, high in zip(self.loads, self.loads[1:])):
            raise ValueError(f"{self.name}: the load index {self.loads} must rise from a positive first load")

    @property
    def pins(self):
        return self.inputs + self.outputs

    @property
    def ports(self):
        return self.pins + ("VDD", "VSS")


# the flip-flop's storage nets in each state, by the schematic's names: A is the master's node, which reset
# pulls high, B = !A, C the slave's node and E = !(C & RESET_B)
STORAGE = (("A", "!RESET_B | (!CLK & !D) | (CLK & !Q)"), ("B", "RESET_B & ((!CLK & D) | (CLK & Q))"),
           ("C", "Q"), ("E", "!Q"))

# functions are Liberty expressions
CELLS = {cell.name: cell for cell in (
    Cell("figtox_inv_1", 3, ("A",), ("Y",), {"Y": "!A"}),
    Cell("figtox_nand2_1", 5, ("A", "B"), ("Y",), {"Y": "!(A&B)"}),
    Cell("figtox_nor2_1", 5, ("A", "B"), ("Y",), {"Y": "!(A|B)"}),
    Cell("figtox_xor2_1", 10, ("A", "B"), ("X",), {"X": "A^B"}),
    Cell("figtox_therm2_1", 18, ("A1", "A2"), ("R1", "R2", "R3"), {"R1": "A1|A2", "R2": "A1", "R3": "A1&A2"}),
    Cell("figtox_cellctl_1", 18, ("M", "N", "R", "C"), ("SA", "SB"), {"SA": "!(M&(N|(R&C)))", "SB": "!M&(N|(R&C))"}),
    Cell("figtox_tie_1", 3, (), ("HI", "LO"), {"HI": "1", "LO": "0"}),
    Cell("figtox_buf_1", 5, ("A",), ("X",), {"X": "A"}),
    Cell("figtox_buf_4", 10, ("A",), ("X",), {"X": "A"}),
    Cell("figtox_buf_16", 36, ("A",), ("X",), {"X": "A"}, loads=PAD_LOADS, drive=16),
    Cell("figtox_mux2_1", 11, ("A0", "A1", "S"), ("X",), {"X": "(A0&!S)|(A1&S)"}),
    Cell("figtox_dff_1", 29, ("D", "CLK", "RESET_B"), ("Q",), {"Q": "IQ"},
         Register("Q", "D", "CLK", "RESET_B", STORAGE)),
    Cell("figtox_fill_1", 1),
    Cell("figtox_fill_2", 2),
)}

LOGIC = [cell for cell in CELLS.values() if cell.outputs and not cell.register]
REGISTERS = [cell for cell in CELLS.values() if cell.register]
FILLS = [cell for cell in CELLS.values() if not cell.pins]
