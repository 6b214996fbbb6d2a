"""The blocks of the slew-compensated output driver."""
