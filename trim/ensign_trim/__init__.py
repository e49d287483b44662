from .core import (
    KELVIN,
    Trim,
    TrimError,
    fit,
    period_from_count,
    solve_temperature,
)

__all__ = [
    "KELVIN",
    "Trim",
    "TrimError",
    "fit",
    "period_from_count",
    "solve_temperature",
]
