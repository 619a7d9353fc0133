class ModelError(Exception):
    """A parameter, netlist or simulation result that the model cannot use."""
