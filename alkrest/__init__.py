"""Alkrest measurement code."""
