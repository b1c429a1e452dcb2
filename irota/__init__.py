"""Irota clocking core: measurement code, simulation runner and loop model."""
