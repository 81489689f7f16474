"""Sizing of the active inductor and the gain study behind the filter's topology."""
