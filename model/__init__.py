"""Behavioural model of the readout channel, with its parameters from block simulations."""

from .channel import Channel
from .characterise import characterise
from .decision import decide
from .params import Params

__all__ = ["Channel", "Params", "characterise", "decide"]
