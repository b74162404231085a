"""Colser cell generator."""
