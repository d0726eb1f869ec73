"""Mullion-Log bench measurements."""
