"""Sampled-data error and noise model of the nag-droop monitor."""

from .circuit import Circuit, Rail, ModelError
from .inputs import load_design, load_modes, load_parameters

__all__ = ["Circuit", "Rail", "ModelError", "load_design", "load_modes", "load_parameters"]
