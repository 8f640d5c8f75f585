from .cells import CELLS, yo_fill, yo_inv_x1, yo_tap

__all__ = ["CELLS", "yo_fill", "yo_inv_x1", "yo_tap"]
