"""Dowsa: design scripts, measurements and decimator arithmetic."""
