"""Measurement and bench code of the Piglux receiver channel."""
