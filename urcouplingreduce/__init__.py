"""urcouplingreduce: coupled RC/RLC nets to crosstalk numbers (Freund, DAC'99)."""
__version__ = "0.5.0"
