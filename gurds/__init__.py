"""GURDS: sizing and proof of the switched-capacitor front end."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
