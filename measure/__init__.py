# Measurement code for the ABALUN benches

from .edges import crossings, freq_error_ppm, frequency_by_regression, settle_time, tie
from .incycle import common_grid, correction_ratio, count_error, filter_response
from .quadrature import Quadrature, quadrature
from .raw import MissingVectorError, RawFileError, read_ac, read_raw

__all__ = [
    "MissingVectorError",
    "Quadrature",
    "RawFileError",
    "common_grid",
    "correction_ratio",
    "count_error",
    "crossings",
    "filter_response",
    "freq_error_ppm",
    "frequency_by_regression",
    "quadrature",
    "read_ac",
    "read_raw",
    "settle_time",
    "tie",
]
