"""SPICE stage errors"""


class SpiceError(Exception):
    pass
