"""Hdl21 generators for the agstix cells."""
