"""CULVR loop model."""
