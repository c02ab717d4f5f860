"""Ludref measurement and bench support."""
