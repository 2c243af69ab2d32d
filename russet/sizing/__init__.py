"""Sizing of our blocks from gm/Id tables of the kit's devices."""
