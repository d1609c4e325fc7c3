"""LETFA design helpers."""
