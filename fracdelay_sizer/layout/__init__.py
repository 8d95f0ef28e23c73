"""Layout generators on our laygo2 technology for SG13G2."""

from .generator import generate, read_sizing
from .kit import LayoutError, load_kit

__all__ = ["LayoutError", "generate", "load_kit", "read_sizing"]
