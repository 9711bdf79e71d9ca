"""ALBIS measurement code."""
