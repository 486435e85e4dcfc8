"""Robgyra sine oscillator and its gm/ID sizing tool."""
