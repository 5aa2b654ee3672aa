"""Loop models."""
