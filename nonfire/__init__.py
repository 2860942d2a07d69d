"""Sizing, layout and characterisation of the nonfire blocks."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
