"""Production trim of the assist threshold."""

from .procedure import CODES, TrimError, Sweep, choose_code, read_sweep

__all__ = ["CODES", "TrimError", "Sweep", "choose_code", "read_sweep"]
