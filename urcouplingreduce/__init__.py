"""urcouplingreduce: coupled RC/RLC nets to crosstalk numbers (Freund, DAC'99)."""
