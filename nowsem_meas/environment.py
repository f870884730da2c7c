"""The settings that signoff passes to a command bench."""
import os

from .waves import MeasureError


def read_environment(names):
    """The named SIGNOFF_* variables. Each must be set; SIGNOFF_HEADER
    and SIGNOFF_NETLIST must name files and SIGNOFF_DIR a folder."""
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in values and not os.path.isfile(values[name]):
            raise MeasureError(f"{name}: {values[name]} is not a file")
    if "SIGNOFF_DIR" in values and not os.path.isdir(values["SIGNOFF_DIR"]):
        raise MeasureError(f"SIGNOFF_DIR: {values['SIGNOFF_DIR']} is not a folder")
    return values
