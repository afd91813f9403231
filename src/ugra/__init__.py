"""UGRA: how few transistor-level simulations a timing sigma needs."""

__version__ = "0.1.0"
