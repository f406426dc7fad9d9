"""Error-and-noise model of the K-path loop."""

from suipa.model.loop import Parameters, replay, simulate
from suipa.model.spectrum import sndr_db

__all__ = ["Parameters", "simulate", "replay", "sndr_db"]
