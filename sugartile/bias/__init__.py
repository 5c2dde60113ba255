from .leak_bias import LeakBias
