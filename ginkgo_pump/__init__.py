"""Least-area charge pumps for photodiode harvesters"""

__version__ = "0.1.0"
