"""Ourano-Chirp behavioural model."""


class ModelError(Exception):
    """A block simulation or a fit that the model can't use."""


class SimulationError(ModelError):
    """An ngspice run that failed or printed no figure."""


class FitError(ModelError):
    """A fit that did not converge or left its parameters out of range."""
