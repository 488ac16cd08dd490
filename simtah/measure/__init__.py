"""Measurement core."""
