# Sampled loop model

from .sampled import Cycle, LoopParameters, SampledLoop, loop_response

__all__ = ["Cycle", "LoopParameters", "SampledLoop", "loop_response"]
