"""Sizing and layout generation of integrated Dickson RF-DC rectifiers."""

from .devices import MimCapacitor, Mosfet, RppdResistor, SizeError
from .rectifier import Element, Limiter, Rectifier, load

__all__ = ["Element", "Limiter", "MimCapacitor", "Mosfet", "Rectifier", "RppdResistor", "SizeError", "load"]
