# ----------------------------------------------------------------------
# __init__.py
# Figures from the waveforms that benches write
# ----------------------------------------------------------------------


class WaveformError(Exception):
    """A waveform or run log that cannot be measured, which always counts as a failure."""
