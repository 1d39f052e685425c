"""RF measurement and amplifier classes."""
