"""Batch ngspice runs at the specification's corners."""
