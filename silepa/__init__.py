"""Measurements for the silepa Class-E power amplifier."""
