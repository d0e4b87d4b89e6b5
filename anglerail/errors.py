"""Error for measurement input we cannot trust."""


class MeasurementError(Exception):
    pass
