import klayout.db as db


def regions(gds, *layers):
    """Merged regions, in nm, of layers of a GDS file's top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    # Merge to copy: a region made from a shape iterator reads the layout lazily, and the layout dies with this call.
    return [db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() for layer in layers]
