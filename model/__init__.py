"""Behavioural model of the LDO and the fit of its parameters."""
