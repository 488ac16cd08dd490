"""Cells built from the layout primitives."""
