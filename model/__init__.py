"""kuscal behavioural model"""

from .cells import (
    UNIT,
    Cells,
    TrimLaw,
    mismatched_cells,
    nominal_cells,
)
from .measure import (
    Linearity,
    Worst,
    coherent_tone_codes,
    dnl_inl,
    lsb_endpoint,
    msb_dnl,
    sfdr_dbc,
    worst,
)
from .search import (
    Calibration,
    Comparator,
    SearchResult,
    calibrate,
    ideal_trim,
    ideal_word,
    search_trim,
    search_word,
    trim_error_steps,
    word_error_steps,
)
from .transfer import msb_transition_codes, transfer

__all__ = [
    "UNIT",
    "Calibration",
    "Cells",
    "Comparator",
    "Linearity",
    "SearchResult",
    "TrimLaw",
    "Worst",
    "calibrate",
    "coherent_tone_codes",
    "dnl_inl",
    "ideal_trim",
    "ideal_word",
    "lsb_endpoint",
    "mismatched_cells",
    "msb_dnl",
    "msb_transition_codes",
    "nominal_cells",
    "search_trim",
    "search_word",
    "sfdr_dbc",
    "transfer",
    "trim_error_steps",
    "word_error_steps",
]
