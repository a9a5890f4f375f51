# ==============================================================================
# __init__.py   TCFC error and noise model of scopebuffer
# ==============================================================================


class ModelError(Exception):
    """A parameter or a simulation that the model needs is missing or unreadable."""
