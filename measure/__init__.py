"""Pulse measurements of the CITEP testbenches."""
