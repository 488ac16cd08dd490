"""Post scripts of the benches."""
