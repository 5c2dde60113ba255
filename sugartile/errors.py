class DesignError(ValueError):
    """A parameter or kit setting that no cell can be built from."""
