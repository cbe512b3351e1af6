def draw(canvas):
    pass
