"""Switching lattices of four-terminal switches: functions, evaluation and synthesis."""
