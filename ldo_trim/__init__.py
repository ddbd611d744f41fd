"""Production trim of the LDO output."""

from .trim import TARGET_V, CODES, MID_CODE, TrimError, TrimResult, StepTable, parse_reading, choose_code

__all__ = ["TARGET_V", "CODES", "MID_CODE", "TrimError", "TrimResult", "StepTable", "parse_reading", "choose_code"]
