# ------------------------------------------------------------------
# nowsem_meas  --  trip, delay and worst-case extraction
# ------------------------------------------------------------------
from .waves import (MeasureError, read_wrdata, crossing, value_at,
                    trip_level, delay, worst, settle_time)

__all__ = ["MeasureError", "read_wrdata", "crossing", "value_at",
           "trip_level", "delay", "worst", "settle_time"]
