# ----------------------------------------------------------------------------
# __init__.py: the Python side of aub_predictive_sar's benches
# ----------------------------------------------------------------------------
"""aub_sar: ngspice output, ideal codes, SNDR, transition search, corners, bench posts and the model."""
