from .compile import compile_stick, kit_layers
from .parse import StickError, parse
from .rules import Rules, Template
