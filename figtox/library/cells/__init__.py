import importlib

from figtox.library.catalogue import CELLS
from figtox.library.template import Canvas


def draw(name, rules=None):
    canvas = Canvas(name, CELLS[name].sites, rules)
    canvas.base()
    module = importlib.import_module(f"figtox.library.cells.{name}")
    module.draw(canvas)
    return canvas
