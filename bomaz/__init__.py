"""Bomaz: product code for the second-order delta-sigma modulator macro.

density -- the specification's 128-tap sinc2 DC density of a +-1 bitstream.
record  -- reading a transient record of the macro's pins into clocked samples.
"""
