"""Lynrow column readout: measurement and model code."""
