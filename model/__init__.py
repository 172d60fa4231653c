"""BOWTI's model: the output current against temperature from block curves, its mismatch from
Pelgrom coefficients, its noise from block contributions (doc/model.md)."""
