"""Sizing tool for ohmic-biased subthreshold pairs."""


class ProbiasError(Exception):
    """A failure that stops a command, with a message that names its cause."""
