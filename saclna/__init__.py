"""Measurements and build steps of the saclna LNA macro."""
