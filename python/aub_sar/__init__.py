"""aub_sar: the Python side of aub_predictive_sar's benches.

ngspice output reading (spiceout), ideal codes and code errors (codes), FFT SNDR (sndr),
transition search (transition), worst-corner selection (corners), the post-processing
of the transistor benches (bench), and the real-number model's parameters and analysis (model).
"""
