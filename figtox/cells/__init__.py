import importlib

from figtox.library import CELLS
from figtox.template import Canvas


def draw(name, rules=None):
    canvas = Canvas(name, CELLS[name].sites, rules)
    canvas.base()
    module = importlib.import_module(f"figtox.cells.{name}")
    module.draw(canvas)
    return canvas
