"""sissyncpump trim procedure and bench measurements."""

ICP = 50e-6
"""Nominal pump current in amperes."""
