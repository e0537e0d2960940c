"""Tolvane design and measurement tools."""
