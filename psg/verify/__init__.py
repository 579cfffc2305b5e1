"""Verification: kit DRC and LVS, Magic extraction, ngspice, project QA decks."""
