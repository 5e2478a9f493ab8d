# ==============================================================================
# __init__.py : Bhasel bench measurements
# ==============================================================================
"""Figures of the Bhasel sample-and-hold benches from ngspice waveforms."""
