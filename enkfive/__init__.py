"""Measurement and sizing for the enkfivetsram macro."""
