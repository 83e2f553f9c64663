"""Datasheet plots, one module a plot, each drawn from a sign-off run folder."""
