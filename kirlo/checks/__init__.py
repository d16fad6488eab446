"""Geometric checks that read a cell back from its GDS."""
