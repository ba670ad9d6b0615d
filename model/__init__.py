"""PELAD model and extractors."""
