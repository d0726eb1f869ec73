"""Mullion-Log correction code."""

from .calibration import (
    NOMINAL_HI_A,
    NOMINAL_LO_A,
    RESPONSE_SIGN,
    STROBES,
    CalibrationError,
    Fit,
    RecordError,
    StrobeStats,
    average_strobes,
    cal_error_pct,
    fit_pixels,
    fitted_slope_mv_dec,
    fpn_pct,
    invert,
    least,
    raw_fpn_pct,
    slope_mv_dec,
    strobe_stats,
    two_point_gain,
    worst,
    worst_fpn_pct,
)
from .cross import (
    CURRENT_NAMES,
    GeneratorCurrents,
    cross_correct,
    fit_slices,
    generator_currents,
    nominal_current,
    xref_means,
)
