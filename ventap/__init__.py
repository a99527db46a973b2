"""Ventap: 1-bit semi-digital FIR DAC, design scripts and measures."""

FS_HZ = 256e6
TAPS = 24
UNITS = 192
UNIT_CURRENT_A = 1.5625e-6
