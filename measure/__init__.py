"""Elbal measurement package."""
