"""Measurement, trim and characterisation code of the Gritta column readout."""
